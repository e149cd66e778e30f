* ==========================================================================
* bias.spice  Beta-multiplier bias with VGS/R branch and VCM divider
* ==========================================================================

.subckt bias ibias1 ibias2 ibias3 ibias4 ibias5 vref vdd vss

* ------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------

xpref     pbias   pbias   vdd     vdd     sky130_fd_pr__pfet_01v8    w=10    l=4     ad=2.9    as=2.9    pd=20.58   ps=20.58  $ 2.6 uA per leg at tt
xpcopy    nbias   pbias   vdd     vdd     sky130_fd_pr__pfet_01v8    w=10    l=4     ad=2.9    as=2.9    pd=20.58   ps=20.58

xndiode   nbias   nbias   vss     vss     sky130_fd_pr__nfet_01v8    w=8     l=2     ad=2.32   as=2.32   pd=16.58   ps=16.58  $ weak inversion, so the current is PTAT/R
xnwide1   pbias   nbias   degen   vss     sky130_fd_pr__nfet_01v8    w=8     l=2     ad=2.32   as=2.32   pd=16.58   ps=16.58  $ K = 4
xnwide2   pbias   nbias   degen   vss     sky130_fd_pr__nfet_01v8    w=8     l=2     ad=2.32   as=2.32   pd=16.58   ps=16.58
xnwide3   pbias   nbias   degen   vss     sky130_fd_pr__nfet_01v8    w=8     l=2     ad=2.32   as=2.32   pd=16.58   ps=16.58
xnwide4   pbias   nbias   degen   vss     sky130_fd_pr__nfet_01v8    w=8     l=2     ad=2.32   as=2.32   pd=16.58   ps=16.58

xrdegen1  degen   degen1  vss             sky130_fd_pr__res_high_po_1p41     l=42.2                                           $ 2 x 10 kOhm filter unit
xrdegen2  degen1  vss     vss             sky130_fd_pr__res_high_po_1p41     l=42.2

* ------------------------------------------------------------
* Start-up
* ------------------------------------------------------------

* The pull-up gates sit on nbias, so the pull-up is fully on while the core
* is off and almost off once nbias settles. xcquiet holds nbias near 0 V
* against coupling from pbias on a slow cold ramp, which otherwise lifts it
* and leaves the pull-up off until VDD is near 1.55 V.
xcquiet   nbias   vss                     sky130_fd_pr__cap_mim_m3_1 w=22.4  l=22.4                                           $ 1 pF against 30 fF of coupling
xpstart1  pullmid nbias   vdd     vdd     sky130_fd_pr__pfet_01v8    w=1     l=20    ad=0.29   as=0.29   pd=2.58    ps=2.58   $ two in series: under 0.2 uA at ff
xpstart2  start   nbias   pullmid vdd     sky130_fd_pr__pfet_01v8    w=1     l=20    ad=0.29   as=0.29   pd=2.58    ps=2.58
xnrelease start   nbias   vss     vss     sky130_fd_pr__nfet_01v8    w=2     l=2     ad=0.58   as=0.58   pd=4.58    ps=4.58   $ 1/4 of xndiode: off until the core runs
xninject  pbias   start   vss     vss     sky130_fd_pr__nfet_01v8    w=2     l=1     ad=0.58   as=0.58   pd=4.58    ps=4.58   $ pulls pbias down fast

* ------------------------------------------------------------
* VGS/R branch
* ------------------------------------------------------------

