core_notch  AC of the drawn core's notch output with fixed integrating capacitors
* ==========================================================================
* core_notch.sp  notch depth of the core alone
* ==========================================================================
.include ../cells/core.spice

* --------------------------------------------------------------------------
* Supply, signal ground and tone
* --------------------------------------------------------------------------
* vcm comes from a source behind 10 Ohm, which stands in for the buffer's
* output resistance at 1 MHz.
vsupply   vdd      0      dc {vdd} pwl(0 0 2u {vdd})
vref      vref     0      dc {0.67*vdd} pwl(0 0 2u {0.67*vdd})
rref      vref     vcm    10
vtone     tone     vcm    dc 0 ac 1
rtone     tone     vin    1k

* --------------------------------------------------------------------------
* Bias currents
* --------------------------------------------------------------------------
ibias1    vdd      ibias1 dc 5u pwl(0 0 2u 5u)
ibias2    vdd      ibias2 dc 5u pwl(0 0 2u 5u)
ibias3    vdd      ibias3 dc 5u pwl(0 0 2u 5u)

xdut      vin vcm notch allpass highpass lowpass bandpass ibias1 ibias2 ibias3 vdd 0  core

* --------------------------------------------------------------------------
* Integrating capacitors at code 24
* --------------------------------------------------------------------------
xrlp      lowpass  lpcap  0  sky130_fd_pr__res_high_po_5p73 l=4.88   $ 350 Ohm, as in the IP
xrbp      bandpass bpcap  0  sky130_fd_pr__res_high_po_5p73 l=4.88
xclp      lpcap    0         sky130_fd_pr__cap_mim_m3_1 w=63 l=63    $ 8 pF
xcbp      bpcap    0         sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* --------------------------------------------------------------------------
* Next-stage gate loads
* --------------------------------------------------------------------------
cnotch    notch     0  20f
callpass  allpass   0  20f
chighpass highpass  0  20f

* --------------------------------------------------------------------------
* Bench hold
* --------------------------------------------------------------------------
* The core has no hold of its own. These sources tie low-pass and
* band-pass to vcm through 1 kOhm while holds is high, and carry no current
* and no conductance once it is low, so every operating point and AC run
* is left as it was. Supply, vref, bias and hold keep their DC values
* there. Their ramps serve only the cold start of the fallback, which
* releases the hold 8 us after the supply is up to give the DDCC+ bias
* nodes time to settle.
vholds    holds     0         dc 0 pwl(0 1 10u 1 10.1u 0)
bholdlp   lowpass   vcm       i = v(holds) * (v(lowpass) - v(vcm)) / 1k
bholdbp   bandpass  vcm       i = v(holds) * (v(bandpass) - v(vcm)) / 1k

* --------------------------------------------------------------------------
* Marker of a transient operating point
* --------------------------------------------------------------------------
* When gmin and source stepping both fail, ngspice takes the end of a short
* transient as the operating point, which need not solve the DC equations.
* This source is 0 in a DC solution and 1 in any transient, so such a point
* shows it at 1 and is rejected like a clipped one.
vmarker   marker    0         dc 0 pwl(0 1 1 1)

