ddcc_range: DDCC+ input range, X error, loop gain and compression
* ==========================================================================
* ddcc_range.sp  DDCC+ range, X error and compression
* ==========================================================================
.include ../cells/ddcc_notch.spice
.include ../cells/ddcc_allpass.spice
.include ../cells/ddcc_highpass.spice
.include ../cells/bias.spice

* ------------------------------------------------------------
* ---- Supplies, bias and sweep sources ----
* ------------------------------------------------------------
* Three beta multipliers feed the eleven cells, so every tail follows the
* corner as in the IP. Their spare outputs are tied to vdd.
vsup    vdd     0       {vdd}
vcm     cm      0       {0.67*vdd}
xbiasa  biasc biasa biasb biasg biasls vrefa vdd 0 bias
xbiasb  biass biasc2 biasa2 biasb2 vdd vrefb vdd 0 bias
xbiasc  biasc4 biasa4 biasb4 vdd vdd vrefc vdd 0 bias
vbiasl  biasls  biasl   0
vstep   step    0       0
bup     up      0       v = v(cm) + v(step)
bhalfp  halfp   0       v = v(cm) + v(step)/2
bhalfm  halfm   0       v = v(cm) - v(step)/2

* ------------------------------------------------------------
* ---- Sweeps of ddcc3: 40 k plus one gate, +/-0.46 V ----
* ------------------------------------------------------------
* The high-pass node is the only X node that swings 0.92 Vpp in the filter.

* common mode: y1 = y2 = y3 = vcm + step
rcy1    up      y1_c    1k
rcy2    up      y2_c    1k
rcy3    up      y3_c    1k
xc      y1_c y2_c y3_c x_c z_c biasc vdd 0 ddcc_highpass
xrc     x_c     cm      0       sky130_fd_pr__res_high_po_1p41 l=172.3
cc      x_c     0       24f
vzc     z_c     cm      0

* pair A: y1 - y2 = step, y3 = vcm
ray1    halfp   y1_a    1k
ray2    halfm   y2_a    1k
ray3    cm      y3_a    1k
xa      y1_a y2_a y3_a x_a z_a biasa vdd 0 ddcc_highpass
xra     x_a     cm      0       sky130_fd_pr__res_high_po_1p41 l=172.3
ca      x_a     0       24f
vza     z_a     cm      0

* pair B: y3 = vcm + step, y1 = y2 = vcm
rby1    cm      y1_b    1k
rby2    cm      y2_b    1k
rby3    up      y3_b    1k
xb      y1_b y2_b y3_b x_b z_b biasb vdd 0 ddcc_highpass
xrb     x_b     cm      0       sky130_fd_pr__res_high_po_1p41 l=172.3
cb      x_b     0       24f
vzb     z_b     cm      0

* ------------------------------------------------------------
* ---- Sweeps of ddcc1: 10 k plus one gate, +/-0.2 V ----
* ------------------------------------------------------------
* Notch and all-pass swing at most 0.4 Vpp, so these cells see half the
* step of the sweeps above.
bup2    up2     0       v = v(cm) + v(step)*0.2/0.46
bhalfp2 halfp2  0       v = v(cm) + v(step)*0.1/0.46
bhalfm2 halfm2  0       v = v(cm) - v(step)*0.1/0.46

rc2y1   up2     y1_c2   1k
rc2y2   up2     y2_c2   1k
rc2y3   up2     y3_c2   1k
xc2     y1_c2 y2_c2 y3_c2 x_c2 z_c2 biasc2 vdd 0 ddcc_notch
xrc2    x_c2    cm      0       sky130_fd_pr__res_high_po_1p41 l=42.2
cc2     x_c2    0       24f
vzc2    z_c2    cm      0

ra2y1   halfp2  y1_a2   1k
ra2y2   halfm2  y2_a2   1k
ra2y3   cm      y3_a2   1k
xa2     y1_a2 y2_a2 y3_a2 x_a2 z_a2 biasa2 vdd 0 ddcc_notch
xra2    x_a2    cm      0       sky130_fd_pr__res_high_po_1p41 l=42.2
ca2     x_a2    0       24f
vza2    z_a2    cm      0

