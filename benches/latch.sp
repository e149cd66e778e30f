latch  aldquad release from forced latched states
* ==========================================================================
* latch.sp  filter release from states at the rails
* ==========================================================================
.include ../cells/core.spice
.include ../cells/aldquad.spice

* --------------------------------------------------------------------------
* Supply and tone
* --------------------------------------------------------------------------
* The run starts cold and hold falls at 26.8 us, 25 us after the supply
* passes 90 %. The 400 mVpp tone runs throughout, and the band-pass
* amplitude from 36 us to 41 us is the reference.
vsupply   vdd      0      pwl(0 0 2u {vdd})
btone     tone     vcm    v = 0.2 * sin(2 * pi * 1e6 * time)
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
* Forced states
* --------------------------------------------------------------------------
* Three pulls of 5 us, each through 1 kOhm with 100 ns edges and each
* followed by 15 us free: low-pass to VDD - 0.1 V with band-pass to 0.1 V
* from 41 us, the reverse from 61 us, and low-pass, band-pass and vcm all
* to 0.1 V from 81 us. The first is the state that the filter latched in
* when both low-pass conveyors clipped at equal currents, the last one in
* which every filter input falls below its range.
bpull1    pull1    0      v = (time > 41u && time < 46u) ? 1 : 0
bpull2    pull2    0      v = (time > 61u && time < 66u) ? 1 : 0
bpull3    pull3    0      v = (time > 81u && time < 86u) ? 1 : 0
rpull1    pull1    edge1  1k
rpull2    pull2    edge2  1k
rpull3    pull3    edge3  1k
cpull1    edge1    0      100f
cpull2    edge2    0      100f
cpull3    edge3    0      100f
blowpass  lowpass  0      i = (v(edge1) * (v(lowpass) - {vdd} + 0.1) + (v(edge2) + v(edge3)) * (v(lowpass) - 0.1)) / 1k
bband     bandpass 0      i = (v(edge2) * (v(bandpass) - {vdd} + 0.1) + (v(edge1) + v(edge3)) * (v(bandpass) - 0.1)) / 1k
bvcm      vcm      0      i = v(edge3) * (v(vcm) - 0.1) / 1k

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
tran 5n 101u 0 10n uic
meas tran steady pp v(bandpass) from=36u to=41u
let last = length(time) - 1
let level = integ((time ge 36u) * (time le 41u) * (v(bandpass) - v(vcm)))[last] / 5u
if abs(level) > 0.25
  echo "error: latch: band-pass sits $&level V from vcm before the first pull, so the filter is not at its operating point"
  quit 1
end

* states reached by the pulls
meas tran lp_high avg v(lowpass) from=45u to=46u
meas tran bp_low avg v(bandpass) from=45u to=46u
meas tran lp_low avg v(lowpass) from=65u to=66u
meas tran bp_high avg v(bandpass) from=65u to=66u
meas tran vcm_low avg v(vcm) from=85u to=86u

meas tran after_lp_high pp v(bandpass) from=56u to=61u
meas tran after_lp_low pp v(bandpass) from=76u to=81u
meas tran after_vcm_low pp v(bandpass) from=96u to=101u
let release_lp_high = after_lp_high / steady
let release_lp_low = after_lp_low / steady
let release_vcm_low = after_vcm_low / steady
print release_lp_high release_lp_low release_vcm_low
.endc
.end
