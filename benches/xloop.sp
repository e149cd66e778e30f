xloop: DDCC+ X follower loop gain at its four loads
* ==========================================================================
* xloop.sp  X follower loop gain of four DDCC+ loads
* ==========================================================================
.include ../cells/ddcc.spice
.include ../cells/ddcc_allpass.spice
.include ../cells/ddcc_highpass.spice
.include ../cells/bias.spice
.include ../cells/core.spice
.include ../cells/aldquad.spice

* ------------------------------------------------------------
* ---- Supplies, references and bias ----
* ------------------------------------------------------------
* The bias cell feeds every ibias, so the tails follow the corner exactly
* as in the IP (near 4.5, 5.0 and 5.8 uA at slow, tt and fast).
vsup    vdd     0       dc {vdd} pwl(0 0 2u {vdd})
vcm     cm      0       dc {0.67*vdd} pwl(0 0 2u {0.67*vdd})
xbias   bias1s bias2 bias3 bias4 bias5 vref vdd 0 bias
vbias1  bias1s  bias1   0

* ------------------------------------------------------------
* ---- ddcc1: R1 plus one gate and wire ----
* ------------------------------------------------------------
vs1     in1     cm      dc 0 ac 1
r1y1    in1     y1_1    1k
r1y2    cm      y2_1    1k
r1y3    cm      y3_1    1k
x1      y1_1 y2_1 y3_1 x1 z1 bias1 vdd 0 ddcc
xr1     x1      cm      0       sky130_fd_pr__res_high_po_1p41 l=42.2
c1      x1      0       24f
vz1     z1      cm      0

* ------------------------------------------------------------
* ---- ddcc2: R2 plus one gate and wire ----
* ------------------------------------------------------------
vs2     in2     cm      dc 0 ac 1
r2y1    in2     y1_2    1k
r2y2    cm      y2_2    1k
r2y3    cm      y3_2    1k
x2      y1_2 y2_2 y3_2 x2 z2 bias2 vdd 0 ddcc_allpass
xr2     x2      cm      0       sky130_fd_pr__res_high_po_1p41 l=42.2
c2      x2      0       24f
vz2     z2      cm      0

* ------------------------------------------------------------
* ---- ddcc3: R3 (four units) plus one gate and wire ----
* ------------------------------------------------------------
vs3     in3     cm      dc 0 ac 1
r3y1    in3     y1_3    1k
r3y2    cm      y2_3    1k
r3y3    cm      y3_3    1k
x3      y1_3 y2_3 y3_3 x3 z3 bias3 vdd 0 ddcc_highpass
xr3a    x3      r3ab    0       sky130_fd_pr__res_high_po_1p41 l=42.2
xr3b    r3ab    r3bc    0       sky130_fd_pr__res_high_po_1p41 l=42.2
xr3c    r3bc    r3cd    0       sky130_fd_pr__res_high_po_1p41 l=42.2
xr3d    r3cd    cm      0       sky130_fd_pr__res_high_po_1p41 l=42.2
c3      x3      0       24f
vz3     z3      cm      0

* ------------------------------------------------------------
* ---- Signal-ground buffer: z on x, R1, R2, R3 and the vcm net ----
* ------------------------------------------------------------
vs4     in4     cm      dc 0 ac 1
r4y1    in4     y1_4    1k
r4y2    cm      y2_4    1k
r4y3    cm      y3_4    1k
x4      y1_4 y2_4 y3_4 x4 x4 bias4 vdd 0 ddcc
xr4a    x4      cm      0       sky130_fd_pr__res_high_po_1p41 l=42.2
xr4b    x4      cm      0       sky130_fd_pr__res_high_po_1p41 l=42.2
xr4c    x4      cm      0       sky130_fd_pr__res_high_po_1p41 l=168.8
c4      x4      0       0.1p

