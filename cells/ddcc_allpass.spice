* ==========================================================================
* ddcc_allpass.spice  DDCC+ with a 1.5 times X and Z stage
* ==========================================================================

.subckt ddcc_allpass y1 y2 y3 x z ibias vdd vss

* ------------------------------------------------------------
* ---- Bias ----
* ------------------------------------------------------------
* every tail and sink mirrors the current that enters ibias
xmb     ibias   ibias vss   vss     sky130_fd_pr__nfet_01v8 w=50   l=2   ad=14.5  as=14.5  pd=100.58 ps=100.58 $ 5 uA diode, W/L 25 keeps tails near weak inversion
xmsb    pbias   ibias vss   vss     sky130_fd_pr__nfet_01v8 w=60   l=2   ad=17.4  as=17.4  pd=120.58 ps=120.58 $ 6 uA: pbias settles within the 3 us hold delay
xmspc   pcas    ibias vss   vss     sky130_fd_pr__nfet_01v8 w=20   l=2   ad=5.8   as=5.8   pd=40.58  ps=40.58  $ 2 uA into the fold cascode bias

* PMOS bias diode. The long X and Z loads put about 18 pF on pbias, and
* with 2 uA here the filter rang after the hold release at the slow corner.
xrpb    vdd     pb_deg  vss         sky130_fd_pr__res_high_po_1p41 l=46.9                                    $ 11 k, 66 mV at 6 uA
xppb    pbias   pbias pb_deg vdd    sky130_fd_pr__pfet_01v8 w=21.6 l=2   ad=6.264 as=6.264 pd=43.78  ps=43.78  $ three times the 2 uA replicas

* fold cascode gate, one source drop below the fold nodes
xrpcb   vdd     pc_deg  vss         sky130_fd_pr__res_high_po_0p35 l=160                                     $ 160 k, 0.32 V stands in for load drop plus VSD
xppcb   pcas    pcas  pc_deg vdd    sky130_fd_pr__pfet_01v8 w=2.2  l=0.5 ad=0.638 as=0.638 pd=4.98   ps=4.98   $ same density as the fold cascodes

* NMOS cascode gate, VGS above a resistor that copies the driver source
xrpc    vdd     nc_deg  vss         sky130_fd_pr__res_high_po_1p41 l=140.6
xppc    ncas    pbias nc_deg vdd    sky130_fd_pr__pfet_01v8 w=7.2  l=2   ad=2.088 as=2.088 pd=14.98  ps=14.98  $ 2 uA
xncb    ncas    ncas  nc_src vss    sky130_fd_pr__nfet_01v8 w=0.64 l=0.5 ad=0.186 as=0.186 pd=1.86   ps=1.86   $ cascode width / 18.75
xrcb    nc_src  vss     vss         sky130_fd_pr__res_high_po_0p35 l=215                                     $ 200 k, holds the driver drains near 0.4 V

* sink limit gate
xrpl    vdd     pl_deg  vss         sky130_fd_pr__res_high_po_1p41 l=140.6                                   $ 33 k, as the PMOS bias diode
xppl    limit   pbias pl_deg vdd    sky130_fd_pr__pfet_01v8 w=7.2  l=2   ad=2.088 as=2.088 pd=14.98  ps=14.98  $ load W/L / 18.75, 2 uA
xnlb    limit   limit vss   vss     sky130_fd_pr__nfet_01v8 w=3    l=1   ad=0.87  as=0.87  pd=6.58   ps=6.58   $ limiter width / 32, so the limit is 64 uA

* ------------------------------------------------------------
* ---- Input pairs ----
* ------------------------------------------------------------
* Each device has its own 4 uA tail and its body on its source (isolated
* p-well). Rs between the sources sets It*Rs = 0.7 V of linear range, which
* holds over the corners because the bias current tracks 1/R. Rs is drawn
* narrow because its plate capacitance bypasses it above 30 MHz, which
* lifts the loop gain where the phase is already low.
xmt1    pair_a1 ibias vss   vss     sky130_fd_pr__nfet_01v8 w=40   l=2   ad=11.6  as=11.6  pd=80.58  ps=80.58  $ 4 uA, saturated at 50 mV
xmt2    pair_a2 ibias vss   vss     sky130_fd_pr__nfet_01v8 w=40   l=2   ad=11.6  as=11.6  pd=80.58  ps=80.58
xmt3    pair_b1 ibias vss   vss     sky130_fd_pr__nfet_01v8 w=40   l=2   ad=11.6  as=11.6  pd=80.58  ps=80.58
xmt4    pair_b2 ibias vss   vss     sky130_fd_pr__nfet_01v8 w=40   l=2   ad=11.6  as=11.6  pd=80.58  ps=80.58

