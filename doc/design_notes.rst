.. ==========================================================================
.. design_notes.rst  design failures met, causes and fixes
.. ==========================================================================

Design notes
============

Each failure met during the design is kept here with its cause and its fix.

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

2. Filter
---------

2.1 Latched operating point
   The DC equations of the filter have a second solution with band-pass
   near 0.3 V and low-pass near 1.5 V, where the X and Z outputs clip. A
   plain operating point landed on it and every AC bench read a dead
   filter. A transient from power-up settles to the proper state, so the
   AC benches take their operating point from a transient (optran).

3. Bias and comparator
----------------------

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