* --------------------------------------------------------------------------
* DC forcing of the integrating nodes
* --------------------------------------------------------------------------
* Open until the powered-up fallback closes them. Each inductor keeps its
* branch above 1 TOhm across the sweep, so only the DC solution is forced.
vforcelp  forcelp   0         dc 0       $ set to the powered-up level
lforcelp  forcelp   forcelpr  1meg       $ 1.3 TOhm at 200 kHz
rforcelp  forcelpr  lowpass   1e12       $ open, 1 Ohm when closed
vforcebp  forcebp   0         dc 0       $ set to the powered-up level
lforcebp  forcebp   forcebpr  1meg       $ 1.3 TOhm at 200 kHz
rforcebp  forcebpr  bandpass  1e12       $ open, 1 Ohm when closed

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
* rail. The AC run keeps its own operating point (keepopinfo). When that
* point is a transient one or a filter node lies more than 0.25 V from vcm
* there, the run is repeated with Newton iteration from the nodesets and no
* gmin stepping, with source stepping as its fallback. A point still
* rejected then leaves op.txt unwritten, so the post script fails.
set wr_singlescale
set wr_vecnames
option keepopinfo
ac dec 3000 200k 5meg
wrdata notch.txt v(notch) v(vin) v(vcm)
setplot previous
let rejected = (v(marker) gt 0.5) or (abs(v(lowpass) - v(vcm)) gt 0.25)
+ or (abs(v(bandpass) - v(vcm)) gt 0.25) or (abs(v(notch) - v(vcm)) gt 0.25)
+ or (abs(v(allpass) - v(vcm)) gt 0.25) or (abs(v(highpass) - v(vcm)) gt 0.25)
if rejected
  option gminsteps=0
  ac dec 3000 200k 5meg
  wrdata notch.txt v(notch) v(vin) v(vcm)
  setplot previous
  let rejected = (v(marker) gt 0.5) or (abs(v(lowpass) - v(vcm)) gt 0.25)
  + or (abs(v(bandpass) - v(vcm)) gt 0.25) or (abs(v(notch) - v(vcm)) gt 0.25)
  + or (abs(v(allpass) - v(vcm)) gt 0.25) or (abs(v(highpass) - v(vcm)) gt 0.25)
end

* Powered-up fallback
* Both runs can end on a stable latched solution, with low-pass and
* band-pass near opposite rails. The core is then started cold,
* with discharged capacitors and the bench hold, and left 20 us to settle
* after release. The AC run is repeated with low-pass and band-pass forced
* at DC to the levels reached. The forced point is accepted only when both
* forcing currents stay below 100 nA, so that it solves the unforced
* circuit, both nodes drifted by less than 1 mV over the last 4 us of the
* start and sit within 1 mV of their forced levels, and the checks above
* pass. Otherwise op.txt is not written and the post script fails.
if rejected
  tran 10n 30u 0 20n uic
  let last = length(time) - 1
  let level = v(lowpass)[last]
  set lowpass_up = $&level
  let drift = vecmax((time ge 26u) * abs(v(lowpass) - level))
  set lowpass_drift = $&drift
  let level = v(bandpass)[last]
  set bandpass_up = $&level
  let drift = vecmax((time ge 26u) * abs(v(bandpass) - level))
  set bandpass_drift = $&drift
  alter vforcelp dc = $lowpass_up
  alter vforcebp dc = $bandpass_up
  alter rforcelp = 1
  alter rforcebp = 1
  option gminsteps=1
  ac dec 3000 200k 5meg
  set forced = $curplot
  setplot previous
  let force_lp = i(vforcelp)
  let force_bp = i(vforcebp)
  echo "powered-up levels: lowpass $lowpass_up V, bandpass $bandpass_up V"
  echo "drift over the last 4 us: lowpass $lowpass_drift V, bandpass $bandpass_drift V"
  echo "forcing currents: lowpass $&force_lp A, bandpass $&force_bp A"
  let rejected = (v(marker) gt 0.5) or (abs(v(lowpass) - v(vcm)) gt 0.25)
  + or (abs(v(bandpass) - v(vcm)) gt 0.25) or (abs(v(notch) - v(vcm)) gt 0.25)
  + or (abs(v(allpass) - v(vcm)) gt 0.25) or (abs(v(highpass) - v(vcm)) gt 0.25)
  + or ($lowpass_drift gt 1m) or ($bandpass_drift gt 1m)
  + or (abs(v(lowpass) - $lowpass_up) gt 1m) or (abs(v(bandpass) - $bandpass_up) gt 1m)
  + or (abs(force_lp) ge 100n) or (abs(force_bp) ge 100n)
  if rejected
    echo "error: the forced operating point is rejected"
  else
    setplot $forced
    wrdata notch.txt v(notch) v(vin) v(vcm)
    setplot previous
  end
end

if rejected
  echo "error: no operating point accepted, op.txt is not written"
else
  print v(lowpass) v(bandpass) v(notch) v(allpass) v(highpass) v(vcm) > op.txt
end
.endc
.end
