overload  aldquad recovery from an input overload
* ==========================================================================
* overload.sp  band-pass recovery after input overload
* ==========================================================================
.include ../cells/core.spice
.include ../cells/aldquad.spice

* --------------------------------------------------------------------------
* Supply and tone
* --------------------------------------------------------------------------
* The run starts cold with every capacitor discharged (uic), and hold falls
* at 26.8 us, 25 us after the supply passes 90 %. From 31 us ten cycles at
* 1.4 Vpp drive every DDCC+ into its current limits, then the 400 mVpp
* calibration tone follows. The second run keeps 400 mVpp throughout.
.param burst=0.7
vsupply   vdd      0      pwl(0 0 2u {vdd})
btone     tone     vcm    v = (time > 31u && time < 41u ? burst : 0.2) * sin(2 * pi * 1e6 * time)
rtone     tone     vin    1k
vstrobe   strobes  0      0
rstrobe   strobes  strobe 1k

* --------------------------------------------------------------------------
* Code 24
* --------------------------------------------------------------------------
vcode     high     0      pwl(0 0 2u {vdd})
rcode0    code0    0      1k
rcode1    code1    0      1k
rcode2    code2    0      1k
rcode3    code3    high   1k
rcode4    code4    high   1k
rcode5    code5    0      1k

xdut      vin notch allpass lowpass bandpass highpass vcm strobe cmp
+         code0 code1 code2 code3 code4 code5 hold vdd 0  aldquad
vhold     holds    0      pwl(0 0 2u {vdd} 26.8u {vdd} 26.802u 0)
rhold     holds    hold   1k

* --------------------------------------------------------------------------
* Next-stage gate loads
* --------------------------------------------------------------------------
cnotch    notch     0  20f
callpass  allpass   0  20f
chighpass highpass  0  20f
clowpass  lowpass   0  50f
cband     bandpass  0  50f
ccmp      cmp       0  10f

.control
save bandpass lowpass vcm
tran 5n 56u 0 10n uic
meas tran after_burst pp v(bandpass) from=51u to=56u
set burst_pp = "$&after_burst"

alterparam burst=0.2
reset
tran 5n 56u 0 10n uic
meas tran steady pp v(bandpass) from=51u to=56u

* Filter state of the clean run
let last = length(time) - 1
let level = integ((time ge 51u) * (v(bandpass) - v(vcm)))[last] / 5u
if abs(level) > 0.25
  echo "error: overload: band-pass sits $&level V from vcm in the clean run, so the filter is not at its operating point"
  quit 1
end
let recovery = $burst_pp / steady
print recovery
.endc
.end
