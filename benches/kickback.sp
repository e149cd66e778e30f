kickback  aldquad comparator kickback on band-pass and reference
* ==========================================================================
* kickback.sp  comparator kickback on the band-pass and reference nodes
* ==========================================================================
.include ../cells/core.spice
.include ../cells/aldquad.spice

* --------------------------------------------------------------------------
* Supply, quiet input and strobe
* --------------------------------------------------------------------------
* The input sits at vcm. The strobe idles low for 10 us, so the band-pass
* and reference levels without kickback are known, then runs at 1 MHz.
vsupply   vdd      0      {vdd}
vtone     tone     vcm    dc 0
rtone     tone     vin    1k
vstrobe   strobes  0      pulse(0 {vdd} 9.999u 2n 2n 498n 1u)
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
* from these nodesets and is checked below.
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
  op
end
foreach node lowpass bandpass notch allpass highpass
  let level = v($node) - v(vcm)
  if abs(level) > 0.25
    echo "error: kickback: $node sits $&level V from vcm, so the filter is not at its operating point"
    quit 1
  end
end

save bandpass xdut.reference strobe vdd
tran 0.5n 26u 0 1n

* ------------------------------------------------------------
* Idle levels, then the last strobe cycle
* ------------------------------------------------------------
* The step is taken from 1 ns before the 50 % point of the rising strobe
* edge to 10 ns after it, when the latch has decided. Later points would
* understate the reference step, which relaxes through 20 kOhm in 160 ns.
* The residual is the level 1 ns before the next rising edge against the
* idle level. The strobe runs near f0, so each kick rings the band-pass
* and the residual at the next edge is of the same order as the step.
meas tran supply find v(vdd) at=1u
let half = supply / 2
meas tran edge when v(strobe)=$&half rise=15
meas tran next when v(strobe)=$&half rise=16
let before = edge - 1n
let after = edge + 10n
let ahead = next - 1n
meas tran bp_idle avg v(bandpass) from=8u to=9.9u
meas tran ref_idle avg v(xdut.reference) from=8u to=9.9u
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
