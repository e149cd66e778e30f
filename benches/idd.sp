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
* from these nodesets, and the control block checks it.
.nodeset v(lowpass)={0.67*vdd} v(bandpass)={0.67*vdd} v(notch)={0.67*vdd}
+ v(allpass)={0.67*vdd} v(highpass)={0.67*vdd} v(vcm)={0.67*vdd}

.control
* Gmin stepping can land on a clipped solution with band-pass near a rail.
* Newton iteration from the nodesets without it, with source stepping as
* its fallback, then reaches the state that a power-up through the hold
* reaches.
op
if abs(v(bandpass) - v(vcm)) > 0.2
  option gminsteps=0
end
set wr_singlescale
set wr_vecnames
save i(vsupply)
tran 2n 30u
wrdata idd.txt i(vsupply)
.endc
.end
