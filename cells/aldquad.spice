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
* The reference input gets the same 8 pF as the band-pass node, so the
* StrongARM kickback lands equally on both inputs. Unequal loads gave
* -10 mV to -14 mV of fixed offset.
xcomparator     bandpass reference strobe cmp vdd vss  comparator
xrreference     vcm       reference  vss  sky130_fd_pr__res_high_po w=1 l=61    $ 20 kOhm keeps 8 pF off the buffer's X node
xcreference     reference vss             sky130_fd_pr__cap_mim_m3_1 w=63 l=63  $ 8 pF, matches C2 at code 24

* --------------------------------------------------------------------------
* Estimated wire loads
* --------------------------------------------------------------------------
cwvref          vref      vss   5f
cwstrobe        strobe    vss   10f
cwcmp           cmp       vss   5f

.ends aldquad
