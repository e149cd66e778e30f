.. ==========================================================================
.. design_review.rst  review findings and their covering tests
.. ==========================================================================

Design review of aldquad
========================

1. First review of the plan
---------------------------

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan. Each finding was worked by hand through a concrete
case. The table below gives the failing case, its severity, the fix, and the
test or run in this project that covers it. Rows and benches are those of the
sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Z copies the X-node capacitance current, so each Cx adds Cx/C to its
       integrator (Cx3 four times). With 0.5 pF loads Q fell to about 1.0
       and the notch to 6 dB.
     - serious
     - R = 10 kOhm, R3 = 40 kOhm, C = 8 pF at code 24. X outputs drive one
       gate (20 fF), Z outputs 50 fF. Compensation at an internal node.
       Cx3 under 60 fF, Cx1 and Cx2 under 80 fF.
     - ``ddcc_transfer`` (Iz/Ix magnitude and phase at 1 MHz with the real X
       load, Cx), rows ``function_tt``, ``function``, ``notch_depth``,
       ``q_bp`` with the stated loads. The model row ``model_f0`` comes with
       the model.
   * - R2
     - A weak-inversion input pair saturates near 0.11 V to 0.15 V at
       -40 C, while DDCC3 sees +/-0.46 V. The calibrated f0 moves to
       1.47 MHz and THD reaches 4 %.
     - serious
     - Split tails with a res_high_po resistor between the sources, linear
       range It·Rs of at least 0.5 V.
     - ``ddcc_range`` at tt and slow (X error printed for each pair to
       +/-0.46 V), row ``thd_bp`` at the slow corner, ``cal`` at slow.
   * - R3
     - At the slow corner lp and highpass span 0.65 V to 1.55 V against a
       0.71 V to 1.50 V window.
     - serious
     - Isolated p-well inputs with body tied to source, tails near 4 UT,
       degenerated PMOS sources, VCM = 0.67 VDD. 2 % compression is allowed
       at calibration peaks.
     - ``ddcc_range`` at slow, ``cal`` at slow. The range bench at the
       high-RC 85 C and low-RC -40 C crossings has not been run yet.
   * - R4
     - Without a cascode Z has about 1 MOhm, so Q fell to 1.55 and the
       notch to 12 dB.
     - serious
     - Cascoded Z with at least 1.5 MOhm at VCM at every corner.
     - ``ddcc_transfer`` (Z output resistance over VCM +/-0.2 V and
       +/-0.46 V), rows ``notch_depth`` and ``q_bp``.
   * - R5
     - One inverter per trim bit reverses the code, so the SAR runs to
       code 0.
     - serious
     - Two inverters per bit, so a 1 adds capacitance.
     - ``trim`` (rows ``trim_monotonic``, ``trim_range``, ``trim_step``),
       row ``cal_code`` (final SAR code within two codes of the code that
       AC alone picks).
   * - R6
     - PMOS sources in weak inversion gave 10 mV to 15 mV sigma of
       band-pass offset, and the comparator kickback 5 mV.
     - serious
     - X and Z biased at 1.25 times peak current, degenerated PMOS sources,
       the kit's Avt in the budget, C2 three times larger.
     - ``offset`` (row ``phase_err`` over 50 samples, comparator and
       band-pass parts printed apart). The row is not met yet: the
       band-pass offset is 31 mV sigma, set by fold-source and tail
       mismatch that the budget left out. ``kickback`` prints the
       band-pass and reference steps at the strobe and the residual before
       the next edge.
   * - R7
     - The SAR sampled cmp on the strobe edge that fires the comparator.
     - moderate
     - SAR on the falling strobe edge, SR latch holding the decision.
     - ``sar`` (cmp edges moved around the strobe), ``cal`` at the fast
       corner. The flow's constraint on cmp comes with the flow script.
   * - R8
     - At Q = 1.7 the f0 budget reached 5.05 % at the slow corner.
     - moderate
     - Design target for Q of 1.85 to 2.15. Corner and 3 sigma budgets kept
       apart.
     - ``cal`` at slow (rows ``cal_f0``, ``q_bp``). The high-RC 85 C
       crossing and the datasheet's f0 error table come later.

2. Second review of the plan
----------------------------

