* ==========================================================================
* bias.spice  Threshold-referenced bias, start-up and VCM divider
* ==========================================================================

.subckt bias ibias1 ibias2 ibias3 ibias4 ibias5 vref vdd vss

* ------------------------------------------------------------
* VGS/R reference
* ------------------------------------------------------------

* xnref holds its own VGS across the resistor string through xnfollow, so
* the string current is VGS/R and tracks 1/R of res_high_po. No PMOS diode
* sits above the string, because at ss and -40 C it would leave under 0.4 V
* for a 0.7 V VGS. xpsense meets the string current at node sense instead,
* and xnshift copies sense one VGS lower onto the PMOS gates.
xpref     follow  pgate   vdd     vdd     sky130_fd_pr__pfet_01v8    w=20    l=4     ad=5.8    as=5.8    pd=40.58   ps=40.58  $ 2.5 uA, half an output
xpsense   sense   pgate   vdd     vdd     sky130_fd_pr__pfet_01v8    w=20    l=4     ad=5.8    as=5.8    pd=40.58   ps=40.58  $ 2.5 uA, half an output
xnref     follow  ref     vss     vss     sky130_fd_pr__nfet_01v8    w=4     l=2     ad=1.16   as=1.16   pd=8.58    ps=8.58   $ VGS 0.65 V at 2.5 uA, +9 %/-7 % over corners
xnfollow  sense   follow  ref     ref     sky130_fd_pr__nfet_01v8    w=20    l=1     ad=5.8    as=5.8    pd=40.58   ps=40.58  $ isolated p-well, body on source: follow stays 0.3 V below VDD at ss

xrref1    ref     tap1    vss             sky130_fd_pr__res_high_po  w=1     l=29.6                                           $ 10 kOhm unit, same strip as the filter R
xrref2    tap1    tap2    vss             sky130_fd_pr__res_high_po  w=1     l=29.6
xrref3    tap2    tap3    vss             sky130_fd_pr__res_high_po  w=1     l=29.6
xrref4    tap3    tap4    vss             sky130_fd_pr__res_high_po  w=1     l=29.6
xrref5    tap4    tap5    vss             sky130_fd_pr__res_high_po  w=1     l=29.6
xrref6    tap5    tap6    vss             sky130_fd_pr__res_high_po  w=1     l=29.6
xrref7    tap6    tap7    vss             sky130_fd_pr__res_high_po  w=1     l=29.6
xrref8    tap7    tap8    vss             sky130_fd_pr__res_high_po  w=1     l=29.6
xrref9    tap8    tap9    vss             sky130_fd_pr__res_high_po  w=1     l=29.6
xrref10   tap9    tap10   vss             sky130_fd_pr__res_high_po  w=1     l=29.6
xrref11   tap10   tap11   vss             sky130_fd_pr__res_high_po  w=1     l=29.6
xrref12   tap11   tap12   vss             sky130_fd_pr__res_high_po  w=1     l=29.6
xrref13   tap12   tap13   vss             sky130_fd_pr__res_high_po  w=1     l=29.6
xrref14   tap13   tap14   vss             sky130_fd_pr__res_high_po  w=1     l=29.6
xrref15   tap14   tap15   vss             sky130_fd_pr__res_high_po  w=1     l=29.6
xrref16   tap15   tap16   vss             sky130_fd_pr__res_high_po  w=1     l=29.6
xrref17   tap16   tap17   vss             sky130_fd_pr__res_high_po  w=1     l=29.6
xrref18   tap17   tap18   vss             sky130_fd_pr__res_high_po  w=1     l=29.6
xrref19   tap18   tap19   vss             sky130_fd_pr__res_high_po  w=1     l=29.6
xrref20   tap19   tap20   vss             sky130_fd_pr__res_high_po  w=1     l=29.6
xrref21   tap20   tap21   vss             sky130_fd_pr__res_high_po  w=1     l=29.6
xrref22   tap21   tap22   vss             sky130_fd_pr__res_high_po  w=1     l=29.6
xrref23   tap22   tap23   vss             sky130_fd_pr__res_high_po  w=1     l=29.6
xrref24   tap23   tap24   vss             sky130_fd_pr__res_high_po  w=1     l=29.6
xrref25   tap24   tap25   vss             sky130_fd_pr__res_high_po  w=1     l=29.6
xrref26   tap25   vss     vss             sky130_fd_pr__res_high_po  w=1     l=29.6

