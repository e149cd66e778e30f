idd  aldquad supply current with tone and strobe running
* ==========================================================================
* idd.sp  supply current with tone and strobe running
* ==========================================================================
.include ../cells/core.spice
.include ../cells/aldquad.spice

* --------------------------------------------------------------------------
* Supply, tone and strobe
* --------------------------------------------------------------------------
* The run starts cold with every capacitor discharged (uic), and hold falls
* at 26.8 us, 25 us after the supply passes 90 %. The strobe rises through
* 50 % at each rising zero crossing of the tone from 3 us.
vsupply   vdd      0      pwl(0 0 2u {vdd})
vtone     tone     vcm    dc 0 sin(0 0.2 1meg)
rtone     tone     vin    1k
vstrobe   strobes  0      pulse(0 {vdd} 2.999u 2n 2n 498n 1u)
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
set wr_singlescale
set wr_vecnames
save i(vsupply) v(lowpass) v(bandpass) v(notch) v(allpass) v(highpass) v(vcm)
tran 2n 57u 0 2n uic

* Mean levels over the ten tone cycles of the supply average
meas tran lowpass_mean avg v(lowpass) from=46.8u to=56.8u
meas tran bandpass_mean avg v(bandpass) from=46.8u to=56.8u
meas tran notch_mean avg v(notch) from=46.8u to=56.8u
meas tran allpass_mean avg v(allpass) from=46.8u to=56.8u
meas tran highpass_mean avg v(highpass) from=46.8u to=56.8u
meas tran vcm_mean avg v(vcm) from=46.8u to=56.8u
echo "v(lowpass) = $&lowpass_mean" > op.txt
echo "v(bandpass) = $&bandpass_mean" >> op.txt
echo "v(notch) = $&notch_mean" >> op.txt
echo "v(allpass) = $&allpass_mean" >> op.txt
echo "v(highpass) = $&highpass_mean" >> op.txt
echo "v(vcm) = $&vcm_mean" >> op.txt

* The post script averages the supply current from 20 us to 30 us of the
* table, so the table's scale is the time since hold release.
let release = time - 26.8u
setscale release
wrdata idd.txt i(vsupply)
.endc
.end