A second reading of the plan found four more cases. Each held for the plan,
and the table below gives its fix and the test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - S1
     - The X and Z outputs source far less than they sink, so a power-up
       from discharged capacitors could leave band-pass at VDD and
       low-pass at VSS, a state that the tone does not release.
     - The case held in simulation. A hold input, high with reset, shorts
       the bias inputs of the three filter DDCC+ and ties low-pass and
       band-pass to vcm, so every input starts inside its range. The
       calibration bench starts from a supply ramp with every node at 0 V.
       Each DDCC+ now limits its sink current to about the source current.
     - ``cal`` (power-up from 0 V), row ``overload_recovery``. A
       sink limiter in each DDCC+ makes the filter recover from a 1.4 Vpp
       burst at tt and slow; the fast corner is still open.
   * - S2
     - Reset could be released before the bias settles, so the first SAR
       bits were decided on an unsettled filter.
     - rst_n must stay low for at least 25 us after the supply passes
       90 %, which covers the 20 us bias settling limit and the filter.
       The hold input of the top falls with it.
     - ``cal`` releases reset at exactly that time after a supply ramp.
   * - S3
     - No row held the trim range or the 2.5 % step, so a dead bit passed.
     - Project rows on the transistor trim bank over all 64 codes at every
       corner.
     - Rows ``trim_step``, ``trim_range``, ``trim_monotonic``.
   * - S4
     - Error rows with only a maximum passed a large negative error.
     - gain_err_db is the largest absolute error over the outputs and
       their passband points. f0_err_pct is defined the same way over codes
       for the model.
     - Tests of the gain error with a negative error larger than the
       positive one, in both orders. The model comes later.

3. Findings of the design work
------------------------------

The first cuts turned up two faults of the plan itself. They are given
below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - D1
     - The beta multiplier's current goes as 1/(mu·Cox·R^2) and falls
       30 % at the slow corner. The X stages clip on the calibration tone,
       and calibration ended 4 codes off with f0 at 1.069 MHz.
     - First a threshold-referenced (VGS/R) core, which departed from the
       beta multiplier that the specification names. Now the beta
       multiplier is the reference again, and a VGS/R branch of the
       filter's own res_high_po is summed onto its outputs (R9 below).
     - ``startup`` (``ibias_r_ratio`` printed at every corner), ``cal`` at
       the slow corner.
   * - D2
     - With the tone referenced to vcm the filter loads vcm with about
       -100 uS above f0, and the follower's inductive output oscillated
       with it near 10 MHz.
     - 1.5 kOhm in series with 30 pF on vcm.
     - ``outputs``, ``cal`` and ``overload`` at every corner.

4. Review of the revised plan
-----------------------------