* ------------------------------------------------------------
* ---- Buffer output impedance ----
* ------------------------------------------------------------
r5y1    cm      y1_5    1k
r5y2    cm      y2_5    1k
r5y3    cm      y3_5    1k
x5      y1_5 y2_5 y3_5 x5 x5 bias5 vdd 0 ddcc
xr5a    x5      cm      0       sky130_fd_pr__res_high_po_1p41 l=42.2
xr5b    x5      cm      0       sky130_fd_pr__res_high_po_1p41 l=42.2
xr5c    x5      cm      0       sky130_fd_pr__res_high_po_1p41 l=168.8
c5      x5      0       0.1p
i5      0       x5      dc 0 ac 1

* ------------------------------------------------------------
* ---- Signal-ground follower inside the IP ----
* ------------------------------------------------------------
* Code 24, hold released, tone off and referenced to vcm through 1 kOhm as
* in the other whole-IP benches, so the follower sees the biased filter,
* the damping network and the comparator reference. The bench reaches the
* follower input through its flattened name xdut.vref. iloop injects AC
* only, so the operating point is that of the product. Supply, references,
* code and hold keep their DC values in every operating point and AC run.
* Their ramps serve only the cold start of the fallback, which keeps hold
* high for 25 us after the supply passes 90 %.
vtone   tone    ipvcm   dc 0
rtone   tone    ipvin   1k
rstrobe ipstrobe 0      1k
vhigh   high    0       dc {vdd} pwl(0 0 2u {vdd})
rcode0  ipcode0 0       1k
rcode1  ipcode1 0       1k
rcode2  ipcode2 0       1k
rcode3  ipcode3 high    1k
rcode4  ipcode4 high    1k
rcode5  ipcode5 0       1k
vhold   holds   0       dc 0 pwl(0 0 2u {vdd} 26.8u {vdd} 26.802u 0)
rhold   holds   iphold  1k
xdut    ipvin ipnotch ipallpass iplowpass ipbandpass iphighpass ipvcm ipstrobe ipcmp
+       ipcode0 ipcode1 ipcode2 ipcode3 ipcode4 ipcode5 iphold vdd 0  aldquad
cnotch    ipnotch     0  20f
callpass  ipallpass   0  20f
chighpass iphighpass  0  20f
clowpass  iplowpass   0  50f
cband     ipbandpass  0  50f
ccmp      ipcmp       0  10f
iloop   0       xdut.vref  dc 0 ac 1u

* When gmin and source stepping both fail, ngspice takes the end of a short
* transient as the operating point, which need not solve the DC equations.
* This source is 0 in a DC solution and 1 in any transient, so such a point
* shows it at 1 and is rejected like a clipped one.
vmarker   marker    0         dc 0 pwl(0 1 1 1)

* DC forcing of the filter's integrating nodes and vcm, open until the
* powered-up fallback closes it. Each inductor keeps its branch above
* 60 GOhm across the sweep, so only the DC solution is forced. vcm is
* forced as well, because with low-pass and band-pass alone Newton
* iteration did not converge at the slow corner once the vcm detector was
* in the hold logic.
vforcelp  forcelp   0         dc 0       $ set to the powered-up level
lforcelp  forcelp   forcelpr  1meg       $ 63 GOhm at 10 kHz
rforcelp  forcelpr  iplowpass 1e12       $ open, 1 Ohm when closed
vforcebp  forcebp   0         dc 0       $ set to the powered-up level
lforcebp  forcebp   forcebpr  1meg       $ 63 GOhm at 10 kHz
rforcebp  forcebpr  ipbandpass 1e12      $ open, 1 Ohm when closed
vforcecm  forcecm   0         dc 0       $ set to the powered-up level
lforcecm  forcecm   forcecmr  1meg       $ 63 GOhm at 10 kHz
rforcecm  forcecmr  ipvcm     1e12       $ open, 1 Ohm when closed

* The DC equations also hold clipped solutions of the filter, so the
* operating point starts from these nodesets and is checked below.
.nodeset v(iplowpass)={0.67*vdd} v(ipbandpass)={0.67*vdd} v(ipnotch)={0.67*vdd}
+ v(ipallpass)={0.67*vdd} v(iphighpass)={0.67*vdd} v(ipvcm)={0.67*vdd}

