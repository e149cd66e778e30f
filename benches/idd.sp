idd  aldquad supply current with tone and strobe running
* ==========================================================================
* idd.sp  supply current with tone and strobe running
* ==========================================================================
.include ../cells/core.spice
.include ../cells/aldquad.spice

* --------------------------------------------------------------------------
* Supply, tone and strobe
* --------------------------------------------------------------------------
* The strobe rises through 50 % at each rising zero crossing of the tone.
vsupply   vdd      0      {vdd}
vtone     tone     vcm    dc 0 sin(0 0.2 1meg)
rtone     tone     vin    1k
vstrobe   strobes  0      pulse(0 {vdd} 999n 2n 2n 498n 1u)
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
* rail. The first point of the transient is its operating point. When a
* filter node lies more than 0.25 V from vcm there, the run is repeated
* with Newton iteration from the nodesets and no gmin stepping. The
* operating point of the last run goes to op.txt for the post script.
set wr_singlescale
set wr_vecnames
save i(vsupply) v(lowpass) v(bandpass) v(notch) v(allpass) v(highpass) v(vcm)
tran 2n 30u
let clipped = (abs(v(lowpass)[0] - v(vcm)[0]) gt 0.25) or (abs(v(bandpass)[0] - v(vcm)[0]) gt 0.25)
+ or (abs(v(notch)[0] - v(vcm)[0]) gt 0.25) or (abs(v(allpass)[0] - v(vcm)[0]) gt 0.25)
+ or (abs(v(highpass)[0] - v(vcm)[0]) gt 0.25)
if clipped
  option gminsteps=0
  tran 2n 30u
end
wrdata idd.txt i(vsupply)
let level = v(lowpass)[0]
echo "v(lowpass) = $&level" > op.txt
let level = v(bandpass)[0]
echo "v(bandpass) = $&level" >> op.txt
let level = v(notch)[0]
echo "v(notch) = $&level" >> op.txt
let level = v(allpass)[0]
echo "v(allpass) = $&level" >> op.txt
let level = v(highpass)[0]
echo "v(highpass) = $&level" >> op.txt
let level = v(vcm)[0]
echo "v(vcm) = $&level" >> op.txt
.endc
.end
