offset  aldquad decision phase error from comparator and band-pass offsets
* ==========================================================================
* offset.sp  decision phase error, comparator plus band-pass offset
* ==========================================================================
.include ../cells/core.spice
.include ../cells/aldquad.spice

* --------------------------------------------------------------------------
* Filter at code 24, input at signal ground
* --------------------------------------------------------------------------
* The run starts cold with every capacitor discharged (uic). Hold stays high
* for 25 us after the supply passes 90 %, so it falls at 26.8 us.
vsupply   vdd      0      pwl(0 0 2u {vdd})
vtone     tone     vcm    dc 0
rtone     tone     vin    1k
vstrobe   strobes  0      0
rstrobe   strobes  strobe 1k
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

cnotch    notch     0  20f
callpass  allpass   0  20f
chighpass highpass  0  20f
clowpass  lowpass   0  50f
cband     bandpass  0  50f
ccmp      cmp       0  10f

* --------------------------------------------------------------------------
* Comparator offset search
* --------------------------------------------------------------------------
* A second comparator of the same sample sees a ramp from -20 mV to +20 mV
* over 40 strobes, so each decision steps 1 mV. Its offset is the ramp at
* the strobe edge that gives the first 1. Both inputs carry 8 pF as in the
* top, so the kickback offset is included. The search runs from 3 us,
* once the supply is up, and overlaps the hold of the filter. Decisions
* need a tight reltol.
.option reltol=1e-5
vreference  reference  0          {0.67 * vdd}
rreference  reference  minus      1k
vramp       ramp       reference  pwl(0 -20m 3u -20m 43u 20m)
rramp       ramp       plus       1k
vclock      clocks     0          pulse(0 {vdd} 2.999u 2n 2n 498n 1u)
rclock      clocks     clock      1k
xsearch     plus minus clock decision vdd 0  comparator
cplus       plus       0          8p
cminus      minus      0          8p
cdecision   decision   0          10f

.control
* The band-pass offset is read over the last 10 us of the run, from 7.2 us
* after hold release. The band-pass centre gain is 1 by design (the outputs
* bench holds it within 1 dB), so the tone amplitude at f0 is taken as the
* 200 mV of the tone.
save decision vdd bandpass vcm
tran 5n 44u 0 5n uic
let bp_minus_vcm = v(bandpass) - v(vcm)
meas tran bp_offset avg bp_minus_vcm from=34u to=44u
let bp_offset_mv = bp_offset * 1e3
print bp_offset_mv
let last = length(time) - 1
let half = v(vdd)[last] / 2
* The latch can power up high, so the first rise is taken from 2.5 us.
meas tran first_one when v(decision)=$&half rise=1 td=2.5u
let cmp_offset_mv = -20 + (floor(first_one * 1e6 + 0.001) - 3)
print cmp_offset_mv
let phase_err_rad = (bp_offset_mv - cmp_offset_mv) * 1e-3 / 0.2
print phase_err_rad
.endc
.end
