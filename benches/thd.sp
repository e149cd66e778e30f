thd  aldquad band-pass THD with 200 mVpp at f0
* ==========================================================================
* thd.sp  band-pass THD with 200 mVpp at f0
* ==========================================================================
.include ../cells/core.spice
.include ../cells/aldquad.spice

* --------------------------------------------------------------------------
* Supply and tone
* --------------------------------------------------------------------------
* The tone stays off until the AC runs have found its frequency.
vsupply   vdd      0      dc {vdd} pwl(0 0 2u {vdd})
vtone     tone     vcm    dc 0 ac 1 sin(0 0 1meg)
rtone     tone     vin    1k
vstrobe   strobes  0      0
rstrobe   strobes  strobe 1k

* --------------------------------------------------------------------------
* Code 8
* --------------------------------------------------------------------------
* Code 8 brings f0 near 1 MHz at the slow corner, where this row is judged.
vcode     high     0      dc {vdd} pwl(0 0 2u {vdd})
rcode0    code0    0      1k
rcode1    code1    0      1k
rcode2    code2    0      1k
rcode3    code3    high   1k
rcode4    code4    0      1k
rcode5    code5    0      1k

xdut      vin notch allpass lowpass bandpass highpass vcm strobe cmp
+         code0 code1 code2 code3 code4 code5 hold vdd 0  aldquad
* Supply, code and hold keep their DC values in every operating point and
* AC run. Their ramps serve the cold starts, which keep hold high for 25 us
* after the supply passes 90 %.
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
* branch above 1 TOhm across the sweep, so only the DC solution is forced.
* vcm is forced as well, because with low-pass and band-pass alone Newton
* iteration did not converge at the slow corner once the vcm detector
* was in the hold logic.
vforcelp  forcelp   0         dc 0       $ set to the powered-up level
lforcelp  forcelp   forcelpr  1meg       $ 1.9 TOhm at 300 kHz
rforcelp  forcelpr  lowpass   1e12       $ open, 1 Ohm when closed
vforcebp  forcebp   0         dc 0       $ set to the powered-up level
lforcebp  forcebp   forcebpr  1meg       $ 1.9 TOhm at 300 kHz
rforcebp  forcebpr  bandpass  1e12       $ open, 1 Ohm when closed
vforcecm  forcecm   0         dc 0       $ set to the powered-up level
lforcecm  forcecm   forcecmr  1meg       $ 1.9 TOhm at 300 kHz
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
ac dec 400 300k 3meg
set acplot = $curplot
setplot previous
let rejected = (v(marker) gt 0.5) or (abs(v(lowpass) - v(vcm)) gt 0.25)
+ or (abs(v(bandpass) - v(vcm)) gt 0.25) or (abs(v(notch) - v(vcm)) gt 0.25)
+ or (abs(v(allpass) - v(vcm)) gt 0.25) or (abs(v(highpass) - v(vcm)) gt 0.25)
if rejected
  option gminsteps=0
  ac dec 400 300k 3meg
  set acplot = $curplot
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
* Otherwise the run stops before either listing is written.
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
  ac dec 400 300k 3meg
  set acplot = $curplot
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
  alter rforcelp = 1e12
  alter rforcebp = 1e12
  alter rforcecm = 1e12
end

if rejected
  echo "error: no operating point accepted, op.txt and tran_op.txt are not written"
  quit 1
end
print v(lowpass) v(bandpass) v(notch) v(allpass) v(highpass) v(vcm) > op.txt

* Phase zero of the accepted run
setplot $acplot
let response = (v(bandpass) - v(vcm)) / (v(vin) - v(vcm))
meas ac phase_zero_hz when vp(response)=0
set tone_hz = "$&phase_zero_hz"

* --------------------------------------------------------------------------
* Transient at the band-pass phase zero
* --------------------------------------------------------------------------
* The filter starts cold and runs the tone under its hold. It is released
* at 26.8 us and settles for 8 us (12 time constants of the pole pair), so
* the FFT takes the 10 cycles that end at 45 us. The listing of the
* transient holds the mean of each node over those cycles.
alter @vtone[sin] = [ 0 0.1 $tone_hz ]
save v(bandpass) v(vin) v(vcm) v(lowpass) v(notch) v(allpass) v(highpass)
tran 2n 45u 26.8u 2n uic
wrdata thd.txt v(bandpass) v(vin) v(vcm)

let start = 45u - 10 / $tone_hz
meas tran lowpass_mean avg v(lowpass) from=$&start to=45u
meas tran bandpass_mean avg v(bandpass) from=$&start to=45u
meas tran notch_mean avg v(notch) from=$&start to=45u
meas tran allpass_mean avg v(allpass) from=$&start to=45u
meas tran highpass_mean avg v(highpass) from=$&start to=45u
meas tran vcm_mean avg v(vcm) from=$&start to=45u
echo "v(lowpass) = $&lowpass_mean" > tran_op.txt
echo "v(bandpass) = $&bandpass_mean" >> tran_op.txt
echo "v(notch) = $&notch_mean" >> tran_op.txt
echo "v(allpass) = $&allpass_mean" >> tran_op.txt
echo "v(highpass) = $&highpass_mean" >> tran_op.txt
echo "v(vcm) = $&vcm_mean" >> tran_op.txt
.endc
.end
