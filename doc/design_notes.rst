.. ==========================================================================
.. design_notes.rst  design failures met, causes and fixes
.. ==========================================================================

Design notes
============

Each failure met during the design is kept here with its cause and its fix.
The figures come from the block and sign-off runs of 2026-12-24 and
2026-12-25 that showed each failure or checked its fix (signoff sim of one
bench at one corner, or scratch decks where a note says so). Figures of the
present circuit are those of run S9, given in the README.

1. DDCC+
--------

1.1 Level-shifted PMOS mirror
   At the fast corner the diode node rose to 1.78 V and put the diode-side
   PMOS in triode. The mirror output could not track the X driver's gate
   level over the corners (16 mV to 20 mV of offset at fast), and the loop
   through the diode node and the PMOS gates rang near 25 MHz. The input
   pairs now fold into PMOS cascodes over an NMOS mirror that is a scaled
   replica of the X driver, which gives 0.4 mV to 0.6 mV of offset at every
   corner.

1.2 PMOS-driven second stage
   A PMOS second stage with the planned drain assignment gave positive
   feedback, and its three-stage variant was unstable. It was dropped.

1.3 Source-node capacitance of the input pairs
   80/1 input devices put enough capacitance on the degenerated source nodes
   to cost about 30 degrees at 20 MHz. 48/0.6 devices keep W/L at 80.

1.4 Fold current
   A 1 uA fold current put a pole near 26 MHz (cascode 1/gm into about
   120 fF). The fold now carries 4 uA.

1.5 Z output resistance against Cx
   60/1.5 PMOS loads gave 1.30 MOhm at the slow corner. 90/2 loads with
   64 mV of degeneration give 1.61 MOhm, but Cx rises from 58 fF to 76 fF.

1.6 One compensation for two loads
   With one compensation for the 10 kOhm and the 40 kOhm X loads, the
   40 kOhm instance set the compensation and the 10 kOhm followers crossed
   over at only 4.4 MHz. Their 12.7 degree lag at 1 MHz raised Q from 2 to
   8.4 in the filter. DDCC3 now has its own cell, ddcc_highpass, with the
   compensation of the 40 kOhm load, and ddcc is compensated for 10 kOhm.

1.7 Removing the compensation alone
   Taking the compensation off the drive node gave only 25 MHz of
   crossover with 60 degrees of margin. The 20 um cascode drain on the
   drive node and the large input devices were the cause. Smaller cascodes
   (5/0.5) and input devices (24/0.5) gave 79 degrees at 27 MHz, and less
   driver degeneration (1 kOhm) brought the crossover to 50 MHz.

1.8 Larger tails
   5 uA tails, tried for range at the slow corner, pushed the crossover to
   78 MHz with 50 degrees at slow. The tail drains and the plate capacitance
   of Rs bypass Rs above about 30 MHz, so the pair's transconductance rises
   there. The tails stay at 4 uA, with Rs of 175 kOhm drawn narrow.

1.9 Rejected changes
   A shorter driver (L = 0.5) gave 100 MHz with 22 degrees of margin. A
   longer mirror (L = 2) gave 4 dB more loop gain but 42 degrees. More PMOS
   load degeneration shifted the replica current and cut the Z output
   resistance to 1.21 MOhm.

1.10 Sink current without a limit
   With its inputs below range a DDCC+ sank about 82 uA at X and Z while
   sourcing 23 uA, and after a 1.4 Vpp input burst the filter stayed
   latched (recovery 0.28). The 1 kOhm resistor under each X and Z driver
   is now a wide NMOS limiter (64/1) whose gate comes from a 2 uA replica
   fed from the load bias. At rest it sits in triode at about 1.9 kOhm and
   does the resistor's job, and it caps the driver near 1.95 times the
   standing current, so sink and source limits are about equal.

1.11 Clamp on the drive node
   A PMOS source-follower clamp on the drive node could not be built: the
   drive node sits at 0.76 V and the pfet_01v8 threshold is about 1.1 V,
   so its gate would have to be below VSS.

1.12 Limiter sizing
   A 32/2 limiter ran in moderate inversion and cut the loop crossover from
   50 MHz to 44 MHz. A narrow replica set the limit at 2.9 times instead of
   2 because its threshold and DIBL differ from the wide device. A limit of
   2 times still latched, because DDCC1 and DDCC2 then clip at equal
   currents and leave low-pass with no net drive. 64/1 with a 3 um
   replica at L = 1 gives the final limit.

1.13 Wider inputs in ddcc_highpass
   Input devices of 96/0.5 (four times the width) with X and Z cascodes at
   L = 1 took the DDCC3 loop to negative margin at every corner (-14
   degrees at tt) and Cx to 88.9 fF, while |Iz/Ix| stayed at 1.0112. The
   wider devices would need the drive-node compensation sized again. The
   cell keeps 24/0.5 inputs. |Iz/Ix| is set by the X node's output
   resistance (about 3.6 MOhm, mostly the degenerated 90/2 PMOS load)
   against the 40 kOhm load, and L = 1 NMOS cascodes raised it by only
   1 %.

1.14 Z copy of ddcc_highpass
   Scratch runs confirmed the cause of note 1.13. The in-phase error of
   Iz/Ix grows in proportion to the X load (0.28 %, 0.56 %, 1.12 % and
   2.27 % for 10, 20, 40 and 80 kOhm at tt), it is flat from 1 kHz to
   1 MHz, and (Iz - Ix)/vx gives an X output resistance of 3.59 MOhm. The
   X and Z cascode drains differ by 8 uV. Loads of 135/3 and 180/4 raised
   that resistance only enough for 1.0087 and 1.0074, with Cx at 87 fF and
   113 fF, and twice the load degeneration gave 1.0089 with 12 uA more
   supply current. A PMOS cascode does not fit under the high-pass swing.
   The Z copy is now 4 % narrower than the X driver (xn9 7.68/1, xppz
   85.44/2), so it leaves out the share that X loses into its own output
   resistance with the 40 kOhm load. |Iz/Ix| is 0.99995, 0.99813 and
   1.0006 at tt, slow and fast (ddcc_transfer), the loop margin and Z
   resistance are unchanged, and the standing Z current moves by up to
   75 nA (fast), which shifts only the low-pass level. The trim holds for
   the 40 kOhm load alone.

