ddcc_transfer: DDCC+ Z to X current transfer and Z output resistance
* ==========================================================================
* ddcc_transfer.sp  DDCC+ current transfer and Z resistance
* ==========================================================================
.include ../cells/ddcc_notch.spice
.include ../cells/ddcc_allpass.spice
.include ../cells/ddcc_highpass.spice
.include ../cells/bias.spice

* ------------------------------------------------------------
* ---- Supplies, bias and drive ----
* ------------------------------------------------------------
* The beta multiplier feeds ibias, so the cells see the corner's bias.
vsup    vdd     0       {vdd}
vcm     cm      0       {0.67*vdd}
xbias   bias1s bias3 bias2 vdd vdd vref vdd 0 bias
vbias1  bias1s  bias1   0
vs      in      cm      dc 0 ac 1
ry1     in      y1      1k
ry2     cm      y2      1k
ry3     cm      y3      1k
ry31    in      y1_3    1k
ry32    cm      y2_3    1k
ry33    cm      y3_3    1k
ry21    in      y1_2    1k
ry22    cm      y2_2    1k
ry23    cm      y3_2    1k

* ------------------------------------------------------------
* ---- ddcc_notch with the ddcc1 load ----
* ------------------------------------------------------------
xd      y1 y2 y3 x z bias1 vdd 0 ddcc_notch
vix     x       x_load  0
xrl     x_load  cm      0       sky130_fd_pr__res_high_po_1p41 l=42.2
cl      x_load  0       24f
viz     z       z_set   0

* ------------------------------------------------------------
* ---- ddcc_highpass with the ddcc3 load ----
* ------------------------------------------------------------
xd3     y1_3 y2_3 y3_3 x3 z3 bias3 vdd 0 ddcc_highpass
vix3    x3      x3_load 0
xrl3a   x3_load r3ab    0       sky130_fd_pr__res_high_po_1p41 l=42.2
xrl3b   r3ab    r3bc    0       sky130_fd_pr__res_high_po_1p41 l=42.2
xrl3c   r3bc    r3cd    0       sky130_fd_pr__res_high_po_1p41 l=42.2
xrl3d   r3cd    cm      0       sky130_fd_pr__res_high_po_1p41 l=42.2
cl3     x3_load 0       24f
viz3    z3      z_set   0

* ------------------------------------------------------------
* ---- ddcc_allpass with the ddcc2 load ----
* ------------------------------------------------------------
xd2     y1_2 y2_2 y3_2 x2 z2 bias2 vdd 0 ddcc_allpass
vix2    x2      x2_load 0
xrl2    x2_load cm      0       sky130_fd_pr__res_high_po_1p41 l=42.2
cl2     x2_load 0       24f
viz2    z2      z_set   0

vzs     z_set   cm      0

* ------------------------------------------------------------
* ---- Analysis ----
* ------------------------------------------------------------
.control
set num_threads=1

op
let ibias = i(vbias1)*1e6
echo "ibias_ua = $&ibias"

ac lin 1 1meg 1meg
let ratio = i(viz)/i(vix)
let ratio3 = i(viz3)/i(vix3)
let ratio2 = i(viz2)/i(vix2)
let mag = abs(ratio)
let mag3 = abs(ratio3)
let mag2 = abs(ratio2)
let phase = 180/pi*ph(ratio)
let phase3 = 180/pi*ph(ratio3)
let phase2 = 180/pi*ph(ratio2)
* current that Z copies beyond the load current, per volt at x
let cx = 1e15*imag((i(viz) - i(vix))/v(x))/(2*pi*1e6)
let cx3 = 1e15*imag((i(viz3) - i(vix3))/v(x3))/(2*pi*1e6)
let cx2 = 1e15*imag((i(viz2) - i(vix2))/v(x2))/(2*pi*1e6)
* ddcc_notch, ddcc_highpass, then ddcc_allpass
echo "iz_ix_mag = $&mag"
echo "iz_ix_mag = $&mag3"
echo "iz_ix_mag = $&mag2"
echo "iz_ix_phase_deg = $&phase"
echo "iz_ix_phase_deg = $&phase3"
echo "iz_ix_phase_deg = $&phase2"
echo "cx_ff = $&cx"
echo "cx_ff = $&cx3"
echo "cx_ff = $&cx2"

dc vzs -0.46 0.46 0.005
let rout = 1e-6/abs(deriv(i(viz)))
let rout3 = 1e-6/abs(deriv(i(viz3)))
let rout2 = 1e-6/abs(deriv(i(viz2)))
meas dc rnear min rout from=-0.2 to=0.2
meas dc rwide min rout from=-0.46 to=0.46
meas dc rmid find rout at=0
meas dc rnear3 min rout3 from=-0.2 to=0.2
meas dc rwide3 min rout3 from=-0.46 to=0.46
meas dc rmid3 find rout3 at=0
meas dc rnear2 min rout2 from=-0.2 to=0.2
meas dc rwide2 min rout2 from=-0.46 to=0.46
meas dc rmid2 find rout2 at=0
echo "zout_mohm = $&rnear"
echo "zout_mohm = $&rnear3"
echo "zout_mohm = $&rnear2"
echo "zout_wide_mohm = $&rwide"
echo "zout_wide_mohm = $&rwide3"
echo "zout_wide_mohm = $&rwide2"
echo "zout_vcm_mohm = $&rmid"
echo "zout_vcm_mohm = $&rmid3"
echo "zout_vcm_mohm = $&rmid2"
.endc

.end
