outputs  AC of the five aldquad outputs at code 24
* ==========================================================================
* outputs.sp  AC of the five outputs at code 24
* ==========================================================================
.include ../cells/core.spice
.include ../cells/aldquad.spice

* --------------------------------------------------------------------------
* Supply, tone and strobe
* --------------------------------------------------------------------------
vsupply   vdd      0      dc {vdd} pwl(0 0 2u {vdd})
vtone     tone     vcm    dc 0 ac 1
rtone     tone     vin    1k
vstrobe   strobes  0      0
rstrobe   strobes  strobe 1k

* --------------------------------------------------------------------------
* Code 24
* --------------------------------------------------------------------------
vcode     high     0      dc {vdd} pwl(0 0 2u {vdd})
rcode0    code0    0      1k
rcode1    code1    0      1k
rcode2    code2    0      1k
rcode3    code3    high   1k
rcode4    code4    high   1k
rcode5    code5    0      1k

xdut      vin notch allpass lowpass bandpass highpass vcm strobe cmp
+         code0 code1 code2 code3 code4 code5 hold vdd 0  aldquad
* Supply, code and hold keep their DC values in every operating point and
* AC run. Their ramps serve only the cold start of the fallback, which keeps
* hold high for 25 us after the supply passes 90 %.
vhold     holds    0      dc 0 pwl(0 0 2u {vdd} 26.8u {vdd} 26.802u 0)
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

* --------------------------------------------------------------------------
* Marker of a transient operating point
* --------------------------------------------------------------------------
* When gmin and source stepping both fail, ngspice takes the end of a short
* transient as the operating point, which need not solve the DC equations.
* This source is 0 in a DC solution and 1 in any transient, so such a point
* shows it at 1 and is rejected like a clipped one.
vmarker   marker    0         dc 0 pwl(0 1 1 1)

* --------------------------------------------------------------------------
* DC forcing of the integrating nodes and vcm
* --------------------------------------------------------------------------
* Open until the powered-up fallback closes them. Each inductor keeps its
* branch above 6 GOhm across the sweep, so only the DC solution is forced.
* vcm is forced as well, because with low-pass and band-pass alone Newton
* iteration did not converge at the slow corner once the vcm detector
* was in the hold logic.
vforcelp  forcelp   0         dc 0       $ set to the powered-up level
lforcelp  forcelp   forcelpr  1meg       $ 6.3 GOhm at 1 kHz
rforcelp  forcelpr  lowpass   1e12       $ open, 1 Ohm when closed
vforcebp  forcebp   0         dc 0       $ set to the powered-up level
lforcebp  forcebp   forcebpr  1meg       $ 6.3 GOhm at 1 kHz
rforcebp  forcebpr  bandpass  1e12       $ open, 1 Ohm when closed
vforcecm  forcecm   0         dc 0       $ set to the powered-up level
lforcecm  forcecm   forcecmr  1meg       $ 6.3 GOhm at 1 kHz
rforcecm  forcecmr  vcm       1e12       $ open, 1 Ohm when closed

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
* gmin stepping, with source stepping as its fallback.
set wr_singlescale
set wr_vecnames
option keepopinfo
ac dec 100 1k 50meg
wrdata outputs.txt v(notch) v(allpass) v(lowpass) v(bandpass) v(highpass) v(vin) v(vcm)
setplot previous
let rejected = (v(marker) gt 0.5) or (abs(v(lowpass) - v(vcm)) gt 0.25)
+ or (abs(v(bandpass) - v(vcm)) gt 0.25) or (abs(v(notch) - v(vcm)) gt 0.25)
+ or (abs(v(allpass) - v(vcm)) gt 0.25) or (abs(v(highpass) - v(vcm)) gt 0.25)
if rejected
  option gminsteps=0
  ac dec 100 1k 50meg
  wrdata outputs.txt v(notch) v(allpass) v(lowpass) v(bandpass) v(highpass) v(vin) v(vcm)
  setplot previous
  let rejected = (v(marker) gt 0.5) or (abs(v(lowpass) - v(vcm)) gt 0.25)
  + or (abs(v(bandpass) - v(vcm)) gt 0.25) or (abs(v(notch) - v(vcm)) gt 0.25)
  + or (abs(v(allpass) - v(vcm)) gt 0.25) or (abs(v(highpass) - v(vcm)) gt 0.25)
end

* Powered-up fallback
* The filter is started cold, with discharged capacitors and its hold, and
* the AC run is repeated with low-pass, band-pass and vcm forced at DC to
* the levels reached. The forced point is accepted only when every forcing
* current stays below 100 nA, so that it solves the unforced circuit,
* low-pass and band-pass sit within 1 mV of their forced levels, and the
* checks above pass.
* Otherwise op.txt is not written and the post script fails.
if rejected
  tran 10n 40u 0 20n uic
  let last = length(time) - 1
  let level = v(lowpass)[last]
  set lowpass_up = $&level
  let drift = vecmax((time ge 36u) * abs(v(lowpass) - level))
  set lowpass_drift = $&drift
  let level = v(bandpass)[last]
  set bandpass_up = $&level
  let drift = vecmax((time ge 36u) * abs(v(bandpass) - level))
  set bandpass_drift = $&drift
  alter vforcelp dc = $lowpass_up
  alter vforcebp dc = $bandpass_up
  let level = v(vcm)[last]
  set vcm_up = $&level
  alter vforcecm dc = $vcm_up
  alter rforcelp = 1
  alter rforcebp = 1
  alter rforcecm = 1
  option gminsteps=1
  ac dec 100 1k 50meg
  set forced = $curplot
  setplot previous
  let force_lp = i(vforcelp)
  let force_bp = i(vforcebp)
  let force_cm = i(vforcecm)
  echo "powered-up levels: lowpass $lowpass_up V, bandpass $bandpass_up V, vcm $vcm_up V"
  echo "drift over the last 4 us: lowpass $lowpass_drift V, bandpass $bandpass_drift V"
  echo "forcing currents: lowpass $&force_lp A, bandpass $&force_bp A, vcm $&force_cm A"
  let rejected = (v(marker) gt 0.5) or (abs(v(lowpass) - v(vcm)) gt 0.25)
  + or (abs(v(bandpass) - v(vcm)) gt 0.25) or (abs(v(notch) - v(vcm)) gt 0.25)
  + or (abs(v(allpass) - v(vcm)) gt 0.25) or (abs(v(highpass) - v(vcm)) gt 0.25)
  + or (abs(v(lowpass) - $lowpass_up) gt 1m) or (abs(v(bandpass) - $bandpass_up) gt 1m)
  + or (abs(force_lp) ge 100n) or (abs(force_bp) ge 100n) or (abs(force_cm) ge 100n)
  if rejected
    echo "error: the forced operating point is rejected"
  else
    setplot $forced
    wrdata outputs.txt v(notch) v(allpass) v(lowpass) v(bandpass) v(highpass) v(vin) v(vcm)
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