* ------------------------------------------------------------
* ---- Analysis ----
* ------------------------------------------------------------
* The only path from y1 to x runs through the follower loop, so the loop
* gain is T = H/(1 - H) with H taken at the y1 gate. The lag of ddcc1 to
* ddcc3 is that of Iz against Vy1 at 1 MHz, so it nets the Cx lead that Z
* copies against the loop lag. The buffer has no Z of its own, so its lag is
* that of Vx against Vy1.
*
* In the IP every Y input of the follower sits on vref, so H is taken from
* vref to vcm. Its low-frequency value (y1 - y2 + y3) is slightly above one,
* which turns the phase of T towards 180 degrees far below crossover. Near
* crossover |1 - H| is close to one, so the margin there is unaffected.
.control
set num_threads=1

* Gmin stepping can land on a clipped filter solution. The AC run keeps
* its own operating point (keepopinfo), which is checked on the filter
* nodes. When that point is a transient one or a filter node lies more than
* 0.25 V from vcm, the run is repeated with Newton iteration from the
* nodesets and no gmin stepping, with source stepping as its fallback.
option keepopinfo
ac dec 40 10k 1g
set acplot = $curplot
setplot previous
let rejected = (v(marker) gt 0.5) or (abs(v(iplowpass) - v(ipvcm)) gt 0.25)
+ or (abs(v(ipbandpass) - v(ipvcm)) gt 0.25) or (abs(v(ipnotch) - v(ipvcm)) gt 0.25)
+ or (abs(v(ipallpass) - v(ipvcm)) gt 0.25) or (abs(v(iphighpass) - v(ipvcm)) gt 0.25)
if rejected
  option gminsteps=0
  ac dec 40 10k 1g
  set acplot = $curplot
  setplot previous
  let rejected = (v(marker) gt 0.5) or (abs(v(iplowpass) - v(ipvcm)) gt 0.25)
  + or (abs(v(ipbandpass) - v(ipvcm)) gt 0.25) or (abs(v(ipnotch) - v(ipvcm)) gt 0.25)
  + or (abs(v(ipallpass) - v(ipvcm)) gt 0.25) or (abs(v(iphighpass) - v(ipvcm)) gt 0.25)
end

* Powered-up fallback
* The bench is started cold, with discharged capacitors and the IP's hold,
* and the AC run is repeated with the IP's low-pass, band-pass and vcm
* forced at DC to the levels reached. The forced point is accepted only when
* every forcing current stays below 100 nA, so that it solves the unforced
* circuit, and low-pass and band-pass sit within 1 mV of their forced
* levels.
if rejected
  tran 10n 40u 0 20n uic
  let last = length(time) - 1
  let level = v(iplowpass)[last]
  set lowpass_up = $&level
  let drift = vecmax((time ge 36u) * abs(v(iplowpass) - level))
  set lowpass_drift = $&drift
  let level = v(ipbandpass)[last]
  set bandpass_up = $&level
  let drift = vecmax((time ge 36u) * abs(v(ipbandpass) - level))
  set bandpass_drift = $&drift
  alter vforcelp dc = $lowpass_up
  alter vforcebp dc = $bandpass_up
  let level = v(ipvcm)[last]
  set vcm_up = $&level
  alter vforcecm dc = $vcm_up
  alter rforcelp = 1
  alter rforcebp = 1
  alter rforcecm = 1
  option gminsteps=1
  ac dec 40 10k 1g
  set acplot = $curplot
  setplot previous
  let force_lp = i(vforcelp)
  let force_bp = i(vforcebp)
  let force_cm = i(vforcecm)
  echo "powered-up levels: lowpass $lowpass_up V, bandpass $bandpass_up V, vcm $vcm_up V"
  echo "drift over the last 4 us: lowpass $lowpass_drift V, bandpass $bandpass_drift V"
  echo "forcing currents: lowpass $&force_lp A, bandpass $&force_bp A, vcm $&force_cm A"
  let rejected = (v(marker) gt 0.5) or (abs(v(iplowpass) - $lowpass_up) gt 1m)
  + or (abs(v(ipbandpass) - $bandpass_up) gt 1m)
  + or (abs(force_lp) ge 100n) or (abs(force_bp) ge 100n) or (abs(force_cm) ge 100n)
  if rejected
    echo "error: xloop: the forced operating point is rejected"
    quit 1
  end
