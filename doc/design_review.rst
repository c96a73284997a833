=========================
Ovesta design review
=========================

1. Findings
===========

Each finding below was worked through the plan by reviewers who had no part in
it, by hand calculation on concrete cases, before any circuit was designed. The
plan was then changed as the fix column says. The last column names the test
or run that covers the finding, or says that none exists yet; every finding
without one has a row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Band search compared the divided count with N x 128, which reads "too
       slow" at every step, so N = 6 and 7 never lock.
     - high
     - Compare with 128 for every N, bisect, then check the neighbour band.
       Fail calibration when the nearest count is more than the DAC
       half-span away.
     - None yet: the band search logic is not built (pending
       ``pll_control``). The loop bench's own preset bisects the transistor
       ring the same way (``bench/loop.py``).
   * - 2
     - A single gear shift from k = 2 to 7 left 1.5 LSB of frequency error
       that outlasted the transistor run.
     - high
     - Gears 2, 4, 5, 6 and the locked gear, four sign reversals each. The
       loop bench starts in gear 5 within 2 LSB.
     - The ``loop`` bench starts in gear 5 from an interpolated code. The
       gear schedule and the model's ``lock_time`` row are not built yet.
   * - 3
     - The model took the next error as (1 - beta) e for both signs; a
       lagging start decays as e / (1 + beta), 15 to 32% apart over 64 cycles.
     - high
     - The model finds where each pulse ends. Beta at most 0.35. The loop
       bench's step is the lagging one.
     - The ``loop`` bench starts with the divided clock lagging by 1 ns. The
       model and the ``model_agreement`` row are not built yet.
   * - 4
     - Lock on transistors asked for a phase error within 10 ps of zero, which
       a loop with a 12 ps sampler offset never meets.
     - high
     - Lock is a deviation of at most 10 ps from the last 32 cycles' own mean,
       with that mean within 25 ps. The mean is printed.
     - ``bench/lock_report.py`` and ``bench/loop.py`` apply this rule; its
       unit tests are in ``tests/test_waveform.py``. The check against the
       detector bench's offset waits for the detector bench.
   * - 5
     - 530 devices at 3.8 ms per device and simulated nanosecond for 1.5 us
       took 58 minutes a corner.
     - high
     - 360 devices, a 20 ps step, at most 1.2 us, and the two-run form if the
       deck still exceeds 30 minutes.
     - The ``loop`` bench prints ``devices`` and ``loop_seconds``.
   * - 6
     - An ``rhigh`` bias resistor swung the bias current from 0.26 to 5.6 of
       typical at the crossings.
     - high
     - ``rsil``, whose temperature coefficient cancels the mobility term. A
       5-bit bank covering 750 to 1350 MHz at every corner and crossing.
     - The ``bias`` block bench prints the unit current over temperature. The
       crossings runs and the range rows are not run yet.
   * - 7
     - An extracted ring at 0.5 of its schematic misses 1000 MHz.
     - high
     - The wire-loaded schematic reaches 1350 MHz at every corner; the layout
       measures its ratio and re-centres the bank.
     - The ``ring_tune`` block bench. The ring layout, its configuration of
       kind analog and ``range_high`` after extraction are not built yet.
   * - 8
     - At full scale the delta-sigma carry wrapped the DAC code to 0.
     - high
     - Saturate at 1023 with a zero fraction, and clamp the output.
     - The Icarus test of the integral path (``make rtl-test``). The
       wrapping-accumulator fault is not built yet.
   * - 9
     - At beta = 0.40 pump mismatch alone took the whole spur budget, and a
       25 ps sampler-to-PFD gap gave -34.9 dBc.
     - medium
     - Budget at beta = 0.35: pump mismatch 3% over a reset of at most 150 ps,
       gap at most 5 ps.
     - The ``charge_pump`` and ``pfd`` block benches print the mismatch and
       the reset width. The detector bench and the ``reference_spur`` row are
       not built yet.
   * - 10
     - Phase margin budgeted at a noisy loop's timing error leaves 48 to 53
       degrees at the noiseless error.
     - medium
     - Evaluate at the noiseless error, locked gear 8, D from the RTL.
     - None yet: the model and the ``phase_margin`` row are not built.
   * - 11
     - A bank linear in capacitance overlaps by 5.9% at its top pair.
     - medium
     - Each band spans 20% over the DAC; the largest bank step is about 7%.
     - The ``ring_tune`` block bench. The ``band_overlap`` row is not built.
   * - 12
     - The unfiltered tail gate line adds 3 to 4 ps of jitter.
     - medium
     - RC filter on the gate lines below 100 kHz.
     - The ``bias`` schematic has the filter. The jitter table by source is
       not built yet.
   * - 13
     - The pipeline counted three cycles of latency while the plan said two.
     - medium
     - Retime at k+1; accumulator, delta-sigma and DAC register at k+2.
     - The Icarus test of the integral path counts the latency.
   * - 14
     - The sampled loop's bandwidth at beta = 0.40 is 10.4 MHz, not 8 MHz.
     - low
     - Beta at most 0.35.
     - None yet: the ``bandwidth`` row is not built.

