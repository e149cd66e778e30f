ddcc_transfer: DDCC+ Z to X current transfer and Z output resistance
* ==========================================================================
* ddcc_transfer.sp  DDCC+ current transfer and Z resistance
* ==========================================================================
.include ../cells/ddcc.spice

* ------------------------------------------------------------
* ---- Supplies and drive ----
* ------------------------------------------------------------
vsup    vdd     0       {vdd}
vcm     cm      0       {0.67*vdd}
ib      vdd     bias    5u
vs      in      cm      dc 0 ac 1
ry1     in      y1      1k
ry2     cm      y2      1k
ry3     cm      y3      1k

* ------------------------------------------------------------
* ---- Cell with the ddcc1 load ----
* ------------------------------------------------------------
xd      y1 y2 y3 x z bias vdd 0 ddcc
vix     x       x_load  0
xrl     x_load  cm      0       sky130_fd_pr__res_high_po w=1 l=29.6
cl      x_load  cm      20f
viz     z       z_set   0
vzs     z_set   cm      0

* ------------------------------------------------------------
* ---- Analysis ----
* ------------------------------------------------------------
.control
set num_threads=1

ac lin 1 1meg 1meg
let ratio = i(viz)/i(vix)
let mag = abs(ratio)
let phase = 180/pi*ph(ratio)
* current that Z copies beyond the load current, per volt at x
let cx = 1e15*imag((i(viz) - i(vix))/v(x))/(2*pi*1e6)
echo "iz_ix_mag = $&mag"
echo "iz_ix_phase_deg = $&phase"
echo "cx_ff = $&cx"

dc vzs -0.46 0.46 0.005
let rout = 1e-6/abs(deriv(i(viz)))
meas dc rnear min rout from=-0.2 to=0.2
meas dc rwide min rout from=-0.46 to=0.46
meas dc rmid find rout at=0
echo "zout_mohm = $&rnear"
echo "zout_wide_mohm = $&rwide"
echo "zout_vcm_mohm = $&rmid"
.endc

.end