1.15 Output stage of ddcc_allpass
   DDCC2 has its own cell with an X and Z stage of 1.5 times the current
   of ddcc (note 2.14). Scaled in width alone, its Z output resistance over
   vcm +/-0.2 V fell to 1.15 MOhm at the fast corner, since it goes as
   1/I at one density. Loads of 270/4 give 1.59 MOhm at fast and 1.66 MOhm
   at slow, with about 160 fF at X. The long loads put about 18 pF on
   pbias, and with the 2 uA bias diode of ddcc that node had not settled
   when the hold released low-pass and band-pass 3 us after the bias, so
   the filter swung from rail to rail for 4 us at the slow corner
   (kickback bench, filter check before the strobe). With the diode at
   4 uA it still rang, and at 6 uA it settles cleanly (scratch copies of
   the kickback deck). The drivers are 13/1.1, longer than in ddcc, which
   keeps the X loop margin near 70 degrees with the larger Cx.

1.16 X error of ddcc
   The X error of ddcc at +/-0.2 V into 10 kOhm is the same within
   0.05 mV in the common-mode and both pair sweeps, so the input pairs add
   almost nothing. It follows the X follower's finite loop gain: the slope
   at the centre is 1/(1 + T) with T = 33.5 dB, the drive node rests 12 mV
   above the mirror node (1.03 mV of X offset), and at the peaks the
   class-A stage loses gain (T falls to 16 dB at -0.2 V, where the driver
   needs 42.5 uA against its 42.7 uA limit). T is capped by the bare NMOS
   mirror output, about 2 MOhm at the drive node. Three attempts put NMOS
   cascodes on both mirror sides, with their gate from a new 205 kOhm
   branch, from the existing ncas, and at minimum length from ncas. They
   gave 0.26 % to 0.89 % and T of 46 dB to 63 dB with unchanged current,
   offset share, Z resistance and current transfer, but in every one the
   whole IP lost its DC solution at the slow corner, and the powered-up
   fallback was rejected on the vcm forcing current (200 nA to 490 nA),
   since the follower is a ddcc as well. A longer mirror (L = 3) left
   33 degrees of X loop margin and more degeneration 49 degrees. None was
   installed. ddcc_allpass has the same cause, and ddcc_highpass pair A at
   the slow corner another one: the pair B tail under the X gate has 63 mV
   across it at vcm - 0.46 V against 43 mV of saturation voltage.

2. Filter
---------

2.1 vcm follower oscillated with the filter
   With the tone referenced to vcm, the filter loads vcm with about
   -100 uS from 1.5 MHz to 40 MHz (R1 sees the notch output move by twice
   the vcm step). The follower's output is inductive above 1 MHz, and the
   two oscillated near 10 MHz after any disturbance, which clipped every
   output and left a plain operating point on a latched solution. A damping
   network of 1.5 kOhm in series with 30 pF on vcm keeps the load
   conductance positive above 1 MHz. The filter then settles, and a plain
   operating point finds the proper state. The network is now 820 Ohm and
   60 pF, with the same corner (note 2.17).

2.2 Latch at power-up
   From a cold supply ramp the three filter DDCC+ see inputs below their
   common-mode range. With their input devices off, the whole fold current
   flows into the mirror, the X and Z drivers sink about 80 uA, and the
   filter latched with band-pass near VDD and low-pass near VSS. The
   calibration then ended at code 63. The top now has a hold input, high
   with reset, that shorts the bias inputs of the three filter DDCC+ and
   ties low-pass and band-pass to vcm. On release every input starts at
   vcm.

2.3 Q and centre gain raised by the follower lag
   With the sink limiter the 10 kOhm followers lag by 1.26 degrees at
   1 MHz (1.46 at fast). The filter's Q rose to 2.20 at tt and 2.35 at
   fast, the band-pass centre gain to 1.09 and 1.17, and the gain error
   against the fitted biquad to 1.16 dB and 2.05 dB. Each trim bank now
   sits behind 350 Ohm of res_high_po, whose zero gives each integrator
   about 1 degree of lead at 1 MHz. In a run with the resistors added to
   the bench copy, the gain error fell to 0.28 dB at tt, 0.73 dB at fast
   and 0.62 dB at slow.

2.4 Clipped operating points in mismatch samples
   In two of 50 mismatch samples the operating point landed on a clipped
   solution (band-pass near VDD), although a transient through the
   power-up hold reached the proper state in the same sample. Gmin
   stepping led there. The benches skip gmin stepping, and Newton
   iteration from the nodesets, with source stepping as its fallback,
   reaches the proper state.