* Small input devices keep capacitance off the fold nodes and the pair
* sources, where it cost most of the phase margin.
xm1     fold_out   y1 pair_a1 pair_a1 sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ W/L 48: VGS 0.6 V at ss, -40 C
xm2     fold_diode y2 pair_a2 pair_a2 sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 12 um2: 1.4 mV pair sigma
xm3     fold_out   y3 pair_b1 pair_b1 sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm4     fold_diode x  pair_b2 pair_b2 sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Rs is eight chained strips, so both of its ends lie next to the pair and
* its tails. l = 22.78 keeps the 175 k of one 189 um strip with the seven
* extra heads at tt.
xrsa1   pair_a1 rsa1    vss         sky130_fd_pr__res_high_po_0p35 l=22.78                               $ 175 k in eight strips
xrsa2   rsa1    rsa2    vss         sky130_fd_pr__res_high_po_0p35 l=22.78
xrsa3   rsa2    rsa3    vss         sky130_fd_pr__res_high_po_0p35 l=22.78
xrsa4   rsa3    rsa4    vss         sky130_fd_pr__res_high_po_0p35 l=22.78
xrsa5   rsa4    rsa5    vss         sky130_fd_pr__res_high_po_0p35 l=22.78
xrsa6   rsa5    rsa6    vss         sky130_fd_pr__res_high_po_0p35 l=22.78
xrsa7   rsa6    rsa7    vss         sky130_fd_pr__res_high_po_0p35 l=22.78
xrsa8   rsa7    pair_a2 vss         sky130_fd_pr__res_high_po_0p35 l=22.78
xrsb1   pair_b1 rsb1    vss         sky130_fd_pr__res_high_po_0p35 l=22.78                               $ 175 k in eight strips
xrsb2   rsb1    rsb2    vss         sky130_fd_pr__res_high_po_0p35 l=22.78
xrsb3   rsb2    rsb3    vss         sky130_fd_pr__res_high_po_0p35 l=22.78
xrsb4   rsb3    rsb4    vss         sky130_fd_pr__res_high_po_0p35 l=22.78
xrsb5   rsb4    rsb5    vss         sky130_fd_pr__res_high_po_0p35 l=22.78
xrsb6   rsb5    rsb6    vss         sky130_fd_pr__res_high_po_0p35 l=22.78
xrsb7   rsb6    rsb7    vss         sky130_fd_pr__res_high_po_0p35 l=22.78
xrsb8   rsb7    pair_b2 vss         sky130_fd_pr__res_high_po_0p35 l=22.78

* ------------------------------------------------------------
* ---- Folded cascode and NMOS mirror ----
* ------------------------------------------------------------
* The fold nodes sit one PMOS saturation drop below VDD, which keeps the
* input drains high. The mirror is a 1/9.2 W/L replica of the X driver, so the
* drive node rests where the driver needs it at every corner.
xrfd    vdd     fd_deg  vss         sky130_fd_pr__res_high_po_2p85 l=42.3                                    $ 4.9 k, 60 mV at 12 uA
xrfo    vdd     fo_deg  vss         sky130_fd_pr__res_high_po_2p85 l=42.3
xpfd    fold_diode pbias fd_deg vdd sky130_fd_pr__pfet_01v8 w=20   l=1   ad=5.8   as=5.8   pd=40.58  ps=40.58  $ 12 uA: 8 uA of tails plus 4 uA fold
xpfo    fold_out   pbias fo_deg vdd sky130_fd_pr__pfet_01v8 w=20   l=1   ad=5.8   as=5.8   pd=40.58  ps=40.58  $ L = 1 um: fold node capacitance
xpcd    mirror  pcas  fold_diode vdd sky130_fd_pr__pfet_01v8 w=5   l=0.5 ad=1.45  as=1.45  pd=10.58  ps=10.58  $ weak inversion, small drain on the mirror
xpco    drive   pcas  fold_out  vdd sky130_fd_pr__pfet_01v8 w=5    l=0.5 ad=1.45  as=1.45  pd=10.58  ps=10.58  $ small drain on the drive node