end
let ibias = i(vbias1)*1e6
echo "ibias_ua = $&ibias"

foreach node iplowpass ipbandpass ipnotch ipallpass iphighpass
  let level = v($node) - v(ipvcm)
  echo "op_$node = $&level"
  if abs(level) > 0.25
    echo "error: xloop: $node sits $&level V from vcm, so the filter is not at its operating point"
    quit 1
  end
end
setplot $acplot

let h1 = v(x1)/v(y1_1)
let h2 = v(x2)/v(y1_2)
let h3 = v(x3)/v(y1_3)
let h4 = v(x4)/v(y1_4)
let h5 = v(ipvcm)/v(xdut.vref)
let tdb1 = db(h1/(1 - h1))
let tdb2 = db(h2/(1 - h2))
let tdb3 = db(h3/(1 - h3))
let tdb4 = db(h4/(1 - h4))
let tdb5 = db(h5/(1 - h5))
let tph1 = 180/pi*cph(h1/(1 - h1))
let tph2 = 180/pi*cph(h2/(1 - h2))
let tph3 = 180/pi*cph(h3/(1 - h3))
let tph4 = 180/pi*cph(h4/(1 - h4))
let tph5 = 180/pi*cph(h5/(1 - h5))
let lph1 = -180/pi*cph(i(vz1)/v(y1_1))
let lph2 = -180/pi*cph(i(vz2)/v(y1_2))
let lph3 = -180/pi*cph(i(vz3)/v(y1_3))
let lph4 = -180/pi*cph(h4)
let zmag = abs(v(x5))

meas ac ugf1 when tdb1=0 fall=1
meas ac ugf2 when tdb2=0 fall=1
meas ac ugf3 when tdb3=0 fall=1
meas ac ugf4 when tdb4=0 fall=1
meas ac ugf5 when tdb5=0 fall=1
meas ac ugf5last when tdb5=0 fall=last
meas ac phase1 find tph1 at=ugf1
meas ac phase2 find tph2 at=ugf2
meas ac phase3 find tph3 at=ugf3
meas ac phase4 find tph4 at=ugf4
meas ac phase5 find tph5 at=ugf5
meas ac phase5last find tph5 at=ugf5last
meas ac lag1 find lph1 at=1e6
meas ac lag2 find lph2 at=1e6
meas ac lag3 find lph3 at=1e6
meas ac lag4 find lph4 at=1e6
meas ac zout find zmag at=1e6

* The continuous phase of the in-IP loop starts near +/-180 degrees (H is
* just above 1 at low frequency), so every crossover phase is wrapped into
* -270 to +90 degrees before the margin is taken.
let pm1 = 180 + phase1 - 360 * floor((phase1 + 270) / 360)
let pm2 = 180 + phase2 - 360 * floor((phase2 + 270) / 360)
let pm3 = 180 + phase3 - 360 * floor((phase3 + 270) / 360)
let pm4 = 180 + phase4 - 360 * floor((phase4 + 270) / 360)
let pm5 = 180 + phase5 - 360 * floor((phase5 + 270) / 360)
let pm5last = 180 + phase5last - 360 * floor((phase5last + 270) / 360)
if pm5last < pm5
  let pm5 = pm5last
end
let fu1 = ugf1/1e6
let fu2 = ugf2/1e6
let fu3 = ugf3/1e6
let fu4 = ugf4/1e6
let fu5 = ugf5/1e6

* ddcc1, ddcc2, ddcc3, buffer, buffer in the IP
echo "pm_deg = $&pm1"
echo "pm_deg = $&pm2"
echo "pm_deg = $&pm3"
echo "pm_deg = $&pm4"
echo "pm_deg = $&pm5"
echo "ugf_mhz = $&fu1"
echo "ugf_mhz = $&fu2"
echo "ugf_mhz = $&fu3"
echo "ugf_mhz = $&fu4"
echo "ugf_mhz = $&fu5"
echo "lag_deg = $&lag1"
echo "lag_deg = $&lag2"
echo "lag_deg = $&lag3"
echo "lag_deg = $&lag4"
echo "zout_ohm = $&zout"
.endc

.end