The first cut met its typical-corner rows and calibrated at all three
corners, but left the decision phase error at 0.54 rad and departed from the
beta multiplier. The plan was revised, and one reviewer who had no part in
it worked cases through the revision by hand from the specification, the
revised plan and the first-cut netlists. The table below gives each finding
and the test or run that covers it in this project.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - Class-A X and Z stages sized for a plain beta multiplier's
       slow-corner current (0.70 of typical) bring the supply current to
       385 uA to 410 uA at tt. Sized for tt instead, the all-pass clips at
       the slow corner.
     - serious
     - The beta multiplier with its start-up stays the reference, and a
       VGS/R branch of the filter's own res_high_po is summed onto its
       output, so the current follows 1/R and not T.
     - ``startup`` (reference and output current, ``ibias_r_ratio`` at every
       corner and four crossings), row ``idd`` at tt, ``cal`` at slow.
   * - R10
     - 1 mV of Z-to-X error times R needs about 550 um2 of Z load and
       170 fF of Cx at the slow-corner low-pass peak.
     - serious
     - The allocation gives the Z-to-X error 2.0 mV and takes it back from
       the input devices and tails.
     - ``offset_share`` (Z-to-X share printed), row ``phase_err``. Not met
       yet: the redesigned ddcc was not installed (design notes 2.5).
   * - R11
     - With code 32 in reset, trim plates that were never switched float
       near 1.04 V, and the first turn-on of bit 4 steps low-pass and
       band-pass by -0.25 V, which takes the all-pass below the ddcc range.
     - serious
     - Code 63 while rst_n is low, 32 when the search starts.
     - ``sar`` (code 63 in reset, 32 from the releasing edge), ``cal``
       (lowest all-pass and notch levels printed) at every corner and at
       the crossings.
   * - R12
     - DDCC3's lowest input gates reach 0.655 V at Q = 2.15, below the
       0.66 V floor, and the first cut shows 4.8 % X error on pair A at the
       slow corner.
     - minor
     - Wider input devices in ddcc_highpass.
     - ``ddcc_range`` at slow and ``thd`` at slow. The wider inputs failed
       the loop and are not built (design notes 1.13).
   * - R13
     - R1 against R2 sets the notch. Single 1 x 29.6 um units give 5.5 % at
       3 sigma (25 dB), so the 30 dB stretch row is out of reach.
     - minor
     - More resistor area, in the kit's widths.
     - R1 and R2 are two 1.41 x 20.5 um units each in a common-centroid row
       (2.4 times the first area). Rows ``notch_depth``,
       ``notch_depth_30`` (stretch) and ``core_notch_depth``.
   * - R14
     - An AC bench measured a latched operating point (band-pass gain
       0.002) and printed f0 and Q as if measured.
     - serious
     - Every AC bench checks the operating point that its own analysis
       used on low-pass, band-pass, notch, all-pass and high-pass (within
       0.25 V of vcm) and fails with a clear message otherwise.
     - ``outputs``, ``notch``, ``thd``, ``idd`` and ``cal`` through their
       post scripts, and tests with clipped, missing and garbled
       operating-point listings.
   * - R15
     - The signal-ground follower's stability was shown against resistors
       and 0.1 pF, while its real load is the filter (about -100 uS on vcm
       from 1.5 MHz to 40 MHz) and the damping network.
     - serious
     - The follower's loop gain is measured inside the whole IP with the
       filter biased, at every corner.
     - ``xloop`` (fifth loop, the follower inside the IP, AC current
       injected on its input net), row ``x_loop_pm`` at every corner.

5. Review of the ddcc redesign
------------------------------

The ddcc cell was redesigned for the decision phase error. Before it was
built, a sizing plan made from one-sigma steps on each device group was
reviewed by one reviewer who had no part in it, with the specification and
the revised plan only. The reviewer worked the slow and fast corners by hand
and with operating-point runs of the proposed fold stack. The plan was then
changed as the table below gives. The changed design met its offset in
scratch runs but was not installed (design notes 2.5), so the rows below
are covered only where a row names a bench that runs on the product.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A 40/10 fold source on 0.20 V of degeneration needs VSG = 1.47 V at
       12 uA at ss, 1.62 V, -40 C, which puts its gate below VSS.
     - serious
     - Fold sources about 80/5 on 0.10 V, PMOS cascodes with the body on
       the source.
     - The design was not installed. The fold stack of the second attempt
       kept every device saturated at the three corners in scratch runs.
   * - F2
     - The supply-tracking cascode bias left the fold sources with 76 mV of
       VSD against a 0.23 V saturation voltage at the slow corner, and the
       X loop loses about 22 degrees with a fold source in triode.
     - serious
     - As F1, with the fold stack's headroom checked at every corner.
     - As F1.
   * - F3
     - A fold-source gate bias taken from a resistor to VSS carries
       (VDD - VSG)/R, 6.4 uA at the slow corner against 7.3 uA of tails, so
       the cascode current goes negative.
     - serious
     - Every gate bias whose current must follow 1/R stays on a sink fed
       from the bias input.
     - As F1. The fold-source gates sit on a sink fed from the bias input.
   * - F4
     - Per-cell bias branches of 17 uA on three ddcc instances bring the
       supply current to 397 uA at tt.
     - moderate
     - Bias branches of 1 to 2 uA each.
     - Row ``idd``.
   * - F5
     - A 30 MHz X loop crossover raises Q to 2.31 (limit 2.3) unless the
       integrator lead resistors are changed.
     - moderate
     - Crossover kept near 45 to 50 MHz at tt.
     - Rows ``x_loop_pm``, ``q_bp``, ``function``.
   * - F6
     - X and Z stages at 30 uA give 1.42 MOhm of Z output resistance.
     - moderate
     - X and Z cascodes at L = 1.
     - Row ``ddcc_zout``.
   * - F7
     - The cascode bias replica runs at 1.66 uA at the slow corner against
       4 uA in the cascodes, so the fold nodes sit up to 32 mV low.
     - minor
     - Replica sized for the cascode density at the slow corner.
     - As F1.
   * - F8
     - The offset estimate assumed 48/1 inputs, which give Cx = 91 fF.
     - minor
     - The estimate is quoted for the sizes built (24/1 inputs).
     - ``offset_share``, row ``phase_err``.