rb2y1   cm      y1_b2   1k
rb2y2   cm      y2_b2   1k
rb2y3   up2     y3_b2   1k
xb2     y1_b2 y2_b2 y3_b2 x_b2 z_b2 biasb2 vdd 0 ddcc_notch
xrb2    x_b2    cm      0       sky130_fd_pr__res_high_po_1p41 l=42.2
cb2     x_b2    0       24f
vzb2    z_b2    cm      0

* ------------------------------------------------------------
* ---- Sweeps of ddcc2: 10 k plus one gate, +/-0.2 V ----
* ------------------------------------------------------------
rc4y1   up2     y1_c4   1k
rc4y2   up2     y2_c4   1k
rc4y3   up2     y3_c4   1k
xc4     y1_c4 y2_c4 y3_c4 x_c4 z_c4 biasc4 vdd 0 ddcc_allpass
xrc4    x_c4    cm      0       sky130_fd_pr__res_high_po_1p41 l=42.2
cc4     x_c4    0       24f
vzc4    z_c4    cm      0

ra4y1   halfp2  y1_a4   1k
ra4y2   halfm2  y2_a4   1k
ra4y3   cm      y3_a4   1k
xa4     y1_a4 y2_a4 y3_a4 x_a4 z_a4 biasa4 vdd 0 ddcc_allpass
xra4    x_a4    cm      0       sky130_fd_pr__res_high_po_1p41 l=42.2
ca4     x_a4    0       24f
vza4    z_a4    cm      0

rb4y1   cm      y1_b4   1k
rb4y2   cm      y2_b4   1k
rb4y3   up2     y3_b4   1k
xb4     y1_b4 y2_b4 y3_b4 x_b4 z_b4 biasb4 vdd 0 ddcc_allpass
xrb4    x_b4    cm      0       sky130_fd_pr__res_high_po_1p41 l=42.2
cb4     x_b4    0       24f
vzb4    z_b4    cm      0

* ------------------------------------------------------------
* ---- Loop gain and supply current ----
* ------------------------------------------------------------
* 10 k load, the lowest loop gain of the three core cells
vsg     ing     cm      dc 0 ac 1
rgy1    ing     y1_g    1k
rgy2    cm      y2_g    1k
rgy3    cm      y3_g    1k
vddg    vdd     vdd_g   0
xg      y1_g y2_g y3_g x_g z_g biasg vdd_g 0 ddcc_notch
xrg     x_g     cm      0       sky130_fd_pr__res_high_po_1p41 l=42.2
cg      x_g     0       24f
vzg     z_g     cm      0

* ------------------------------------------------------------
* ---- Calibration tone ----
* ------------------------------------------------------------
* The ddcc3 cell at 0.46 V and at 46 mV peak, each with x and z loaded by
* 40 k, so z repeats the x swing.
vtl     tonel   cm      dc 0 sin(0 0.46 1meg)
rly1    tonel   y1_l    1k
rly2    cm      y2_l    1k
rly3    cm      y3_l    1k
xl      y1_l y2_l y3_l x_l z_l biasl vdd 0 ddcc_highpass
xrlx    x_l     cm      0       sky130_fd_pr__res_high_po_1p41 l=172.3
clx     x_l     0       24f
xrlz    z_l     cm      0       sky130_fd_pr__res_high_po_1p41 l=172.3
clz     z_l     0       50f

vts     tones   cm      dc 0 sin(0 0.046 1meg)
rsy1    tones   y1_s    1k
rsy2    cm      y2_s    1k
rsy3    cm      y3_s    1k
xs      y1_s y2_s y3_s x_s z_s biass vdd 0 ddcc_highpass
xrsx    x_s     cm      0       sky130_fd_pr__res_high_po_1p41 l=172.3
csx     x_s     0       24f
xrsz    z_s     cm      0       sky130_fd_pr__res_high_po_1p41 l=172.3
csz     z_s     0       50f