xnmd    mirror  mirror md_deg vss   sky130_fd_pr__nfet_01v8 w=1.28 l=1   ad=0.371 as=0.371 pd=3.14   ps=3.14   $ driver W/L / 9.2
xnmo    drive   mirror mo_deg vss   sky130_fd_pr__nfet_01v8 w=1.28 l=1   ad=0.371 as=0.371 pd=3.14   ps=3.14
xrmd    md_deg  vss     vss         sky130_fd_pr__res_high_po_1p41 l=24.4                                    $ 5.9 k, limiter resistance x 6.2
xrmo    mo_deg  vss     vss         sky130_fd_pr__res_high_po_1p41 l=24.4

* ------------------------------------------------------------
* ---- X driver and Z copy ----
* ------------------------------------------------------------
* Z repeats the driver, its cascode and its load device for device, so
* Iz follows the current that leaves x. The drive node carries no
* compensation. Its dominant pole comes from the xn8 and xn9 gates, which
* sets a loop crossover near 33 MHz with the 10 kOhm load.
*
* The stage carries 1.5 times the current of ddcc, so both Z limits are
* 1.5 times those of DDCC1, which share the lp node with it. The loads are
* twice as long at the density of ddcc, because the Z resistance falls as
* 1/I and would otherwise drop below 1.5 MOhm near the top of the swing.
*
* The limiters under xn8 and xn9 saturate near twice the standing current,
* so X and Z sink about what the loads can source. Without them a cell
* whose inputs fell below range sank 3.5 times that, and the filter
* latched after an input overload.
xn8     x_cas   drive x_lim vss     sky130_fd_pr__nfet_01v8 w=13   l=1.1 ad=3.77  as=3.77  pd=26.58  ps=26.58  $ L = 1.1 um slows the loop for the larger Cx
xn9     z_cas   drive z_lim vss     sky130_fd_pr__nfet_01v8 w=13   l=1.1 ad=3.77  as=3.77  pd=26.58  ps=26.58
xnl8    x_lim   limit vss   vss     sky130_fd_pr__nfet_01v8 w=96   l=1   ad=27.84 as=27.84 pd=192.58 ps=192.58 $ 1.5 x ddcc: 0.95 k in triode at rest
xnl9    z_lim   limit vss   vss     sky130_fd_pr__nfet_01v8 w=96   l=1   ad=27.84 as=27.84 pd=192.58 ps=192.58
xnc8    x       ncas  x_cas vss     sky130_fd_pr__nfet_01v8 w=12   l=0.5 ad=3.48  as=3.48  pd=24.58  ps=24.58  $ ddcc density, so x_cas rests near 0.44 V
xnc9    z       ncas  z_cas vss     sky130_fd_pr__nfet_01v8 w=12   l=0.5 ad=3.48  as=3.48  pd=24.58  ps=24.58  $ 30 M on the NMOS side

xrpx    vdd     x_load  vss         sky130_fd_pr__res_high_po_2p85 l=13.8                                    $ 1.75 k, about 60 mV at 34 uA
xrpz    vdd     z_load  vss         sky130_fd_pr__res_high_po_2p85 l=13.8
xppx    x       pbias x_load vdd    sky130_fd_pr__pfet_01v8 w=270  l=4   ad=78.3  as=78.3  pd=540.58 ps=540.58 $ 6.25 x the bias diode W/L, 34 uA
xppz    z       pbias z_load vdd    sky130_fd_pr__pfet_01v8 w=270  l=4   ad=78.3  as=78.3  pd=540.58 ps=540.58 $ L = 4 um: 1.6 M or more over vcm +/-0.2 V

* ------------------------------------------------------------
* ---- Compensation ----
* ------------------------------------------------------------
* vin, referenced to vcm, is y2 of this cell, so vcm's impedance near the
* crossover also takes margin from this loop inside the IP. The capacitor
* is kept small, because the lag of DDCC2 raises Q while that of DDCC1
* lowers it.
xcd     drive   vss                 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1                                     $ 10 fF

.ends ddcc_allpass
