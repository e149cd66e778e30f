* ==========================================================================
* aldquad.spice  self-calibrating biquad, top level
* ==========================================================================

.subckt aldquad vin notch allpass lowpass bandpass highpass vcm strobe cmp
+ code0 code1 code2 code3 code4 code5 vdd vss

* --------------------------------------------------------------------------
* Filter core and trim banks
* --------------------------------------------------------------------------
xcore           vin vcm notch allpass highpass lowpass bandpass
+               ibias1 ibias2 ibias3 vdd vss  core
xtrim1          lowpass   code0 code1 code2 code3 code4 code5 vdd vss  trim
xtrim2          bandpass  code0 code1 code2 code3 code4 code5 vdd vss  trim

* --------------------------------------------------------------------------
* Signal ground
* --------------------------------------------------------------------------
* Z is tied to X so that the follower can source the 35 uA peak of the
* resistor return currents, which is more than one X load supplies.
xbuffer         vref vref vref vcm vcm ibias4 vdd vss  ddcc
xbias           ibias1 ibias2 ibias3 ibias4 ibias5 vref vdd vss  bias

* --------------------------------------------------------------------------
* Phase detector
* --------------------------------------------------------------------------
xcomparator     bandpass vcm strobe cmp vdd vss  comparator

* --------------------------------------------------------------------------
* Estimated wire loads
* --------------------------------------------------------------------------
cwvref          vref      vss   5f
cwstrobe        strobe    vss   10f
cwcmp           cmp       vss   5f

.ends aldquad