* xnvgs takes a copy of the core current and holds its own VGS on node vgs,
* across a string of filter resistor units. xnamp closes the loop through
* the diode xpvgs and the source xpsense, which feeds the string, so no
* PMOS diode sits above the string. At ss, 1.62 V and -40 C xnamp keeps
* only 40 mV above its saturation voltage. In triode the loop still
* regulates, with less gain.
xpfeed    error   pbias   vdd     vdd     sky130_fd_pr__pfet_01v8    w=7     l=4     ad=2.03   as=2.03   pd=14.58   ps=14.58  $ 0.7 of the core current
xnvgs     error   vgs     vss     vss     sky130_fd_pr__nfet_01v8    w=4     l=2     ad=1.16   as=1.16   pd=8.58    ps=8.58   $ VGS 0.63 V at tt
xnamp     pvgs    error   amps    vss     sky130_fd_pr__nfet_01v8    w=4     l=2     ad=1.16   as=1.16   pd=8.58    ps=8.58
xpvgs     pvgs    pvgs    vdd     vdd     sky130_fd_pr__pfet_01v8    w=10    l=2     ad=2.9    as=2.9    pd=20.58   ps=20.58  $ 2.4 uA, short so pvgs carries little gate
xpsense   vgs     pvgs    vdd     vdd     sky130_fd_pr__pfet_01v8    w=10    l=2     ad=2.9    as=2.9    pd=20.58   ps=20.58  $ 2.4 uA into the string

xramp1    amps    amps1   vss             sky130_fd_pr__res_high_po_1p41     l=42.2                                           $ 10 x 10 kOhm: cuts the loop gain tenfold
xramp2    amps1   amps2   vss             sky130_fd_pr__res_high_po_1p41     l=42.2
xramp3    amps2   amps3   vss             sky130_fd_pr__res_high_po_1p41     l=42.2
xramp4    amps3   amps4   vss             sky130_fd_pr__res_high_po_1p41     l=42.2
xramp5    amps4   amps5   vss             sky130_fd_pr__res_high_po_1p41     l=42.2
xramp6    amps5   amps6   vss             sky130_fd_pr__res_high_po_1p41     l=42.2
xramp7    amps6   amps7   vss             sky130_fd_pr__res_high_po_1p41     l=42.2
xramp8    amps7   amps8   vss             sky130_fd_pr__res_high_po_1p41     l=42.2
xramp9    amps8   amps9   vss             sky130_fd_pr__res_high_po_1p41     l=42.2
xramp10   amps9   vss     vss             sky130_fd_pr__res_high_po_1p41     l=42.2

* Node error is the dominant pole of the loop. The next poles are node vgs
* (the string and the gate of xnvgs) and pvgs (every output gate). Without
* the xnamp degeneration the loop crossed over near 3 MHz and oscillated.
xccomp    error   vss                     sky130_fd_pr__cap_mim_m3_1 w=70    l=70                                             $ 9.8 pF, 70 degrees or more

xrvgs1    vgs     vgs1    vss             sky130_fd_pr__res_high_po_1p41     l=42.2                                           $ 26 x 10 kOhm filter unit
xrvgs2    vgs1    vgs2    vss             sky130_fd_pr__res_high_po_1p41     l=42.2
xrvgs3    vgs2    vgs3    vss             sky130_fd_pr__res_high_po_1p41     l=42.2
xrvgs4    vgs3    vgs4    vss             sky130_fd_pr__res_high_po_1p41     l=42.2
xrvgs5    vgs4    vgs5    vss             sky130_fd_pr__res_high_po_1p41     l=42.2
xrvgs6    vgs5    vgs6    vss             sky130_fd_pr__res_high_po_1p41     l=42.2
xrvgs7    vgs6    vgs7    vss             sky130_fd_pr__res_high_po_1p41     l=42.2
xrvgs8    vgs7    vgs8    vss             sky130_fd_pr__res_high_po_1p41     l=42.2
xrvgs9    vgs8    vgs9    vss             sky130_fd_pr__res_high_po_1p41     l=42.2
xrvgs10   vgs9    vgs10   vss             sky130_fd_pr__res_high_po_1p41     l=42.2
xrvgs11   vgs10   vgs11   vss             sky130_fd_pr__res_high_po_1p41     l=42.2
xrvgs12   vgs11   vgs12   vss             sky130_fd_pr__res_high_po_1p41     l=42.2
xrvgs13   vgs12   vgs13   vss             sky130_fd_pr__res_high_po_1p41     l=42.2
xrvgs14   vgs13   vgs14   vss             sky130_fd_pr__res_high_po_1p41     l=42.2
xrvgs15   vgs14   vgs15   vss             sky130_fd_pr__res_high_po_1p41     l=42.2
xrvgs16   vgs15   vgs16   vss             sky130_fd_pr__res_high_po_1p41     l=42.2
xrvgs17   vgs16   vgs17   vss             sky130_fd_pr__res_high_po_1p41     l=42.2
xrvgs18   vgs17   vgs18   vss             sky130_fd_pr__res_high_po_1p41     l=42.2
xrvgs19   vgs18   vgs19   vss             sky130_fd_pr__res_high_po_1p41     l=42.2
xrvgs20   vgs19   vgs20   vss             sky130_fd_pr__res_high_po_1p41     l=42.2
xrvgs21   vgs20   vgs21   vss             sky130_fd_pr__res_high_po_1p41     l=42.2
xrvgs22   vgs21   vgs22   vss             sky130_fd_pr__res_high_po_1p41     l=42.2
xrvgs23   vgs22   vgs23   vss             sky130_fd_pr__res_high_po_1p41     l=42.2
xrvgs24   vgs23   vgs24   vss             sky130_fd_pr__res_high_po_1p41     l=42.2
xrvgs25   vgs24   vgs25   vss             sky130_fd_pr__res_high_po_1p41     l=42.2
xrvgs26   vgs25   vss     vss             sky130_fd_pr__res_high_po_1p41     l=42.2