2.5 Band-pass offset (open)
   Over 50 mismatch samples the band-pass output offset is 31 mV sigma
   with a mean of 11 mV, so the decision phase error reaches 0.54 rad at
   3 sigma (offset bench, tt). The comparator adds only 2.3 mV sigma. The
   offset_share bench, which steps one device group at a time by one
   sigma of the kit's own mismatch, gives 22.5 mV for one ddcc at tt. The
   groups are given in the table below.

   ============================  ===========
   Group                         Share (mV)
   ============================  ===========
   NMOS mirror (1.28/1)          15.7
   fold sources (20/1, 60 mV)    14.5
   split tails (40/2)            5.9
   drivers, Z-to-X times R       2.8
   input devices (24/0.5)        1.9
   one ddcc                      22.5
   ============================  ===========

   A current error at a fold node is divided by the degenerated pair's
   Gm of about 10 uS, so 1 % of the 12 uA fold current is about 12 mV.
   The plan's allocation also counted Avt per pair, while the kit applies
   it to each device, so an input pair's share is sqrt(2) larger than the
   allocation assumed.

   A second attempt, reviewed before it was built (design review,
   section 5), doubled Gm (Rs of 75 kOhm, It.Rs of 0.30 V), degenerated
   the tails (12/6 on 25 kOhm) and the mirror (24/12 on 25 kOhm, 0.15 V),
   used 80/5 fold sources on 0.10 V with 10/0.5 cascodes at 6 uA, and put
   110 fF across each Rs for the loop. It gave 3.3 mV for one ddcc
   (offset_share), and in a scratch run with a longer hold delay the
   band-pass offset was 4.4 mV sigma with a mean of -0.15 mV over 50
   samples, which with the comparator estimates 0.075 rad. It was not
   installed, for three reasons. Its bias nodes (7 pF of fold-source
   gates, the long mirror) settle 2 us to 3 us after the bias starts,
   later than the 3 us hold delay of the top, and 33 of 50 offset samples
   latched with band-pass 0.6 V above or 1.05 V below vcm. The slow
   mirror's doublet near 3 MHz sits on the pole and zero of the vcm
   damping network (1.2 MHz and 3.5 MHz) and left the follower's loop in
   the IP at 49 degrees at tt. PMOS cascodes with the body on the source
   made gmin stepping fail on the whole IP. A longer hold delay also
   needs the SAR's first decision moved later.

   A third attempt built the same cell (its cascode bodies were at VDD)
   with two changes to the top, both reviewed first (design review,
   section 6). The bias shorts of the filter DDCC+ act only while hold is
   high and vcm is low (a detector with 0.16 V to 0.19 V of hysteresis on
   vcm), so the cells bias up during the 25 us hold and the held state with
   vcm collapsed no longer exists, and the damping resistor rose from
   1.5 kOhm to 4.05 kOhm. No offset sample latched, and the band-pass
   offset was 3.99 mV sigma with a mean of -0.27 mV, so the phase error
   was 0.073 rad at 3 sigma (offset bench, 50 samples, tt, on the cold
   start of note 2.12). The follower held 68.6 degrees or more in the IP
   and idd was 378 uA at tt. The cell was still not installed, because
   two rows that the present ddcc meets then failed. The five-output gain
   error reached 1.09 dB at tt and 1.95 dB at the fast corner, since the X
   follower peaks 8 % at 5.2 MHz with 12.8 degrees of lag there (the
   mirror doublet below a 23.5 MHz crossover). After the overload burst
   the filter stayed on the stable latch of note 2.10 (band-pass 0.17 V,
   low-pass 1.78 V) at the slow and fast corners. Of the sizings tried
   against the peak, the best (24/0.5 inputs, 56/3.5 fold sources, 12/6
   mirror, 80 fF lead) gave 0.53 dB and 0.95 dB but 59.0 degrees of X
   loop margin at the slow corner and 3.83 mV per ddcc. The decision phase
   error therefore stays at 0.511 rad in the installed design. The next
   design must remove the stable latch of the filter, or release it, and
   keep the X follower flat to 10 MHz with a fast mirror. The latch is
   removed since (note 2.14), and the installed design with the extracted
   core gives 0.617 rad (run S10 of the README), so the flat X follower
   remains the open part. Run S9 of commit 12e49b3 gave 0.565 rad with the
   same DC devices. The compensation devices of note 2.17 change the
   mismatch draw of every sample, and offset_share, which draws nothing,
   gives 22.5 mV for one cell in both.

2.6 Overload recovery at the fast corner
   With the sink limiter the filter recovers from a 1.4 Vpp burst at tt and
   at the slow corner, but at the fast corner it stayed at 1.86 times its
   clean band-pass amplitude (overload bench, fast, with the first-cut
   bias). The state after the burst is a forced clipping cycle, not an
   oscillation at a frequency of its own. In every cycle DDCC2's drive node
   swings from 0.14 V to 1.48 V, so its X driver reaches both its source
   and its sink limit, the all-pass reaches about 25 uA into its 10 kOhm,
   and low-pass tops out at 1.80 V, where the Z outputs of DDCC1 and DDCC2
   run out of headroom. The clean state needs 22.5 uA of about 27 uA of
   class-A source. With the beta-multiplier bias of section 3, which gives
   5.8 uA per output at the fast corner, the filter recovers (0.995). The
   margin is thin: with the output currents scaled to 0.86 the filter
   stays in the cycle for about 8 us before it recovers. The lasting fix
   is more X and Z current in DDCC1 and DDCC2, which the offset redesign
   of the ddcc gives (section 1).

2.7 Kickback of the comparator
   At the strobe edge band-pass and the comparator's reference step
   together (-2.96 mV and -2.93 mV at tt, kickback bench), so the
   differential step is only -0.03 mV. The strobe runs near f0, however,
   so the kicks ring the band-pass, and 1 ns before the next edge
   band-pass minus reference sits -2.8 mV from its idle level at tt and
   -1.2 mV at the slow corner at code 24. This residual counts in the
   mean offset.

2.8 Follower with its real load
   The loop gain of the vcm follower inside the IP (calibrated code, filter
   biased, damping network and comparator reference in place) crosses
   over at 6.0 MHz to 6.2 MHz with 66.5 to 74.8 degrees of margin (xloop,
   run S10, each corner). It is measured with an AC current injected on the
   follower's input net (xdut.vref) from the testbench, which adds nothing
   to the product. H = v(vcm)/v(vref) is 1.0012 at low frequency, so the
   phase of H/(1 - H) near -180 degrees there is an artefact of the
   method and not a crossing.

2.9 Operating point of another analysis
   The AC benches ran an operating point, checked band-pass on it and then
   ran AC, which finds its own operating point. In notch sample 6 the
   first operating point failed every method and fell back to a transient
   one near vcm, while the AC run found a clipped state by true gmin
   stepping, so the notch lay at the edge of the sweep. Each AC run now
   keeps its own operating point (keepopinfo). The deck checks all five
   filter nodes in it, repeats the run without gmin stepping when one lies
   more than 0.25 V from vcm, and writes the point to a file that the post
   script checks. With a check on band-pass alone, 9 of 50 notch samples
   had low-pass 0.95 V below vcm while the bias was being changed.

