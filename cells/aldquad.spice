* ==========================================================================
* aldquad.spice  self-calibrating biquad, top level
* ==========================================================================

.subckt aldquad vin notch allpass lowpass bandpass highpass vcm strobe cmp
+ code0 code1 code2 code3 code4 code5 hold vdd vss

* --------------------------------------------------------------------------
* Filter core and trim banks
* --------------------------------------------------------------------------
xcore           vin vcm notch allpass highpass lowpass bandpass
+               ibias1 ibias2 ibias3 vdd vss  core
xtrim1          lpcap     code0 code1 code2 code3 code4 code5 vdd vss  trim
xtrim2          bpcap     code0 code1 code2 code3 code4 code5 vdd vss  trim

* Each integrating capacitor sits behind 540 Ohm. The zero at 1/(R*C) puts
* a phase lead of about 1.5 degrees at 1 MHz into each integrator, which
* cancels most of the lag of the drawn core's X followers, so Q and the
* band-pass centre gain stay near their ideal values.
xrlp            lowpass   lpcap   vss  sky130_fd_pr__res_high_po w=5 l=7.0    $ 540 Ohm
xrbp            bandpass  bpcap   vss  sky130_fd_pr__res_high_po w=5 l=7.0    $ 540 Ohm

* --------------------------------------------------------------------------
* Signal ground
* --------------------------------------------------------------------------
* Z is tied to X so that the follower can source the 35 uA peak of the
* resistor return currents, which is more than one X load supplies.
xbuffer         vref vref vref vcm vcm ibias4 vdd vss  ddcc

* Damping network on vcm. With the tone referenced to vcm, the filter
* loads vcm with about -100 uS from 1.5 MHz to 40 MHz, and the follower's
* inductive output resonated with it near 10 MHz. The network holds the
* vcm load conductance positive above 1 MHz. Above the follower's 10 MHz
* crossover it is all that holds vcm, which is the return of R1, R2 and R3
* and a Y input of the filter DDCC+, so its resistor is kept low for their
* X loops, which cross over at 20 MHz to 40 MHz.
xrdamp          vcm       damp   vss  sky130_fd_pr__res_high_po w=2 l=3.8    $ 820 Ohm
xcdamp1         damp      vss         sky130_fd_pr__cap_mim_m3_1 w=61 l=61   $ 8 x 7.5 pF, corner near 3.3 MHz
xcdamp2         damp      vss         sky130_fd_pr__cap_mim_m3_1 w=61 l=61
xcdamp3         damp      vss         sky130_fd_pr__cap_mim_m3_1 w=61 l=61
xcdamp4         damp      vss         sky130_fd_pr__cap_mim_m3_1 w=61 l=61
xcdamp5         damp      vss         sky130_fd_pr__cap_mim_m3_1 w=61 l=61
xcdamp6         damp      vss         sky130_fd_pr__cap_mim_m3_1 w=61 l=61
xcdamp7         damp      vss         sky130_fd_pr__cap_mim_m3_1 w=61 l=61
xcdamp8         damp      vss         sky130_fd_pr__cap_mim_m3_1 w=61 l=61
xbias           ibias1 ibias2 ibias3 ibias4 ibias5 vref vdd vss  bias

* --------------------------------------------------------------------------
* Power-up hold
* --------------------------------------------------------------------------
* From a cold start the three filter DDCC+ see inputs below their range and
* sink at X and Z, and the filter latched with band-pass at VDD and
* low-pass at VSS. While hold is high their bias inputs are shorted, so
* they draw nothing, and the integrating nodes are tied to vcm. On release
* the DDCC+ bias up first, and the integrating nodes follow about 2 us
* later, so every input starts at vcm, inside its range. Releasing both at
* once let the filter drift into the latch at the slow corner.
*
* A low vcm acts as hold too. With every filter input below its range the
* three DDCC+ sink more at X than the follower sources, and vcm stayed at
* 0.3 V. Unbiased, they let the follower restore vcm. A calibration that
* such a fault interrupts ends on a wrong code and must be run again.

* vcm detector on the spare bias output
* The threshold is one NMOS VGS at 5 uA plus 50 mV (0.70 V to 0.78 V). It
* has no hysteresis, because feedback from vcmok into the detector left the
* whole IP without a DC solution at the slow corner.
xvdn            ibias5    vcm    vsense  vss sky130_fd_pr__nfet_01v8 w=4  l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58   $ VGS sets the threshold
xrvdet          vsense    vss    vss         sky130_fd_pr__res_high_po_1p41 l=42.2              $ 10 kOhm, 50 mV at 5 uA
xvinv1n         vcmok     ibias5 vss     vss sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ inverter
xvinv1p         vcmok     ibias5 vdd     vdd sky130_fd_pr__pfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xvinv2n         vcmlow    vcmok  vss     vss sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ inverter
xvinv2p         vcmlow    vcmok  vdd     vdd sky130_fd_pr__pfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58

* hold or vcm low
xhnorn1         holdb     hold   vss  vss  sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ NOR
xhnorn2         holdb     vcmlow vss  vss  sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhnorp1         hnor      hold   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ two in series
xhnorp2         holdb     vcmlow hnor vdd  sky130_fd_pr__pfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhinvn          held      holdb  vss  vss  sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ inverter
xhinvp          held      holdb  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhbias1         ibias1    held   vss  vss  sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ takes the 5 uA bias current
xhbias2         ibias2    held   vss  vss  sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhbias3         ibias3    held   vss  vss  sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xhdelay         holdb     delay  vss  sky130_fd_pr__res_high_po w=0.35 l=320             $ 300 kOhm
xhdelayc        delay     vss         sky130_fd_pr__cap_mim_m3_1 w=70 l=70              $ 10 pF, 3 us with 300 kOhm
xhlaten         late      delay  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long devices limit crowbar current on the slow edge
xhlatep         late      delay  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhlatebn        lateb     late   vss  vss  sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhlatebp        lateb     late   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xhlpn           lowpass   late   vcm  vss  sky130_fd_pr__nfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ transmission gate, a few kOhm
xhlpp           lowpass   lateb  vcm  vdd  sky130_fd_pr__pfet_01v8 w=8  l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xhbpn           bandpass  late   vcm  vss  sky130_fd_pr__nfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhbpp           bandpass  lateb  vcm  vdd  sky130_fd_pr__pfet_01v8 w=8  l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6

* --------------------------------------------------------------------------
* Phase detector
* --------------------------------------------------------------------------
* The reference input gets the same 8 pF as the band-pass node, so the
* StrongARM kickback lands equally on both inputs. Unequal loads gave
* -10 mV to -14 mV of fixed offset.
xcomparator     bandpass reference strobe cmp vdd vss  comparator
xrreference     vcm       reference  vss  sky130_fd_pr__res_high_po w=1 l=61    $ 20 kOhm keeps 8 pF off the buffer's X node
xcreference     reference vss             sky130_fd_pr__cap_mim_m3_1 w=63 l=63  $ 8 pF, matches C2 at code 24

* --------------------------------------------------------------------------
* Estimated wire loads
* --------------------------------------------------------------------------
cwvref          vref      vss   5f
cwnotch         notch     vss   4f
cwallpass       allpass   vss   4f
cwhighpass      highpass  vss   4f
cwlp            lowpass   vss   10f
cwbp            bandpass  vss   10f
cwvcm           vcm       vss   15f
cwstrobe        strobe    vss   10f
cwcmp           cmp       vss   5f

.ends aldquad
