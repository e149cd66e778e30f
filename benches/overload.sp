overload  aldquad recovery from an input overload
* ==========================================================================
* overload.sp  band-pass recovery after input overload
* ==========================================================================
.include ../cells/core.spice
.include ../cells/aldquad.spice

* --------------------------------------------------------------------------
* Supply and tone
* --------------------------------------------------------------------------
* The filter starts from its power-up hold, released at 1 us. From 5 us ten
* cycles at 1.4 Vpp drive every DDCC+ into its current limits, then the
* 400 mVpp calibration tone follows. The second run keeps 400 mVpp throughout.
.param burst=0.7
vsupply   vdd      0      {vdd}
btone     tone     vcm    v = (time > 5u && time < 15u ? burst : 0.2) * sin(2 * pi * 1e6 * time)
rtone     tone     vin    1k
vstrobe   strobes  0      0
rstrobe   strobes  strobe 1k

* --------------------------------------------------------------------------
* Code 24
* --------------------------------------------------------------------------
vcode     high     0      {vdd}
rcode0    code0    0      1k
rcode1    code1    0      1k
rcode2    code2    0      1k
rcode3    code3    high   1k
rcode4    code4    high   1k
rcode5    code5    0      1k

xdut      vin notch allpass lowpass bandpass highpass vcm strobe cmp
+         code0 code1 code2 code3 code4 code5 hold vdd 0  aldquad
vhold     holds    0      pwl(0 {vdd} 1u {vdd} 1.002u 0)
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

* --------------------------------------------------------------------------
* Operating point
* --------------------------------------------------------------------------
* The DC equations also hold clipped solutions. The operating point starts
* from these nodesets, and the control block checks it.
.nodeset v(lowpass)={0.67*vdd} v(bandpass)={0.67*vdd} v(notch)={0.67*vdd}
+ v(allpass)={0.67*vdd} v(highpass)={0.67*vdd} v(vcm)={0.67*vdd}

.control
* Gmin stepping can land on a clipped solution with band-pass near a rail.
* Newton iteration from the nodesets without it, with source stepping as
* its fallback, reached the powered-up state at the corners run, though
* not in every mismatch sample of the notch bench.
op
if abs(v(bandpass) - v(vcm)) > 0.2
  option gminsteps=0
end
save bandpass lowpass vcm
tran 5n 30u 0 10n
meas tran after_burst pp v(bandpass) from=25u to=30u
set burst_pp = "$&after_burst"
alterparam burst=0.2
reset
op
if abs(v(bandpass) - v(vcm)) > 0.2
  option gminsteps=0
end
tran 5n 30u 0 10n
meas tran steady pp v(bandpass) from=25u to=30u
let recovery = $burst_pp / steady
print recovery
.endc
.end
