offset  aldquad decision phase error from comparator and band-pass offsets
* ==========================================================================
* offset.sp  decision phase error, comparator plus band-pass offset
* ==========================================================================
.include ../cells/core.spice
.include ../cells/aldquad.spice

* --------------------------------------------------------------------------
* Filter at code 24, input at signal ground
* --------------------------------------------------------------------------
vsupply   vdd      0      {vdd}
vtone     tone     vcm    dc 0 ac 1
rtone     tone     vin    1k
vstrobe   strobes  0      0
rstrobe   strobes  strobe 1k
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
* top, so the kickback offset is included. Decisions need a tight reltol.
.option reltol=1e-5
vreference  reference  0          {0.67 * vdd}
rreference  reference  minus      1k
vramp       ramp       reference  pwl(0 -20m 1u -20m 41u 20m)
rramp       ramp       plus       1k
vclock      clocks     0          pulse(0 {vdd} 999n 2n 2n 498n 1u)
rclock      clocks     clock      1k
xsearch     plus minus clock decision vdd 0  comparator
cplus       plus       0          8p
cminus      minus      0          8p
cdecision   decision   0          10f

* --------------------------------------------------------------------------
* Operating point
* --------------------------------------------------------------------------
* The DC equations also hold clipped solutions. The operating point, taken
* with the filter held, starts from these nodesets.
.nodeset v(lowpass)={0.67*vdd} v(bandpass)={0.67*vdd} v(notch)={0.67*vdd}
+ v(allpass)={0.67*vdd} v(highpass)={0.67*vdd} v(vcm)={0.67*vdd}

.control
* The filter starts from its power-up hold, released at 1 us, and its
* band-pass offset is read at the end of the run. The band-pass centre gain
* is 1 by design (the outputs bench holds it within 1 dB), so the tone
* amplitude at f0 is taken as the 200 mV of the tone.
save decision vdd bandpass vcm
tran 5n 42u
let bp_minus_vcm = v(bandpass) - v(vcm)
meas tran bp_offset avg bp_minus_vcm from=32u to=42u
let bp_offset_mv = bp_offset * 1e3
print bp_offset_mv
let half = v(vdd)[0] / 2
meas tran first_one when v(decision)=$&half rise=1
let cmp_offset_mv = -20 + (floor(first_one * 1e6 + 0.001) - 1)
print cmp_offset_mv
let phase_err_rad = (bp_offset_mv - cmp_offset_mv) * 1e-3 / 0.2
print phase_err_rad
.endc
.end
