* ==========================================================================
* ddcc_notch.spice  DDCC+ for DDCC1, with drive-node compensation
* ==========================================================================

.subckt ddcc_notch y1 y2 y3 x z ibias vdd vss

* ------------------------------------------------------------
* ---- Bias ----
* ------------------------------------------------------------
* every tail and sink mirrors the current that enters ibias
xmb     ibias   ibias vss   vss     sky130_fd_pr__nfet_01v8 w=50   l=2   ad=14.5  as=14.5  pd=100.58 ps=100.58 $ 5 uA diode, W/L 25 keeps tails near weak inversion
xmsb    pbias   ibias vss   vss     sky130_fd_pr__nfet_01v8 w=20   l=2   ad=5.8   as=5.8   pd=40.58  ps=40.58  $ 2 uA into the PMOS bias diode
xmspc   pcas    ibias vss   vss     sky130_fd_pr__nfet_01v8 w=20   l=2   ad=5.8   as=5.8   pd=40.58  ps=40.58  $ 2 uA into the fold cascode bias

* PMOS bias diode, a 1/12.5 replica of the X and Z loads
xrpb    vdd     pb_deg  vss         sky130_fd_pr__res_high_po_1p41 l=140.6                                   $ 33 k, 12.5 times the load degeneration
xppb    pbias   pbias pb_deg vdd    sky130_fd_pr__pfet_01v8 w=7.2  l=2   ad=2.088 as=2.088 pd=14.98  ps=14.98  $ load width / 12.5

* fold cascode gate, one source drop below the fold nodes
xrpcb   vdd     pc_deg  vss         sky130_fd_pr__res_high_po_0p35 l=160                                     $ 160 k, 0.32 V stands in for load drop plus VSD
xppcb   pcas    pcas  pc_deg vdd    sky130_fd_pr__pfet_01v8 w=2.2  l=0.5 ad=0.638 as=0.638 pd=4.98   ps=4.98   $ same density as the fold cascodes

* NMOS cascode gate, VGS above a resistor that copies the driver source
xrpc    vdd     nc_deg  vss         sky130_fd_pr__res_high_po_1p41 l=140.6
xppc    ncas    pbias nc_deg vdd    sky130_fd_pr__pfet_01v8 w=7.2  l=2   ad=2.088 as=2.088 pd=14.98  ps=14.98  $ 2 uA
xncb    ncas    ncas  nc_src vss    sky130_fd_pr__nfet_01v8 w=0.64 l=0.5 ad=0.186 as=0.186 pd=1.86   ps=1.86   $ cascode width / 12.5
xrcb    nc_src  vss     vss         sky130_fd_pr__res_high_po_0p35 l=215                                     $ 200 k, holds the driver drains near 0.4 V

* sink limit gate
xrpl    vdd     pl_deg  vss         sky130_fd_pr__res_high_po_1p41 l=140.6                                   $ 33 k, as the PMOS bias diode
xppl    limit   pbias pl_deg vdd    sky130_fd_pr__pfet_01v8 w=7.2  l=2   ad=2.088 as=2.088 pd=14.98  ps=14.98  $ load width / 12.5, 2 uA
xnlb    limit   limit vss   vss     sky130_fd_pr__nfet_01v8 w=3    l=1   ad=0.87  as=0.87  pd=6.58   ps=6.58   $ limiter width / 21.25, so the limit is 1.7 x 2 uA x 12.5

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
* input drains high. The mirror is a 1/6.25 replica of the X driver, so the
* drive node rests where the driver needs it at every corner.
xrfd    vdd     fd_deg  vss         sky130_fd_pr__res_high_po_2p85 l=42.3                                    $ 4.9 k, 60 mV at 12 uA
xrfo    vdd     fo_deg  vss         sky130_fd_pr__res_high_po_2p85 l=42.3
xpfd    fold_diode pbias fd_deg vdd sky130_fd_pr__pfet_01v8 w=20   l=1   ad=5.8   as=5.8   pd=40.58  ps=40.58  $ 12 uA: 8 uA of tails plus 4 uA fold
xpfo    fold_out   pbias fo_deg vdd sky130_fd_pr__pfet_01v8 w=20   l=1   ad=5.8   as=5.8   pd=40.58  ps=40.58  $ L = 1 um: fold node capacitance
xpcd    mirror  pcas  fold_diode vdd sky130_fd_pr__pfet_01v8 w=5   l=0.5 ad=1.45  as=1.45  pd=10.58  ps=10.58  $ weak inversion, small drain on the mirror
xpco    drive   pcas  fold_out  vdd sky130_fd_pr__pfet_01v8 w=5    l=0.5 ad=1.45  as=1.45  pd=10.58  ps=10.58  $ small drain on the drive node