2.10 Latched operating points in the notch samples
   With the beta-multiplier bias, the notch bench's AC operating point
   landed on a latched solution (DDCC1's drive node at 0.06 V, DDCC2's at
   VDD, band-pass 1.04 V below vcm) in samples 3, 15 and 31 of 50, even
   after the retries without gmin and source stepping. The latch is a
   stable state of the filter. A transient started from it (sample 3)
   returned to it after kicks of up to 0.9 V on band-pass and after a 1 us
   hold pulse, and only a hold of 10 us freed it. At power-up the hold
   keeps the filter out of it, and the overload bench recovers from a
   burst, but anything that drives the filter far out of range after
   reset could leave it there.

   A second fault was found on the way. When gmin and source stepping
   both fail, ngspice takes the end of a short transient as the operating
   point, which need not solve the DC equations, and five notch samples
   were judged on such points (up to 1.9 dB off). The bench now carries a
   marker source that reads 0 in a DC solution and 1 in a transient, and
   rejects such a point like a clipped one. When both AC runs are
   rejected, the filter is started cold through its supply ramp and 25 us
   hold, and the AC run is repeated with low-pass and band-pass forced at
   DC through 1 MH chokes to the levels reached. The forced point is
   accepted only when both forcing currents stay below 100 nA, so that it
   solves the unforced circuit. With the fallback forced on every sample
   the depth matched the normal path within 0.01 dB (forcing currents of
   0.64 nA or less). On the cells of commit 1c9bbe4 all 50 samples were
   measured, ten of them through the fallback, and the worst gave 25.1 dB
   (sample 21).

   With the extracted core in a scratch configuration, two samples still
   failed on the normal path. In one, gmin stepping reached a half-latched
   solution with low-pass and band-pass about 0.2 V either side of vcm,
   inside the 0.25 V window but without a notch. The bench therefore no
   longer tries the DC equations first, and every sample runs its AC at
   the forced powered-up point. In the other (sample 44 there) the filter
   latched during that cold start itself (low-pass 0.14 V, band-pass
   1.80 V), and with the release delay of the top doubled it latched the
   same way, so bias settling is not the cause. On the schematic core, with
   Rs drawn as eight strips (note 6.14), sample 31 latches at power-up in
   the same way (low-pass 1.64 V, band-pass 0.13 V), and the other 49
   samples give 25.2 dB or more. A filter that can settle on a stable latch
   from its own power-up needs a circuit that removes or releases the
   latch, and the row stays listed until it has one.

2.11 Transient operating points in the other benches
   The marker of note 2.10 found the same fault in two more benches. At
   the slow corner both AC tries of the outputs bench ended on ngspice's
   transient operating point, and f0 and the gain error had been fitted
   there (0.811 MHz, 0.606 dB). The thd bench at the slow corner took its
   phase-zero tone from such a point and started its transient from
   another. Every AC bench now carries the marker, and the whole-IP ones
   fall back to the forced powered-up point of note 2.10. On that point
   the outputs bench gives 0.810 MHz and 0.604 dB (forcing currents of
   0.17 nA or less), and the thd bench puts the tone at 1.008 MHz instead
   of 1.012 MHz. The calibration bench forces its final AC, when needed,
   to the levels at the end of its own transient, after tone and strobe
   stop at a whole period and the filter has settled for 8 us.

2.12 Transients from a held operating point
   The offset, overload, kickback, thd and idd benches started from a DC
   operating point with hold high or low, which is not unique under hold
   and in the thd bench was a transient one. They now start cold, with
   every capacitor discharged, and release hold 25 us after the supply
   passes 90 %, as the calibration does. The thd figure moved from 0.19 %
   to 0.21 % at the slow corner. The old start left the off-bit trim
   plates at 0.28 V, while after a cold start they float at 1.04 V (0.96
   of vcm). The tone frequency and the
   settling time do not account for the change (0.212 % with the old
   tone, 0.210 % with 10 us more settling). The other figures moved by
   less than 0.05 mV or 0.1 %.

2.13 Integrator lead with the drawn core
   With the extracted core in the whole IP, the band-pass centre gain rose
   by 0.33 dB and Q from 2.12 to 2.24 at the fast corner (outputs bench,
   code 24), and the gain error reached 1.10 dB, because the wiring adds
   lag to the X followers. With lead resistors of 480 Ohm instead of
   350 Ohm in front of the trim banks the gain error was 0.26 dB, 0.72 dB
   and 0.67 dB at tt, slow and fast, and with about 610 Ohm the slow
   corner, which has the least lag, went to 1.18 dB. The whole-IP benches
   went back to the schematic core (note 6.21), and the lead with them to
   350 Ohm.

2.14 Stable latch of the low-pass integrator
   Low-pass integrates the sum of two Z currents, (notch - vcm)/R1 from
   DDCC1 and (allpass - vcm)/R2 from DDCC2, in which the input terms
   cancel and band-pass remains. DDCC2 has twice the gain on band-pass, so
   it reaches its current limit first, and beyond about 0.22 V of
   band-pass both cells sat at their limits. Their source and sink limits
   were nearly equal, so for a large band-pass the net drive into low-pass
   was the difference of two limits. A DC sweep with low-pass and
   band-pass forced gave -2.8 uA with band-pass low and -2.5 uA with
   band-pass high at tt, where the linear circuit gives 40 uA or more, and
   with band-pass high the sign was wrong. Low-pass then stayed at a rail,
   and DDCC3 held band-pass where notch equals low-pass. That is the latch
   of notes 2.10 and 6.21 and of sample 31. DDCC2 now has an X and Z stage
   of 1.5 times the current (ddcc_allpass, note 1.15), and the same sweep
   gives -14.8 uA and +7.4 uA, both of the right sign. The latch bench
   pulls low-pass and band-pass to opposite rails for 5 us with the tone
   on and compares the band-pass amplitude 10 us after release with that
   before. The installed design had stayed latched from low-pass high at
   tt and from low-pass low at the slow corner (0.004). With ddcc_allpass
   the filter recovers at every corner, and no notch or offset sample
   latches over 50 samples at tt.

2.15 Collapse of vcm
   With the stronger DDCC2 a second stable state appeared at the slow
   corner, in a run that pulled low-pass, band-pass and vcm to 0.1 V: vcm
   stayed at 0.316 V with every filter node near VSS. With every input
   below its range the three filter DDCC+ sink at X, and through R1, R2 and
   R3 they drew about 42 uA from vcm, more than the follower sources. A
   detector on vcm now acts as the power-up hold whenever vcm falls below
   about 0.7 V, so the filter DDCC+ are unbiased and the follower restores
   vcm. Its first form had hysteresis through a second input device
   switched in by its own output, and with that feedback the whole IP had
   no DC solution at the slow corner (xloop, thd and cal failed there), so
   the detector has none.