* ------------------------------------------------------------
* Gate level shift
* ------------------------------------------------------------

xnshift   vdd     sense   pgate   vss     sky130_fd_pr__nfet_01v8    w=4     l=1     ad=1.16   as=1.16   pd=8.58    ps=8.58   $ sense sits 0.7 V above pgate
xrsink1   pgate   sinkmid vss             sky130_fd_pr__res_high_po  w=0.35  l=210                                            $ 200 kOhm: 0.8 to 2.4 uA over corners
xrsink2   sinkmid vss     vss             sky130_fd_pr__res_high_po  w=0.35  l=210                                            $ 200 kOhm

* Node sense sets the dominant pole of the loop. The next pole is xnshift
* driving 7 pF of PMOS gates, and a smaller capacitor rings at slow.
xcc       sense   vdd                     sky130_fd_pr__cap_mim_m3_1 w=60    l=60                                             $ 7.2 pF

* ------------------------------------------------------------
* Start-up
* ------------------------------------------------------------

* The pull-up gates sit on ref, so the pull-up is fully on while the core
* is off and almost off once ref settles. xninject pulls pgate and not
* sense, because a low sense starves xnfollow and locks the core off.
xpstart1  pullmid ref     vdd     vdd     sky130_fd_pr__pfet_01v8    w=1     l=20    ad=0.29   as=0.29   pd=2.58    ps=2.58   $ two in series: under 0.2 uA at ff
xpstart2  start   ref     pullmid vdd     sky130_fd_pr__pfet_01v8    w=1     l=20    ad=0.29   as=0.29   pd=2.58    ps=2.58   $ two in series: under 0.2 uA at ff
xnrelease start   ref     vss     vss     sky130_fd_pr__nfet_01v8    w=1     l=2     ad=0.29   as=0.29   pd=2.58    ps=2.58   $ 1/4 of xnref: off until the core runs
xninject  pgate   start   vss     vss     sky130_fd_pr__nfet_01v8    w=2     l=1     ad=0.58   as=0.58   pd=4.58    ps=4.58   $ overrides xnshift on pgate

* ------------------------------------------------------------
* Outputs
* ------------------------------------------------------------

xpout1    ibias1  pgate   vdd     vdd     sky130_fd_pr__pfet_01v8    w=40    l=4     ad=11.6   as=11.6   pd=80.58   ps=80.58  $ L = 4 um: flat from 0.4 V to 0.9 V
xpout2    ibias2  pgate   vdd     vdd     sky130_fd_pr__pfet_01v8    w=40    l=4     ad=11.6   as=11.6   pd=80.58   ps=80.58  $ L = 4 um: flat from 0.4 V to 0.9 V
xpout3    ibias3  pgate   vdd     vdd     sky130_fd_pr__pfet_01v8    w=40    l=4     ad=11.6   as=11.6   pd=80.58   ps=80.58  $ L = 4 um: flat from 0.4 V to 0.9 V
xpout4    ibias4  pgate   vdd     vdd     sky130_fd_pr__pfet_01v8    w=40    l=4     ad=11.6   as=11.6   pd=80.58   ps=80.58  $ L = 4 um: flat from 0.4 V to 0.9 V
xpout5    ibias5  pgate   vdd     vdd     sky130_fd_pr__pfet_01v8    w=40    l=4     ad=11.6   as=11.6   pd=80.58   ps=80.58  $ L = 4 um: flat from 0.4 V to 0.9 V

* ------------------------------------------------------------
* VCM divider
* ------------------------------------------------------------

* Three equal segments give 2/3 of VDD.
xrtop     vdd     vref    vss             sky130_fd_pr__res_high_po  w=0.35  l=210                                            $ 200 kOhm: 3 uA in total
xrmiddle  vref    divmid  vss             sky130_fd_pr__res_high_po  w=0.35  l=210                                            $ 200 kOhm
xrbottom  divmid  vss     vss             sky130_fd_pr__res_high_po  w=0.35  l=210                                            $ 200 kOhm

.ends bias