* ------------------------------------------------------------
* Outputs
* ------------------------------------------------------------

* Each output sums a PTAT/R share from pbias and a VGS/R share from pvgs.
* Their temperature terms cancel, so the sum follows 1/R.
xpbeta1   ibias1  pbias   vdd     vdd     sky130_fd_pr__pfet_01v8    w=5.4   l=4     ad=1.57   as=1.57   pd=11.38   ps=11.38  $ 1.4 uA at tt
xpbeta2   ibias2  pbias   vdd     vdd     sky130_fd_pr__pfet_01v8    w=5.4   l=4     ad=1.57   as=1.57   pd=11.38   ps=11.38
xpbeta3   ibias3  pbias   vdd     vdd     sky130_fd_pr__pfet_01v8    w=5.4   l=4     ad=1.57   as=1.57   pd=11.38   ps=11.38
xpbeta4   ibias4  pbias   vdd     vdd     sky130_fd_pr__pfet_01v8    w=5.4   l=4     ad=1.57   as=1.57   pd=11.38   ps=11.38
xpbeta5   ibias5  pbias   vdd     vdd     sky130_fd_pr__pfet_01v8    w=5.4   l=4     ad=1.57   as=1.57   pd=11.38   ps=11.38

xpvgs1    ibias1  pvgs    vdd     vdd     sky130_fd_pr__pfet_01v8    w=14.6  l=2     ad=4.23   as=4.23   pd=29.78   ps=29.78  $ 3.6 uA at tt
xpvgs2    ibias2  pvgs    vdd     vdd     sky130_fd_pr__pfet_01v8    w=14.6  l=2     ad=4.23   as=4.23   pd=29.78   ps=29.78
xpvgs3    ibias3  pvgs    vdd     vdd     sky130_fd_pr__pfet_01v8    w=14.6  l=2     ad=4.23   as=4.23   pd=29.78   ps=29.78
xpvgs4    ibias4  pvgs    vdd     vdd     sky130_fd_pr__pfet_01v8    w=14.6  l=2     ad=4.23   as=4.23   pd=29.78   ps=29.78
xpvgs5    ibias5  pvgs    vdd     vdd     sky130_fd_pr__pfet_01v8    w=14.6  l=2     ad=4.23   as=4.23   pd=29.78   ps=29.78

* ------------------------------------------------------------
* VCM divider
* ------------------------------------------------------------

* Three equal segments give 2/3 of VDD.
xrtop     vdd     vref    vss             sky130_fd_pr__res_high_po_0p35     l=210                                            $ 200 kOhm: 3 uA in total
xrmiddle  vref    divmid  vss             sky130_fd_pr__res_high_po_0p35     l=210
xrbottom  divmid  vss     vss             sky130_fd_pr__res_high_po_0p35     l=210

.ends bias