2.16 Operating point with the detector
   With the vcm detector in the hold logic, the xloop bench found no DC
   solution at the slow corner even with low-pass and band-pass forced
   through their chokes (the point was ngspice's transient one, with
   forcing currents near 10 pA). With the detector disconnected, or with
   the first-cut ddcc_allpass, the same deck converged, so the failure is
   numerical. The whole-IP AC benches now force vcm at DC as well, and the
   point is accepted only when all three forcing currents stay below
   100 nA (16 nA on vcm at the slow corner).

2.17 X loops inside the IP
   The xloop bench measured each DDCC+ alone, with its resistor returned
   to an ideal source, and core_xloop held vcm, low-pass and band-pass on
   ideal sources. Measured inside the whole IP, with the loop broken at
   the gates of M4 (the X input of pair B) and Middlebrook's double
   injection, DDCC1 had 57.2, 48.0 and 61.6 degrees at tt, slow and fast
   and DDCC2 66.0, 55.0 and 72.7. R1 and R2 return their X currents into
   vcm, and above the follower's 10 MHz crossover only the damping network
   held vcm, at about 1.6 kOhm and nearly resistive near 40 MHz. vcm is y3
   of DDCC1 and, through the tone source, its y1, and it is y2 of DDCC2
   through the tone source, so part of the X signal came back on the
   inputs. With vcm shorted at AC the three loops had 66 degrees at the
   slow corner.

   In scratch runs on the extracted netlist, a capacitor directly on vcm
   made its impedance capacitive and restored the DDCC+ loops, but 5 pF
   already took the follower to 59 degrees at slow. A lower damping
   resistor alone (500 Ohm with 90 pF) brought DDCC1 only to 58 degrees.
   A drive-node network in every DDCC+ and in the follower, which shares
   the ddcc cell, cost the follower 8 degrees at fast and raised the
   five-output gain error at fast to 1.1 dB. The lag of DDCC1 lowers Q and
   that of DDCC2 raises it, so both can be compensated with little change
   in Q.

   DDCC1 therefore has its own cell, ddcc_notch, with 20 kOhm and 60 fF
   from its drive node to VSS, and the follower keeps ddcc. ddcc_allpass
   has 10 fF on its drive node, and the damping network is 820 Ohm and
   60 pF. The review found DDCC3 at 59.6 degrees at the cold low-RC
   crossing, so ddcc_highpass's network is now 11.8 kOhm and 295 fF.
   With 490 Ohm integrator leads the band-pass gain at tt sat 0.08 dB
   high and the worst notch sample fell to 28.9 dB, so the leads are
   540 Ohm. In run S10 the loops inside the IP have
   80.8, 73.2 and 73.7 degrees at tt, 81.1, 66.2 and 72.2 at slow and
   79.7, 76.9 and 72.7 at fast, the gain error is 0.50, 0.82 and 0.68 dB
   and the worst notch sample 31.4 dB. The DDCC1 loop crosses over at
   17 MHz to 19 MHz, and its lag at 1 MHz is 2.5 degrees.

   The mend was reviewed before it was built by one reviewer who had no
   part in it (design review, section 8, row X1), with scratch runs of the
   in-IP loop deck and of the block benches on the extracted core. Its
   findings:

   - While the IP is held (hold high, code 63, low-pass and band-pass tied
     to vcm), about 23 pF of trim capacitance sits on vcm through the tie
     gates with little damping, and the buffer loop has 55.0, 74.4 and
     49.8 degrees at tt, slow and fast. Not mended; it stands in
     signoff/pending, and no bench measures the held state yet.
   - DDCC3 had 59.6 degrees at the cold low-RC crossing (ss, 1.62 V,
     -40 C, low R and C, code 52). Mended by the larger network above;
     ``make crossings`` covers it.
   - Over five mismatch seeds at the slow corner, the proposal left DDCC3
     at 59.9 degrees and DDCC2 at 60.1. The row is held without mismatch,
     as the specification sets it; this was a scratch run only.
   - The damping resistor (w = 2 um, l = 3.8 um) is 817 Ohm at tt, not the
     750 Ohm proposed. It is kept, and stated as 820 Ohm.
   - ddcc_notch was missing from the cell lists, from ddcc_range,
     ddcc_transfer and the cells-alone part of xloop, and offset_share
     measured the buffer's cell. Each now measures ddcc_notch.

   What held in the review's runs: the in-IP margins with kit devices at
   the three corners and five crossings, the five-output gain error at
   code 24 (0.46 to 0.78 dB), the band-pass THD at slow, overload
   recovery and release from the three forced states at every corner, the
   supply current, vcm settling at power-up and after a vcm fault, and
   both MIM sizes in the kit's generator. The review did not run the
   calibration or 48 of the 50 notch samples.

   xloop accepts its forced point only when every forcing current stays
   below 40 nA, and prints the currents. In ``signoff sim`` of xloop at tt,
   slow and fast on the commit that sets that bound (2026-12-26), they are
   7.0 nA or less (vcm at slow), and the margins are those of run S10.

   The outputs bench now reaches its operating point at tt and fast only
   through its forced fallback. Gmin and source stepping both fail there,
   and ngspice's transient operating point is rejected by the marker
   source before the forced point is taken.

3. Bias and comparator
----------------------

3.1 Beta-multiplier current at the slow corner
   A plain beta multiplier's current goes as 1/(mu·Cox·R^2). The first
   one gave 5.05 uA at tt but 3.51 uA at the slow corner, and every DDCC+
   current scales with it. The X stages then sourced only 15 uA, the
   all-pass output clipped on the 400 mVpp calibration tone, and the
   calibration at the slow corner ended 4 codes off with f0 at 1.069 MHz.
   A threshold-referenced core (VGS across a string of filter resistor
   units) fixed the current but departed from the beta multiplier that
   the specification names. The reference is now a beta multiplier again
   (K = 4, weak inversion, two 10 kOhm filter units), whose current is
   PTAT over R (1.85, 2.64 and 3.65 uA at slow, tt and fast, startup
   bench). A VGS/R branch (an NMOS at 0.7 of the core current holding its
   own VGS across 26 filter units) is summed onto each output, about
   1.4 uA PTAT/R and 3.6 uA VGS/R. The temperature terms cancel, and each
   output follows 1/R within -1.9 % to +3.2 % over the three corners and
   within 2.2 % at four crossing corners.

