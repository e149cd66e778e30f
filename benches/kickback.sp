kickback  aldquad comparator kickback on band-pass and reference
* ==========================================================================
* kickback.sp  comparator kickback on the band-pass and reference nodes
* ==========================================================================
.include ../cells/core.spice
.include ../cells/aldquad.spice

* --------------------------------------------------------------------------
* Supply, quiet input and strobe
* --------------------------------------------------------------------------
* The run starts cold with every capacitor discharged (uic), and hold falls
* at 26.8 us, 25 us after the supply passes 90 %. The input sits at vcm.
* The strobe idles low until 35 us, so the band-pass and reference levels
* without kickback are known, then runs at 1 MHz.
vsupply   vdd      0      pwl(0 0 2u {vdd})
vtone     tone     vcm    dc 0
rtone     tone     vin    1k
vstrobe   strobes  0      pulse(0 {vdd} 34.999u 2n 2n 498n 1u)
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
save bandpass xdut.reference strobe vdd lowpass notch allpass highpass vcm
tran 0.5n 51u 0 1n uic

* Filter state before the strobe
foreach node lowpass bandpass notch allpass highpass
  let level = vecmax((time ge 33u) * (time le 34.9u) * abs(v($node) - v(vcm)))
  if level > 0.25
    echo "error: kickback: $node strays $&level V from vcm before the strobe, so the filter is not at its operating point"
    quit 1
  end
end

* ------------------------------------------------------------
* Idle levels, then the last strobe cycle
* ------------------------------------------------------------
* The step is taken from 1 ns before the 50 % point of the rising strobe
* edge to 10 ns after it, when the latch has decided. Later points would
* understate the reference step, which relaxes through 20 kOhm in 160 ns.
* The residual is the level 1 ns before the next rising edge against the
* idle level. The strobe runs near f0, so each kick rings the band-pass
* and the residual at the next edge is of the same order as the step.
meas tran supply find v(vdd) at=20u
let half = supply / 2
meas tran edge when v(strobe)=$&half rise=15
meas tran next when v(strobe)=$&half rise=16
let before = edge - 1n
let after = edge + 10n
let ahead = next - 1n
meas tran bp_idle avg v(bandpass) from=33u to=34.9u
meas tran ref_idle avg v(xdut.reference) from=33u to=34.9u
meas tran bp_before find v(bandpass) at=$&before
meas tran bp_after find v(bandpass) at=$&after
meas tran bp_next find v(bandpass) at=$&ahead
meas tran ref_before find v(xdut.reference) at=$&before
meas tran ref_after find v(xdut.reference) at=$&after
meas tran ref_next find v(xdut.reference) at=$&ahead

let kick_bp = 1000 * (bp_after - bp_before)
let kick_ref = 1000 * (ref_after - ref_before)
let kick_offset = kick_bp - kick_ref
let residual_bp = 1000 * (bp_next - bp_idle)
let residual_ref = 1000 * (ref_next - ref_idle)
let residual_offset = residual_bp - residual_ref
echo "kick_bp_mv = $&kick_bp"
echo "kick_ref_mv = $&kick_ref"
echo "kick_offset_mv = $&kick_offset"
echo "residual_bp_mv = $&residual_bp"
echo "residual_ref_mv = $&residual_ref"
echo "residual_offset_mv = $&residual_offset"
.endc
.end
