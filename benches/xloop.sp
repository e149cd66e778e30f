xloop: DDCC+ X follower loop gain at its four loads
* ==========================================================================
* xloop.sp  X follower loop gain of four DDCC+ loads
* ==========================================================================
.include ../cells/ddcc.spice

* ------------------------------------------------------------
* ---- Supplies and references ----
* ------------------------------------------------------------
vsup    vdd     0       {vdd}
vcm     cm      0       {0.67*vdd}

* ------------------------------------------------------------
* ---- ddcc1: 10 k plus one gate ----
* ------------------------------------------------------------
ib1     vdd     bias1   5u
vs1     in1     cm      dc 0 ac 1
r1y1    in1     y1_1    1k
r1y2    cm      y2_1    1k
r1y3    cm      y3_1    1k
x1      y1_1 y2_1 y3_1 x1 z1 bias1 vdd 0 ddcc
xr1     x1      cm      0       sky130_fd_pr__res_high_po w=1 l=29.6
c1      x1      cm      20f
vz1     z1      cm      0

* ------------------------------------------------------------
* ---- ddcc2: 10 k plus one gate ----
* ------------------------------------------------------------
ib2     vdd     bias2   5u
vs2     in2     cm      dc 0 ac 1
r2y1    in2     y1_2    1k
r2y2    cm      y2_2    1k
r2y3    cm      y3_2    1k
x2      y1_2 y2_2 y3_2 x2 z2 bias2 vdd 0 ddcc
xr2     x2      cm      0       sky130_fd_pr__res_high_po w=1 l=29.6
c2      x2      cm      20f
vz2     z2      cm      0

* ------------------------------------------------------------
* ---- ddcc3: 40 k plus one gate ----
* ------------------------------------------------------------
ib3     vdd     bias3   5u
vs3     in3     cm      dc 0 ac 1
r3y1    in3     y1_3    1k
r3y2    cm      y2_3    1k
r3y3    cm      y3_3    1k
x3      y1_3 y2_3 y3_3 x3 z3 bias3 vdd 0 ddcc
xr3     x3      cm      0       sky130_fd_pr__res_high_po w=1 l=121.8
c3      x3      cm      20f
vz3     z3      cm      0

* ------------------------------------------------------------
* ---- Signal-ground buffer: R1, R2, R3 and the vcm net ----
* ------------------------------------------------------------
ib4     vdd     bias4   5u
vs4     in4     cm      dc 0 ac 1
r4y1    in4     y1_4    1k
r4y2    cm      y2_4    1k
r4y3    cm      y3_4    1k
x4      y1_4 y2_4 y3_4 x4 z4 bias4 vdd 0 ddcc
xr4a    x4      cm      0       sky130_fd_pr__res_high_po w=1 l=29.6
xr4b    x4      cm      0       sky130_fd_pr__res_high_po w=1 l=29.6
xr4c    x4      cm      0       sky130_fd_pr__res_high_po w=1 l=121.8
c4      x4      0       0.5p
vz4     z4      cm      0

* ------------------------------------------------------------
* ---- Analysis ----
* ------------------------------------------------------------
* The only path from y1 to x runs through the follower loop, so the loop
* gain is T = H/(1 - H) with H taken at the y1 gate.
.control
set num_threads=1
ac dec 40 1k 1g

let h1 = v(x1)/v(y1_1)
let h2 = v(x2)/v(y1_2)
let h3 = v(x3)/v(y1_3)
let h4 = v(x4)/v(y1_4)
let t1 = h1/(1 - h1)
let t2 = h2/(1 - h2)
let t3 = h3/(1 - h3)
let t4 = h4/(1 - h4)
let tdb1 = db(t1)
let tdb2 = db(t2)
let tdb3 = db(t3)
let tdb4 = db(t4)
let tph1 = 180/pi*cph(t1)
let tph2 = 180/pi*cph(t2)
let tph3 = 180/pi*cph(t3)
let tph4 = 180/pi*cph(t4)
let hph1 = 180/pi*cph(h1)
let hph2 = 180/pi*cph(h2)
let hph3 = 180/pi*cph(h3)
let hph4 = 180/pi*cph(h4)

meas ac ugf1 when tdb1=0 fall=1
meas ac ugf2 when tdb2=0 fall=1
meas ac ugf3 when tdb3=0 fall=1
meas ac ugf4 when tdb4=0 fall=1
meas ac phase1 find tph1 at=ugf1
meas ac phase2 find tph2 at=ugf2
meas ac phase3 find tph3 at=ugf3
meas ac phase4 find tph4 at=ugf4
meas ac lead1 find hph1 at=1e6
meas ac lead2 find hph2 at=1e6
meas ac lead3 find hph3 at=1e6
meas ac lead4 find hph4 at=1e6

let pm1 = 180 + phase1
let pm2 = 180 + phase2
let pm3 = 180 + phase3
let pm4 = 180 + phase4
let fu1 = ugf1/1e6
let fu2 = ugf2/1e6
let fu3 = ugf3/1e6
let fu4 = ugf4/1e6

* ddcc1, ddcc2, ddcc3, buffer
echo "pm_deg = $&pm1"
echo "pm_deg = $&pm2"
echo "pm_deg = $&pm3"
echo "pm_deg = $&pm4"
echo "ugf_mhz = $&fu1"
echo "ugf_mhz = $&fu2"
echo "ugf_mhz = $&fu3"
echo "ugf_mhz = $&fu4"
echo "h_phase_1mhz_deg = $&lead1"
echo "h_phase_1mhz_deg = $&lead2"
echo "h_phase_1mhz_deg = $&lead3"
echo "h_phase_1mhz_deg = $&lead4"
.endc

.end