3.2 Bias did not start at the slow corner
   The release device was as strong as the diode and held off the weak
   long-L pull-up. The release device was cut to 1/8 of the diode, and the
   injector now pulls pbias straight to vss.

3.3 Late start on a slow, cold ramp
   On a 100 us ramp at the slow corner, coupling from pbias lifted nbias by
   0.44 V, which kept the nbias-gated pull-up off until VDD reached about
   1.55 V. A 1 pF MIM capacitor now holds nbias.

3.4 False settling time
   Trapezoidal integration left about 0.15 uA of ringing in the meter
   current after the node voltages had settled. The start-up bench uses
   Gear integration.

3.5 Alternating decisions
   The SR latch loaded the StrongARM decision nodes directly, and its state
   steered the next decision by more than 10 mV. Two inverters on each side
   now buffer the NAND latch.

3.6 Threshold-referenced core, first tries
   A resistor level shift with a sink gated from the reference node had a
   false operating point at 150 uA (positive loop gain about 16). A follower
   sink gated from the reference node relaxed with a 12 us period at the
   slow corner. Start-up injection on the sense node locked the core off at
   tt. A 1.8 pF compensation capacitor left the core ringing (about 35
   degrees of margin at slow). The core now uses a plain res_high_po sink,
   injects on the PMOS gate node and has 7.2 pF.

3.7 VGS/R loop oscillated
   With no degeneration under the loop amplifier and 4 um long output
   PMOS, the VGS/R loop crossed over at 2.9 MHz with -3 degrees of margin,
   and the output current swung between 4.2 uA and 5.2 uA. 100 kOhm of
   degeneration under the amplifier cuts the loop gain tenfold, the
   output PMOS are 2 um long and the dominant node carries 9.8 pF. The
   margin is 70 to 75 degrees at 0.7 MHz to 1.1 MHz in a scratch
   loop-gain run at the three corners (no CI bench holds it, because the
   loop can only be broken inside the cell). The start-up transients
   settle without ringing.

3.8 Reference current at the slow corner
   Three degeneration units gave 1.19 uA of reference current at the slow
   corner, close to the 1 uA start-up row. Two units give 1.85 uA.

3.9 Loop amplifier headroom
   At ss, 1.62 V and -40 C the loop amplifier keeps only 40 mV above its
   saturation voltage. In triode the loop still regulates, with less gain.

3.10 Decisions flipped by simulator error
   At the default reltol, decisions flipped at up to 10 mV of input. The
   comparator and offset benches run with reltol = 1e-5.

3.11 First-cut comparator offset
   The strong tail made the latch pair count 0.45 times at the input, and
   the offset was 3.6 mV sigma. A weak tail (W/L 1/1) cuts that to 0.2
   times, and the input devices are 5/1.

3.12 Unequal kickback
   The band-pass input sees 8 pF while the reference input saw only the
   vcm net, and the unequal kickback gave -10 mV to -14 mV of fixed offset.
   The reference input now has its own 8 pF behind 20 kOhm from vcm.

4. Trim bank
------------

4.1 C0 too low
   The first bank had 49 fixed units and gave 5.17 pF at code 0 instead of
   5.35 pF, because the off bits add only 0.27 pF of series parasitics.
   The fixed part was raised to 51 units.

5. Calibration logic and co-simulation
--------------------------------------

5.1 vlnggen library name
   vlnggen names its library after the first argument that ends in ``.v``.
   With only ``.sv`` sources it wrote a hidden file named ``.so``, and
   ngspice exits 0 when vlnggen fails. The Makefile copies the wrapper to
   ``build/sar_cosim.v`` and tests that the library exists.

5.2 False unknowns in Icarus
   ``$isunknown({done, code})`` reported unknowns in Icarus 13 although
   every bit was known. The testbench tests each output on its own.

5.3 Vectors lost between analyses
   Vectors made with ``let`` after an analysis belong to that analysis's
   plot and vanish with it. Results that must outlive an analysis are kept
   in the ``const`` plot or in string variables.

5.4 Measure at the last time point
   ``meas tran ... find ... at=`` the stop time of the run fails as out of
   interval. The calibration bench reads the code 0.5 us before the end.

5.5 Measures lost with their plot
   A measure made in an AC plot is gone after the deck switches to the
   operating-point plot, so the thd bench carries the phase-zero frequency
   in a string variable.

5.6 Options cleared by reset
   ``reset`` clears options set in a control block, so ``keepopinfo`` was
   lost in the calibration bench's AC search, and the operating-point
   check read the previous AC plot. The option is a netlist line there.

6. Core layout
--------------

6.1 Input p-wells shorted to vdd
   In the first LVS of a DDCC+ all four input p-wells were shorted to vdd.
   The n-tap's met1 contact and its vdd stub overlapped the p-well tap's
   stub, and the shapes merged, which DRC cannot see. The vdd contact moved
   to the other end of the n-tap.

6.2 Metal 3 minimum area
   Single-via trunks and the via stack at the MIM were under the 0.24 um2
   minimum area of met3. Trunks have a minimum length, and the stack has a
   0.5 um met3 pad.

6.3 N-well spacing
   Separate PMOS groups in one row were 1 um apart, under the 1.27 um
   n-well spacing. Rings that are not shared are 1.8 um apart.

6.4 Wire loads in the schematic
   LVS refuses the estimated wire-load capacitors of the core schematic as
   ideal elements. They leave the schematic when the whole-IP benches take
   the extracted core.

6.5 Trunks shorted across the tiers
   A trunk of the upper tier landed on the same x as a trunk of the
   resistor row and shorted vin to vss. The upper block is shifted until
   its trunks clear those of the lower tier by 0.8 um.

6.6 Wiring capacitance of the first floorplan
   With the blocks side by side and every net running to one spine, the X
   nodes carried 203 fF (highpass), 273 fF (notch) and 228 fF (allpass) of
   wiring, and allpass coupled 44 fF to highpass. Rows aligned to the
   spine, tails in two rows, signal trunks nearest the rows, no trunk for
   nets that stay in one channel and a two-tier floorplan brought them to
   55 fF, 86 fF and 54 fF. The core's notch depth moved with the wiring,
   from 18.7 dB to 27.3 dB at the fast corner.