2. Second review
================

A second reading of the plan against the specification raised the cases
below. Each is entered as it held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2-1
     - ``pump_enable`` reached no analog block, so a band search at 830 MHz
       ran with the PFD and pump pulling the ring towards 1000 MHz, and every
       band within 20% read the same count.
     - high
     - The PFD gets an enable that holds both flip-flops in reset, driven by
       ``pump_enable``.
     - See section 3.
   * - R2-2
     - After band search the pump can hold a static lag of 4.8 ns at beta =
       0.15, so the sampler reads ``div`` high and steps the DAC the wrong way
       for good. An undefined ``div`` duty makes it worse.
     - high
     - ``div`` has a near-50% duty. The integral direction comes from the
       PFD's UP/DN order until the phase error is well inside half a period.
     - See section 3.
   * - R2-3
     - Band search that starts on ``enable`` counts while the filtered bias
       line is still settling, and bisects into the wrong half.
     - high
     - The sequencer waits for the gate line's measured worst-corner settling
       to within one DAC LSB, and the model includes that settling.
     - See section 3.
   * - R2-4
     - With the accumulator saturated, the pump still holds the frequency at
       a 1.6 ns static error, so a count-based ``locked`` stays high.
     - high
     - ``locked`` needs the right count, recent reversals of ``early`` and an
       unsaturated accumulator, and clears when any fails.
     - See section 3.
   * - R2-5
     - The only configuration is of kind models, so the drawn ring would
       never meet DRC, LVS or extraction, and ``range_high`` would be read on
       the schematic.
     - high
     - A configuration of kind analog for the ring with its layout, its LVS
       fault and the range rows; the ``ring`` and ``loop`` benches use the
       netlist extracted in the same run.
     - See section 3.

3. Coverage of the second review
================================

The table gives the state of each case of section 2. A part that is not built
yet carries the rule that it must meet, and the case has a row in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 8 16 76

   * - Case
     - State
     - Coverage
   * - R2-1
     - fixed
     - ``pfd`` has an ``enable`` port (third) that holds ``rst`` high, so both
       flip-flops stay clear; ``pll_core`` brings it out as ``pump_enable``.
       The ``pump_enable`` bench runs the core at band 0 (1048 to 1762 MHz
       over the corners against a 1000 MHz target) with the reference
       running. With the pump disabled the ring kept its open-loop frequency
       to the printed digits at tt, ss and ff, and enabled it was pulled by
       4.3 to 12.2% (schematic). The rows ``pump_disabled_pull`` and
       ``pump_enabled_pull`` of ``signoff/ovesta.toml`` hold both. The sequencer that
       drives ``pump_enable`` low during band search is part of
       ``pll_control``, not built yet.
   * - R2-2
     - not built yet
     - ``divider`` gives ``div`` a 50% duty for N = 6 and 8 and 3/7 for N = 7.
       Rule for ``pll_control``: after band search, and until the phase error
       is inside a quarter of the reference period, the integral path takes
       its direction from the order of the PFD's UP and DN pulses rather than
       from ``early``. The model's cold start must be run at both ends of the
       accepted count window and at beta = 0.15.
   * - R2-3
     - not built yet
     - The ``bias`` bench measures the gate lines' settling after ``enable``
       to 0.2% of the unit current: 20.1 us at tt, and up to 30.4 us at slow
       and cold with 1.14 V (block bench runs, schematic). Rule for
       ``pll_control``: the sequencer waits 35 us after ``enable`` before the
       first count, and the model used by the logic bench includes this
       settling.
   * - R2-4
     - not built yet
     - Rule for ``pll_control``: ``locked`` is set only when the divided count
       over 128 reference cycles is 128, ``early`` has reversed at least four
       times in the last 32 cycles, and the accumulator is neither at 0 nor at
       1023; it clears when any of the three fails. The logic bench needs a
       case with the DAC saturated and the frequency held by the pump.
   * - R2-5
     - not built yet
     - The ring is not drawn yet. When it is, it gets a configuration of kind
       analog with its layout, its LVS fault and the range rows, and the
       ``ring`` and ``loop`` benches use the netlist extracted in the same run.
