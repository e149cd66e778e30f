outputs  AC of the five aldquad outputs at code 24
* ==========================================================================
* outputs.sp  AC of the five outputs at code 24
* ==========================================================================
.include ../cells/core.spice
.include ../cells/aldquad.spice

* --------------------------------------------------------------------------
* Supply, tone and strobe
* --------------------------------------------------------------------------
vsupply   vdd      0      {vdd}
vtone     tone     vcm    dc 0 ac 1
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
rhold     hold     0      1k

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
* from these nodesets, and the post script fails unless every filter node
* lies within 0.25 V of vcm.
.nodeset v(lowpass)={0.67*vdd} v(bandpass)={0.67*vdd} v(notch)={0.67*vdd}
+ v(allpass)={0.67*vdd} v(highpass)={0.67*vdd} v(vcm)={0.67*vdd}

.control
* Gmin stepping can land on a clipped solution with a filter node near a
* rail. The AC run keeps its own operating point (keepopinfo). When a
* filter node lies more than 0.25 V from vcm there, the run is repeated
* with Newton iteration from the nodesets and no gmin stepping, with
* source stepping as its fallback. The operating point of the last run goes to
* op.txt for the post script.
set wr_singlescale
set wr_vecnames
option keepopinfo
ac dec 100 1k 50meg
wrdata outputs.txt v(notch) v(allpass) v(lowpass) v(bandpass) v(highpass) v(vin) v(vcm)
setplot previous
let clipped = (abs(v(lowpass) - v(vcm)) gt 0.25) or (abs(v(bandpass) - v(vcm)) gt 0.25)
+ or (abs(v(notch) - v(vcm)) gt 0.25) or (abs(v(allpass) - v(vcm)) gt 0.25)
+ or (abs(v(highpass) - v(vcm)) gt 0.25)
if clipped
  option gminsteps=0
  ac dec 100 1k 50meg
  wrdata outputs.txt v(notch) v(allpass) v(lowpass) v(bandpass) v(highpass) v(vin) v(vcm)
  setplot previous
end
print v(lowpass) v(bandpass) v(notch) v(allpass) v(highpass) v(vcm) > op.txt
.endc
.end