* ------------------------------------------------------------
* ---- Analysis ----
* ------------------------------------------------------------
.control
set num_threads=1

op
let idd = i(vddg)*1e6
let ibias = i(vbiasl)*1e6
echo "ibias_ua = $&ibias"
echo "idd_ua = $&idd"

ac lin 1 1 1
let hg = v(x_g)/v(y1_g)
let loopdb = db(hg/(1 - hg))
echo "loop_gain_db = $&loopdb"

dc vstep -0.46 0.46 0.01
let errc = 100*abs(v(x_c) - v(y1_c) + v(y2_c) - v(y3_c))/0.46
let erra = 100*abs(v(x_a) - v(y1_a) + v(y2_a) - v(y3_a))/0.46
let errb = 100*abs(v(x_b) - v(y1_b) + v(y2_b) - v(y3_b))/0.46
let errc2 = 100*abs(v(x_c2) - v(y1_c2) + v(y2_c2) - v(y3_c2))/0.2
let erra2 = 100*abs(v(x_a2) - v(y1_a2) + v(y2_a2) - v(y3_a2))/0.2
let errb2 = 100*abs(v(x_b2) - v(y1_b2) + v(y2_b2) - v(y3_b2))/0.2
let errc4 = 100*abs(v(x_c4) - v(y1_c4) + v(y2_c4) - v(y3_c4))/0.2
let erra4 = 100*abs(v(x_a4) - v(y1_a4) + v(y2_a4) - v(y3_a4))/0.2
let errb4 = 100*abs(v(x_b4) - v(y1_b4) + v(y2_b4) - v(y3_b4))/0.2
meas dc worstc max errc
meas dc worsta max erra
meas dc worstb max errb
meas dc worstc2 max errc2
meas dc worsta2 max erra2
meas dc worstb2 max errb2
meas dc worstc4 max errc4
meas dc worsta4 max erra4
meas dc worstb4 max errb4
* ddcc3 common mode, pair A, pair B, then ddcc1 and ddcc2 the same
echo "x_err_pct = $&worstc"
echo "x_err_pct = $&worsta"
echo "x_err_pct = $&worstb"
echo "x_err_pct = $&worstc2"
echo "x_err_pct = $&worsta2"
echo "x_err_pct = $&worstb2"
echo "x_err_pct = $&worstc4"
echo "x_err_pct = $&worsta4"
echo "x_err_pct = $&worstb4"

* fundamental by correlation over the last four periods
tran 2n 6u 0 2n
let xl = v(x_l) - v(cm)
let zl = v(z_l) - v(cm)
let xs = v(x_s) - v(cm)
let zs = v(z_s) - v(cm)
let sine = sin(2*pi*1e6*time)
let cosine = cos(2*pi*1e6*time)
let xls = xl*sine
let xlc = xl*cosine
let zls = zl*sine
let zlc = zl*cosine
let xss = xs*sine
let xsc = xs*cosine
let zss = zs*sine
let zsc = zs*cosine
meas tran ixls integ xls from=2u to=6u
meas tran ixlc integ xlc from=2u to=6u
meas tran izls integ zls from=2u to=6u
meas tran izlc integ zlc from=2u to=6u
meas tran ixss integ xss from=2u to=6u
meas tran ixsc integ xsc from=2u to=6u
meas tran izss integ zss from=2u to=6u
meas tran izsc integ zsc from=2u to=6u
let axl = sqrt(ixls^2 + ixlc^2)
let azl = sqrt(izls^2 + izlc^2)
let axs = sqrt(ixss^2 + ixsc^2)
let azs = sqrt(izss^2 + izsc^2)
let compx = 100*(1 - axl/(10*axs))
let compz = 100*(1 - azl/(10*azs))
let ampx = axl/2u
let ampz = azl/2u
echo "x_peak_v = $&ampx"
echo "z_peak_v = $&ampz"
* x, then z
echo "compression_pct = $&compx"
echo "compression_pct = $&compz"
.endc

.end
