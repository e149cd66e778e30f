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
rhold     hold     0      1k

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
* The DC equations also hold clipped solutions, and at the slow corner
* gmin stepping can land on one. The filter nodes are guided to vcm.
.nodeset v(lowpass)={0.67*vdd} v(bandpass)={0.67*vdd} v(notch)={0.67*vdd}
+ v(allpass)={0.67*vdd} v(highpass)={0.67*vdd} v(vcm)={0.67*vdd}

.control
op
let bp_offset_mv = (v(bandpass) - v(vcm)) * 1e3
print bp_offset_mv
set bp_offset = "$&bp_offset_mv"

ac dec 200 300k 3meg
let response = (v(bandpass) - v(vcm)) / (v(vin) - v(vcm))
meas ac centre_gain max vm(response)
set gain = "$&centre_gain"

save decision vdd
tran 5n 42u
let half = v(vdd)[0] / 2
meas tran first_one when v(decision)=$&half rise=1
let cmp_offset_mv = -20 + (floor(first_one * 1e6 + 0.001) - 1)
print cmp_offset_mv
let phase_err_rad = ($bp_offset - cmp_offset_mv) * 1e-3 / (0.2 * $gain)
print phase_err_rad
.endc
.end
