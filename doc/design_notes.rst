.. ==========================================================================
.. design_notes.rst  design failures met, causes and fixes
.. ==========================================================================

Design notes
============

Each failure met during the design is kept here with its cause and its fix.
The figures come from the block and sign-off runs of 2026-12-24 that showed
each failure or checked its fix. Figures of the final circuit are those of
run S5, given in the README.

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
   operating point finds the proper state.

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
   with a mean of 11 mV, against about 5 mV in the offset budget, so the
   decision phase error reaches 0.54 rad at 3 sigma. The comparator adds
   only 2.3 mV sigma. Each DDCC+ input offset is dominated by the mismatch
   of its fold sources and split tails divided by the degenerated input
   transconductance (1/175 kOhm): 1 % of the 12.7 uA fold current alone
   is 22 mV. The budget counted only the input devices. Larger and more
   strongly degenerated fold sources and tails are the next step, within
   the fold headroom at the slow corner.

2.6 Overload recovery at the fast corner (open)
   With the sink limiter the filter recovers from a 1.4 Vpp burst at tt and
   at the slow corner. At the fast corner the band-pass stays at 1.77
   times its clean amplitude after the burst. The result changes with the
   350 Ohm integrator resistors (an ideal 350 Ohm recovers), so the state
   is marginal and needs a closer look.

3. Bias and comparator
----------------------

3.0 Beta-multiplier current at the slow corner
   The first bias core was a beta multiplier, whose current goes as
   1/(mu·Cox·R^2). It gave 5.05 uA at tt but 3.51 uA at the slow corner, and
   every DDCC+ current scales with it. The X stages then sourced only 15 uA,
   the all-pass output clipped on the 400 mVpp calibration tone, and the
   calibration at the slow corner ended 4 codes off with f0 at 1.069 MHz.
   The reference is now threshold-referenced: an NMOS holds its own VGS
   across a string of the filter's 10 kOhm res_high_po units, so the
   current follows 1/R within -8 % to +6 % over the corners. A PMOS diode
   above the string leaves no headroom at the slow corner, so a plain PMOS
   senses the string current and an NMOS follower shifts its level onto the
   PMOS gates. Calibration at the slow corner then ends 2 codes from the AC
   answer with f0 at 0.985 MHz.

3.1 Bias did not start at the slow corner
   The release device was as strong as the diode and held off the weak
   long-L pull-up. The release device was cut to 1/8 of the diode, and the
   injector now pulls pbias straight to vss.

3.2 Late start on a slow, cold ramp
   On a 100 us ramp at the slow corner, coupling from pbias lifted nbias by
   0.44 V, which kept the nbias-gated pull-up off until VDD reached about
   1.55 V. A 1 pF MIM capacitor now holds nbias.

3.3 False settling time
   Trapezoidal integration left about 0.15 uA of ringing in the meter
   current after the node voltages had settled. The start-up bench uses
   Gear integration.

3.4 Alternating decisions
   The SR latch loaded the StrongARM decision nodes directly, and its state
   steered the next decision by more than 10 mV. Two inverters on each side
   now buffer the NAND latch.

3.5a Threshold-referenced core, first tries
   A resistor level shift with a sink gated from the reference node had a
   false operating point at 150 uA (positive loop gain about 16). A follower
   sink gated from the reference node relaxed with a 12 us period at the
   slow corner. Start-up injection on the sense node locked the core off at
   tt. A 1.8 pF compensation capacitor left the core ringing (about 35
   degrees of margin at slow). The core now uses a plain res_high_po sink,
   injects on the PMOS gate node and has 7.2 pF.

3.5 Decisions flipped by simulator error
   At the default reltol, decisions flipped at up to 10 mV of input. The
   comparator and offset benches run with reltol = 1e-5.

3.6 First-cut comparator offset
   The strong tail made the latch pair count 0.45 times at the input, and
   the offset was 3.6 mV sigma. A weak tail (W/L 1/1) cuts that to 0.2
   times, and the input devices are 5/1.

3.7 Unequal kickback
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