xnmd    mirror  mirror md_deg vss   sky130_fd_pr__nfet_01v8 w=1.28 l=1   ad=0.371 as=0.371 pd=3.14   ps=3.14   $ driver width / 6.25
xnmo    drive   mirror mo_deg vss   sky130_fd_pr__nfet_01v8 w=1.28 l=1   ad=0.371 as=0.371 pd=3.14   ps=3.14
xrmd    md_deg  vss     vss         sky130_fd_pr__res_high_po_1p41 l=24.4                                    $ 5.9 k, driver degeneration x 5.8
xrmo    mo_deg  vss     vss         sky130_fd_pr__res_high_po_1p41 l=24.4

* ------------------------------------------------------------
* ---- X driver and Z copy ----
* ------------------------------------------------------------
* Z repeats the driver, its cascode and its load device for device, so
* Iz follows the current that leaves x. The dominant pole sits on the
* drive node, at the xn8 and xn9 gates and the compensation below.
*
* The limiters under xn8 and xn9 saturate near twice the standing current,
* so X and Z sink about what the loads can source. Without them a cell
* whose inputs fell below range sank 3.5 times that, and the filter
* latched after an input overload.
xn8     x_cas   drive x_lim vss     sky130_fd_pr__nfet_01v8 w=8    l=1   ad=2.32  as=2.32  pd=16.58  ps=16.58  $ 8 um2 with 33 mV across the limiter
xn9     z_cas   drive z_lim vss     sky130_fd_pr__nfet_01v8 w=8    l=1   ad=2.32  as=2.32  pd=16.58  ps=16.58
xnl8    x_lim   limit vss   vss     sky130_fd_pr__nfet_01v8 w=64   l=1   ad=18.56 as=18.56 pd=128.58 ps=128.58 $ wide: 1.9 k in triode at rest, 0.4 mV sigma
xnl9    z_lim   limit vss   vss     sky130_fd_pr__nfet_01v8 w=64   l=1   ad=18.56 as=18.56 pd=128.58 ps=128.58
xnc8    x       ncas  x_cas vss     sky130_fd_pr__nfet_01v8 w=8    l=0.5 ad=2.32  as=2.32  pd=16.58  ps=16.58  $ matches the Z cascode drain voltage
xnc9    z       ncas  z_cas vss     sky130_fd_pr__nfet_01v8 w=8    l=0.5 ad=2.32  as=2.32  pd=16.58  ps=16.58  $ Z output resistance

xrpx    vdd     x_load  vss         sky130_fd_pr__res_high_po_2p85 l=23.3                                    $ 2.8 k, 64 mV at 23 uA
xrpz    vdd     z_load  vss         sky130_fd_pr__res_high_po_2p85 l=23.3
xppx    x       pbias x_load vdd    sky130_fd_pr__pfet_01v8 w=90   l=2   ad=26.1  as=26.1  pd=180.58 ps=180.58 $ 180 um2: 0.6 mV pair sigma, Vdsat 0.1 V
xppz    z       pbias z_load vdd    sky130_fd_pr__pfet_01v8 w=90   l=2   ad=26.1  as=26.1  pd=180.58 ps=180.58

* ------------------------------------------------------------
* ---- Compensation ----
* ------------------------------------------------------------
* These two lines are the only devices that ddcc lacks. R1 returns the X
* current into vcm, and vcm is y3 and, through the tone source, y1 of this
* cell. Near 40 MHz vcm is close to 1 kOhm and nearly resistive, so part
* of the X signal comes back in phase inside the IP. The network moves the
* crossover to about 18 MHz, and its zero keeps the phase there.
xrz     drive   comp    vss         sky130_fd_pr__res_high_po_0p35 l=19.1                                    $ 20 k, zero near 130 MHz
xcc     comp    vss                 sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33                                   $ 60 fF, crossover near 18 MHz

.ends ddcc_notch