6.7 Resistor terminals of the wide strips
   The heads of the 2p85 and 5p73 strips are wider than tall, so the
   terminal finder of the layout script found no pads. It now takes the
   tallest pads, and only the narrow ones where there are any.

6.8 MIM via stacks
   Strap ends taken from half-nanometre plate centres left a sliver that
   both DRC decks read as a metal 4 spacing error, and via stacks on a
   row's first track sat 0.55 um from the bottom plate (1.2 um needed).
   Strap ends are snapped to the grid inside the plate, and rows with a
   MIM keep a 1 um margin.

6.9 vcm left open
   Jumper detection treated vcm, on two adjacent heads of the ABBA row,
   as an internal link, and LVS found vcm short of two resistor ends. Port
   nets never get jumpers.

6.10 Coupling between signal trunks
   A new spine column opened next to a signal port, so DDCC3's y1 and y2
   trunks ran side by side and coupled notch to low-pass by 8.8 fF. The
   columns next to a signal port are checked before use.

6.11 LVS and resistor length
   LVS merges series strips and compares no body length, so a chained
   layout matched a single-strip schematic. The layout's size table is
   held to the schematic by reading, not by LVS.

6.12 Second floorplan
   DDCC1 and DDCC3 sit spine to spine with the resistor rows above the gap
   between them, and quiet gate nets run on a track just above their
   devices. The X nodes carry 50 fF (notch), 39 fF (allpass) and 40 fF
   (highpass) of extracted capacitance beyond the devices' own, against
   86 fF, 54 fF and 55 fF in the first cut, and the core is 0.31 mm2
   instead of 0.43 mm2. DDCC3's pair A next to its tails put 80 fF on
   notch and gave a 16.9 dB notch at the fast corner on the core alone.
   Above the loads it gives 50 fF and 24.7 dB.