The reviewer also found that the allocation of the plan counted Avt per
pair, while the kit applies it to each device, so an input pair's share is
sqrt(2) larger than the allocation assumed. The budgets that held were the
offset arithmetic (up to 3.6 mV sigma per ddcc meets the row), the
cancellation of the signal-ground buffer's offset, Cx with 24/1 inputs and
the single operating point of the resistor-ended bias replicas.

6. Review of the power-up hold change
-------------------------------------

The redesigned ddcc settles its bias nodes 2 us to 3 us after its bias
input appears, later than the top's 3 us release of low-pass and band-pass,
so the hold was to stop unbiasing the three filter DDCC+ and only tie the
two integrating nodes to vcm. Two smaller changes went with it: the PMOS
fold cascodes with their bodies at VDD, and a retuned vcm damping network
for the follower's margin. One reviewer who had no part in the changes
reviewed them before they were built, by hand and with scratch transients
and operating points at nominal corners without mismatch. The table below
gives the findings. The changes were then built with the redesigned ddcc,
which was not installed (design notes 2.5), so the hold and the damping
network of the product are those reviewed in section 4, and the covering
runs named below are the scratch runs of that build.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - With the filter DDCC+ biased during hold, the held operating point at
       ss, 1.62 V, -40 C has vcm at 0.106 V, because the follower sources
       about 48 uA while three DDCC+ with inputs below range sink up to
       42 uA at each X and Z. The filter latched after release.
     - serious
     - The bias shorts stay, gated by hold and a low vcm (a detector with
       0.16 V to 0.19 V of hysteresis), so the held solution with vcm
       collapsed no longer exists at DC.
     - Held operating point proper at tt, slow, fast and both RC
       crossings. ``offset``, 50 samples through the cold start, none
       latched.
   * - G2
     - vcm overshoots to 1.79 V (tt) and 1.97 V (fast) on 1 us to 2 us
       ramps and settles 7.5 us to 10 us in.
     - minor
     - None while the hold lasts at least 25 us after the supply passes
       90 %. The datasheet states that limit.
     - Bench ``cal`` at every corner.
   * - G3
     - The held supply current equals the operating current (378 uA at tt
       against 123 uA), and the inrush peak rises to 692 uA at tt.
     - minor
     - Documented.
     - Row ``idd``.
   * - G4
     - The redesign draws 378 uA at tt against the 400 uA limit.
     - moderate
     - The fold-gate branch stays at 6 uA, since 2 uA to 4 uA left no
       operating point at the slow corner, and the 22 uA margin is
       accepted.
     - ``idd``: 378 uA at tt.
   * - G5
     - The follower's loop in the IP falls to 49 degrees at tt, because the
       mirror's doublet near 3 MHz sits on the damping network's pole and
       zero. A shorter mirror would cost about 0.6 mV of offset per ddcc.
     - serious
     - Built instead: the damping resistor raised to 4.05 kOhm, which
       gave 78 degrees at tt where 60 pF gave 59.9.
     - ``xloop``: the follower in the IP at 78.3, 68.6 and 73.4 degrees
       at tt, slow and fast.
   * - G6
     - The X loop crosses over at 23.5 MHz at tt, below the 45 MHz to
       50 MHz of F5. The lag at 1 MHz is 1.17 degrees against 1.23 degrees
       installed.
     - moderate
     - F5 is restated as the lag at 1 MHz.
     - Not enough: the X follower peaks 8 % at 5.2 MHz, and ``function``
       gave 1.09 dB at tt and 1.95 dB at fast, one of the reasons the
       cell was not installed.
   * - G7
     - At the slow corner the pcas sink keeps 0.111 V against a 0.042 V
       saturation voltage, and the fold sources 0.204 V against 0.118 V.
     - minor
     - None. The fast corner at 1.62 V is checked as well.
     - Bench ``ddcc_range`` at every corner and the crossings.

