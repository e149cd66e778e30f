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
       mismatch that the budget left out. The kickback transient has not
       been built yet.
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