6.13 Extracted core in the whole IP
   With the extracted core in the whole-IP benches, the outputs at code 24
   lose gain above 5 MHz and peak near 50 MHz (at the fast corner the
   notch falls to 0.65 at 20 MHz and rises to 0.81 at 50 MHz, and the
   high-pass reaches 1.34 at 50 MHz, against 0.79 and 0.66 on the
   schematic). The function row gave 0.77 dB at tt and 1.12 dB at the
   fast corner. Longer integrator lead resistors (450 Ohm to 650 Ohm)
   lowered Q but left the gain error at 1.02 dB to 1.06 dB.

   The cause is the wiring on the four pair-source nodes of every DDCC+,
   68 fF to 128 fF each, mostly to the rails. It bypasses Rs above about
   20 MHz, as in note 1.8, so the pairs' transconductance rises there and
   the X loop crosses over at 70 MHz to 90 MHz with almost no phase left.
   The X loop of each cell's extracted layout alone (a scratch copy of
   the xloop method) gives 7 degrees (ddcc) and 12 degrees (ddcc_highpass)
   at the fast corner and -2 and 8 degrees at tt, against 75 to 78
   degrees on the schematic, so the drawn ddcc oscillates on its own at
   tt. With the pair-source capacitances removed from the extracted
   netlist the margins return to 68 and 70 degrees and the outputs match
   the schematic. The wires are long because Rs is one 189 um strip in
   the bottom row and the tails sit two rows above, while pair B (and
   DDCC3's pair A) sit near the top of the block. Interleaving the pair
   trunks brought the gain error to 0.69 dB but kept the dip and the
   peak. The third floorplan (note 6.14) puts the tails and Rs beside each
   pair, and core_xloop holds the extracted loops in the core's own
   configuration. The whole IP on that core is the subject of note 6.21.

6.14 Third floorplan, pair sections
   Rs is now eight chained strips, so both of its ends lie on one side
   (the cells have the chained form in the schematic too, with l = 22.78 um,
   which keeps Rs at 175 kOhm at tt with the seven extra heads). Each input pair sits in a section: its tails and Rs in a
   row drawn upside down under the pair and its Rs capacitor, with the
   strips of both rows facing one channel. The pair-source nets stay on
   that channel and have no trunk. Each pair-source node carries 26 fF to
   27 fF of extracted capacitance, against 68 fF to 128 fF. About 10 fF of
   that is the p-well's junction to the deep n-well and 2.8 fF lies across
   Rs. The rest, 4 fF to 8 fF to vss and 5 fF to 7 fF to the fold, gate
   and tail nets, is the devices' fringe and the channel's tracks. The
   X loops of the extracted core hold 65.9 degrees or more at the three
   corners (core_xloop), and the core is 0.209 mm2.

6.15 Source net in the gate channel
   The first sections still left 40 fF on each pair-source node. The dummy
   fingers inside each isolated unit had their gates on the source, so
   the source net also had a track in the gate channel and a trunk to
   join it. The dummies now stand in p-wells of their own, tied to vdd in
   the cell, at the ends of each A B B A group. Each unit's well lost two
   fingers, so its junction to the deep n-well fell by about 5 fF.

6.16 Stubs of two rows in one channel
   Stubs of the two rows of a section met on one track 55 nm apart, or
   passed each other, and gave 30 metal 1 and 2 via spacing errors. The
   lower row of a section is shifted left until every such pair of stubs
   is 0.46 um apart.

6.17 Mirror node of ddcc_highpass
   With the pair nets short, DDCC3 kept only 61.5 degrees at the slow
   corner (69.9 on the schematic). Removing the wiring of one net at a
   time from the extracted netlist gave 9.7 degrees back for the mirror
   node (27 fF) and 2.3 for halving the pair nodes, and with the mirror
   track lowered, 5.2 for halving the fold nodes. The mirror gates ran up
   to a track above the 30 um degeneration strips of their own row. The mirror track now runs just above its devices, and
   the fold, mirror and cascode rows lie next to each other with the long
   resistors in the bottom row. The mirror node carries 11.6 fF and the
   fold trunk 162 um instead of 308 um, and DDCC3 holds 64.5 degrees at
   the slow corner.

6.18 X nodes of the third floorplan
   The first sections raised notch and all-pass to 57 fF and 46 fF. x and
   z ran on neighbouring tracks, the load resistors made the load row
   tall, and the all-pass track lay five tracks below the upper tier that
   alone uses it. Signal tracks now get an empty track between them, x
   has no neighbouring track or trunk, the trunk pitch is 1.4 um, the load
   and fold-source resistors sit in the bottom row and the all-pass track
   is the nearest to the upper tier. notch, allpass and highpass carry
   45.6 fF, 34.6 fF and 38.5 fF.

6.19 X loop taken at y1
   For the low-offset ddcc, H/(1 - H) taken at y1 gave 59 degrees at the
   slow corner, while a loop broken at the xm4 gate gave 85 degrees (5 uA
   bias, schematic). y1 and x drive opposite sides of the fold, and above
   the slow mirror's pole the common-mode part of the pair currents
   reaches the drive node through fold_out alone, which a y1 drive counts
   with the wrong sign. Taken at y2, the side of x, the estimate is within
   1 to 5 degrees of the broken loop at the three corners, so core_xloop
   drives y2 of each DDCC+. xloop still drives y1. For the installed ddcc
   both agree within 3 degrees (DDCC1 reads 1 to 4 degrees lower in the
   core, where it also drives DDCC3's y1 gate).

6.20 Operating point of core_notch with the low-offset ddcc
   With the low-offset ddcc, core_notch accepted no operating point at any
   corner, on the schematic core as on the extracted one. Its DC equations
   hold stable latched solutions with low-pass and band-pass near opposite
   rails, and the core alone has no hold to keep the filter out of them.
   The bench now has a hold of its own (two sources that tie low-pass and
   band-pass to vcm while a bench signal is high and carry no current
   otherwise) and the powered-up fallback of note 2.10. With the
   low-offset ddcc it gave 26.9 dB, 22.0 dB and 32.8 dB at tt, slow and
   fast on the schematic and 31.2 dB, 22.4 dB and 22.3 dB extracted, with
   forcing currents of 0.44 nA or less. The installed ddcc takes the
   normal path.

6.21 Whole IP on the third floorplan
   With the redrawn core listed in the whole-IP configuration and the
   480 Ohm leads of note 2.13, the X loops in the IP held 76.9, 69.9 and
   72.8 degrees (xloop) and the calibration reached 1.017 MHz, 1.016 MHz
   and 1.014 MHz with Q of 2.05, 2.00 and 2.08 at tt, slow and fast. The
   full sign-off of that commit (c284b38, run S7) then failed three ways.
   After the overload burst at the slow corner the filter stayed on its
   stable latch (recovery 0.003), at the slow corner the filter drifted
   onto the latch after the calibration's tone and strobe stopped
   (low-pass 0.13 V, band-pass at VDD), so the final AC had no accepted
   operating point, and 2 of the 50 offset samples latched at power-up
   (phase error 1.50 rad at 3 sigma). The whole-IP benches therefore went
   back to the schematic core. The cause is the stable latch of note 2.10,
   which the drawn core's extra lag and capacitance make easier to reach,
   and the fix is the same circuit that removes or releases the latch.

6.22 Whole IP on the extracted core
   With the latch removed (note 2.14) the whole-IP benches simulate the
   extracted core, which now holds ddcc_allpass for DDCC2 and measures
   237,400 um2. The overload burst, the calibration and the latch bench
   recover at the slow and fast corners where run S7 had failed. With the
   350 Ohm integrator leads the five-output gain error was 0.32 dB, 0.51 dB
   and 0.92 dB at tt, slow and fast (outputs bench), with 420 Ohm it is
   0.30 dB, 0.74 dB and 0.69 dB, so the leads are 420 Ohm. The slow corner,
   whose followers lag least, rises as the lead grows.

7. Crossings
------------

Each block's shortest bench and the calibration ran once at four crossing
corners with ``make crossings`` on 2026-12-26, with the cells of commit
ae76437 (block benches on the schematic cells, the calibration and the
in-IP X loops on the extracted core). The corners are the cold low-RC
crossing (ss, 1.62 V, -40 C, low R and C), the hot high-RC crossing (ff,
1.62 V, 85 C, high R and C) and passives against transistors (ff, 1.98 V,
27 C, high R and C, and ss, 1.62 V, 27 C, low R and C). The table below gives the figures.

==========================================  ===========  ===========  ============  ===========
Figure                                      cold low RC  hot high RC  fast high RC  slow low RC
==========================================  ===========  ===========  ============  ===========
X loop margin, worst of eight (deg)         64.9         71.8         72.3          66.9
X error, worst pair (%)                     5.32         4.30         4.57          3.33
abs(Iz/Ix), worst cell                      1.0029       1.0040       1.0025        1.0033
Z resistance, DDCC1 and DDCC2 (MOhm)        1.18, 1.02   1.26, 1.06   2.85, 2.86    0.89, 0.73
Cx, largest (ddcc_allpass) (fF)             174.6        165.0        150.2         180.5
bias output (uA)                            6.11         4.16         4.27          6.08
bias settling, worst ramp (us)              4.8          4.7          5.1           3.7
largest trim step (%)                       1.74         1.82         1.81          1.73
trim range C(63)/C(0)                       2.10         2.14         2.14          2.09
comparator delay (ns)                       2.14         1.84         1.17          2.33
calibrated code (AC search)                 56 (56)      2 (2)        3 (4)         53 (52)
calibrated f0 (MHz)                         1.001        1.008        1.026         0.997
Q at the calibrated code                    1.85         2.08         2.02          1.90
lowest all-pass, notch in the search (V)    0.90, 0.83   0.83, 0.84   1.09, 1.08    0.91, 0.85
==========================================  ===========  ===========  ============  ===========

Every block works at the crossings, and calibration lands within 1 code of
the AC search with f0 within 2.6 % of 1 MHz. The bank keeps 2 codes of
margin at the low end (code 2 at the hot high-RC crossing) and 7 at the
high end. The worst X loop is DDCC3 inside the IP at the cold low-RC
crossing. The X error misses the project's own limit here as at the main
corners. The Z output resistance falls to between 0.73 MOhm and 1.26 MOhm
at three of the four crossings, below the project's 1.5 MOhm, because the
bias current follows 1/R upward, and at 85 C the output conductance rises,
while the Z cascode and load keep their sizes. ddcc_allpass, whose stage
carries 1.5 times the current, is the lowest. Both stay listed in
signoff/pending.