The budgets that held were the calibration time (the hold adds no delay
before the SAR's first decision, so six decisions still end near 51 us),
the 25 us hold against bias settling (at least 15 us to spare at every
corner and ramp run), code 63 in reset (no step at release) and the fold
stack's headroom at the slow corner with the cascode bodies at VDD.

7. Review of the latch removal
------------------------------

The filter's stable latch (design notes 2.14) was to be removed by giving
DDCC2 its own cell, ddcc_allpass, with an X and Z stage of 1.5 times the
current of ddcc. One reviewer who had no part in the change reviewed that
proposal before it was built, with scratch benches at nominal corners on
the schematic core, and a second reviewer then reviewed its revision, which
added the vcm detector. The table below gives both reviews' findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At ss, 1.62 V, -40 C a state with low-pass and band-pass near VSS
       and vcm at 0.31 V does not recover. R1, R2 and R3 draw about 42 uA
       from vcm, more than the follower sources, and the larger sink of
       DDCC2 is the increase. The installed design returned vcm to 1.08 V
       from the same state, but stayed on its old latch.
     - serious
     - A vcm detector acts as the power-up hold while vcm is low
       (design notes 2.15).
     - ``latch``: row ``latch_release_vcm_low`` at every corner.
   * - L2
     - The Z output resistance of the first cut, scaled in width alone,
       is 1.26, 1.31 and 1.15 MOhm at tt, slow and fast, below row
       ``ddcc_zout``.
     - moderate
     - Loads of 270/4 (design notes 1.15).
     - ``ddcc_transfer`` at every corner.
   * - L3
     - idd rises by 22.4 uA to 376.4 uA at tt. With the low-offset ddcc of
       design notes 2.5 the sum would be about 400 uA.
     - moderate
     - Accepted at 384 uA (S9) with the detector and the 6 uA bias diode of
       ddcc_allpass. The low-offset ddcc is not installed.
     - ``idd`` at tt.
   * - L4
     - Cx of DDCC2 is 88.7 fF at tt against a budget of 80 fF, and its Z
       drain adds about 27 fF on low-pass.
     - minor
     - The budget is restated: the loads of L2 take Cx2 to about 160 fF,
       which the notch depth and the function rows still meet. The model
       must take DDCC2's own Cx, Cz and Gz.
     - ``notch`` over 50 samples, ``outputs`` at every corner.
   * - L5
     - The benches xloop, ddcc_transfer and ddcc_range and the cal bench's
       cell list leave the new cell out.
     - minor
     - Each now covers ddcc_allpass.
     - ``xloop``, ``ddcc_transfer``, ``ddcc_range``, ``cal``.
   * - M1
     - With hysteresis fed back from the detector's output into its input
       stage, the whole IP has no DC solution at the slow corner, and
       ``xloop``, ``thd`` and the final AC of ``cal`` get no value there.
     - serious
     - The detector has no hysteresis. Its threshold is 0.70 V to 0.78 V,
       and the forced collapse still recovers without chatter.
     - ``xloop``, ``thd`` and ``cal`` at the slow corner.
   * - M2
     - A vcm fault during the calibration unbiases the filter while the
       SAR decides, and the code ends wrong with nothing to show it (code 7
       instead of 8 at the slow corner, vcm pulled low at 48 us).
     - minor
     - None in the circuit. The calibration must be run again after a vcm
       fault, as the top cell's comment and the README state.
     - Scratch calibration run with a vcm pull.

The checks that held were the detector's thresholds against normal vcm and
against the collapsed vcm at every corner and crossing run, the absence of
false firing in the overload burst, in the calibration and after the
power-up release, the release order of bias and integrating nodes, the X
loop margin and current transfer of the new cell, and recovery from both
integrating nodes at one rail.

8. Review of the X loop change
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - Inside the IP, vcm's impedance near 40 MHz cost DDCC1 and DDCC2
       their X loop margin at slow.
     - serious
     - Drive-node networks, 820 Ohm damping; review findings in design
       notes 2.17.
     - ``xloop``, ``x_loop_pm``.
