* ==========================================================================
* bias.spice  Constant-gm bias, start-up and VCM divider
* ==========================================================================

.subckt bias ibias1 ibias2 ibias3 ibias4 ibias5 vref vdd vss

* ------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------

* PMOS mirror
xpref     pbias   pbias   vdd     vdd     sky130_fd_pr__pfet_01v8    w=40   l=4    ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 160 um2: 0.46 mV sigma, 0.6 % at gm/I = 13
xpcopy    nbias   pbias   vdd     vdd     sky130_fd_pr__pfet_01v8    w=40   l=4    ad=11.6 as=11.6 pd=80.58 ps=80.58  $ same as the outputs

* NMOS pair, K = 4
xndiode   nbias   nbias   vss     vss     sky130_fd_pr__nfet_01v8    w=8    l=2    ad=2.32 as=2.32 pd=16.58 ps=16.58  $ weak inversion at 5 uA
xnwide1   pbias   nbias   degen   vss     sky130_fd_pr__nfet_01v8    w=8    l=2    ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit copy
xnwide2   pbias   nbias   degen   vss     sky130_fd_pr__nfet_01v8    w=8    l=2    ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit copy
xnwide3   pbias   nbias   degen   vss     sky130_fd_pr__nfet_01v8    w=8    l=2    ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit copy
xnwide4   pbias   nbias   degen   vss     sky130_fd_pr__nfet_01v8    w=8    l=2    ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit copy

xrdegen   degen   vss     vss             sky130_fd_pr__res_high_po  w=1.41 l=49                                      $ 11.6 kOhm: 5 uA at tt

* ------------------------------------------------------------
* Start-up
* ------------------------------------------------------------

* The pull-up gates sit on nbias, so the pull-up is fully on while the core
* is off and almost off once nbias settles. xcquiet holds nbias near 0 V
* against coupling from pbias on a slow cold ramp, which otherwise lifts it
* by 0.4 V and leaves the pull-up off until VDD is near 1.55 V.
xcquiet   nbias   vss                     sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4                                    $ 1 pF against 30 fF of coupling
xpstart1  pullmid nbias   vdd     vdd     sky130_fd_pr__pfet_01v8    w=1    l=20   ad=0.29 as=0.29 pd=2.58  ps=2.58   $ two in series: under 0.2 uA at ff
xpstart2  start   nbias   pullmid vdd     sky130_fd_pr__pfet_01v8    w=1    l=20   ad=0.29 as=0.29 pd=2.58  ps=2.58   $ two in series: under 0.2 uA at ff
xnrelease start   nbias   vss     vss     sky130_fd_pr__nfet_01v8    w=1    l=2    ad=0.29 as=0.29 pd=2.58  ps=2.58   $ 1/8 of xndiode: off until the core runs
xninject  pbias   start   vss     vss     sky130_fd_pr__nfet_01v8    w=2    l=1    ad=0.58 as=0.58 pd=4.58  ps=4.58   $ pulls pbias down fast

* ------------------------------------------------------------
* Outputs
* ------------------------------------------------------------

xpout1    ibias1  pbias   vdd     vdd     sky130_fd_pr__pfet_01v8    w=40   l=4    ad=11.6 as=11.6 pd=80.58 ps=80.58  $ L = 4 um: flat from 0.4 V to 0.9 V
xpout2    ibias2  pbias   vdd     vdd     sky130_fd_pr__pfet_01v8    w=40   l=4    ad=11.6 as=11.6 pd=80.58 ps=80.58  $ L = 4 um: flat from 0.4 V to 0.9 V
xpout3    ibias3  pbias   vdd     vdd     sky130_fd_pr__pfet_01v8    w=40   l=4    ad=11.6 as=11.6 pd=80.58 ps=80.58  $ L = 4 um: flat from 0.4 V to 0.9 V
xpout4    ibias4  pbias   vdd     vdd     sky130_fd_pr__pfet_01v8    w=40   l=4    ad=11.6 as=11.6 pd=80.58 ps=80.58  $ L = 4 um: flat from 0.4 V to 0.9 V
xpout5    ibias5  pbias   vdd     vdd     sky130_fd_pr__pfet_01v8    w=40   l=4    ad=11.6 as=11.6 pd=80.58 ps=80.58  $ L = 4 um: flat from 0.4 V to 0.9 V

* ------------------------------------------------------------
* VCM divider
* ------------------------------------------------------------

* Three equal segments give 2/3 of VDD.
xrtop     vdd     vref    vss             sky130_fd_pr__res_high_po  w=0.35 l=210                                     $ 200 kOhm: 3 uA in total
xrmiddle  vref    divmid  vss             sky130_fd_pr__res_high_po  w=0.35 l=210                                     $ 200 kOhm
xrbottom  divmid  vss     vss             sky130_fd_pr__res_high_po  w=0.35 l=210                                     $ 200 kOhm

.ends bias
