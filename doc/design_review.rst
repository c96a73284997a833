=========================
Ovesta design review
=========================

1. Findings on the plan
=======================

Each finding below was found by working the plan through concrete cases by
hand calculation, before any circuit was designed. The plan was then changed
as the fix column says. The last column names the test
or run that covers the finding, or says that none exists yet; every finding
without one has a row in ``signoff/pending``. A run named ``BENCH`` is a bench
of ``signoff/ovesta.toml``, judged by ``signoff run`` at tt, ss and ff.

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
       Fail calibration when the counts at codes 0 and 1023 do not bracket
       the target.
     - ``logic`` bench, cases ``calibration_{tt,ss,ff}_n{6,7,8}`` and
       ``calibration_fails_{slow_ring,narrow_span}``; row ``logic_bench``.
   * - 2
     - A single gear shift from k = 2 to 7 left 1.5 LSB of frequency error
       that outlasted the transistor run.
     - high
     - Gears 2, 4, 5, 6 and the locked gear, four sign reversals each. The
       loop bench starts in gear 5 within 1 LSB.
     - ``logic`` case ``gear_schedule``; the model runs the whole schedule
       (row ``lock_time``); the ``loop`` bench starts ``pll_control`` in gear 5.
   * - 3
     - The model took the next error as (1 - beta) e for both signs; a
       lagging start decays as e / (1 + beta), 15 to 32% apart over 64 cycles.
     - high
     - The model ends each pump pulse per sign. Beta at most 0.35. The loop
       bench's step is the lagging one.
     - ``tests/test_model.py`` checks both signs and unequal gains against an
       event-by-event reference; row ``model_agreement`` from the ``loop``
       bench.
   * - 4
     - Lock on transistors asked for a phase error within 10 ps of zero, which
       a loop with a 12 ps sampler offset never meets.
     - high
     - Lock is a deviation of at most 10 ps from the last 32 cycles' own mean,
       with that mean within 25 ps. The mean is printed.
     - ``loop`` bench (``locked``, ``phase_error_ps``) against the ``detector``
       bench's offset at the same corner; ``tests/test_waveform.py``.
   * - 5
     - 530 devices at 3.8 ms per device and simulated nanosecond for 1.5 us
       took 58 minutes a corner.
     - high
     - 360 devices, a 20 ps step, at most 1.04 us, and the two-run form if the
       deck still exceeds 30 minutes.
     - The ``loop`` bench prints its device count and run times.
   * - 6
     - An ``rhigh`` bias resistor swung the bias current from 0.26 to 5.6 of
       typical at the crossings.
     - high
     - ``rsil``, whose temperature coefficient cancels the mobility term, and
       a coarse range. The wire-loaded schematic covered 712 to 1350 MHz at
       every corner and at the four crossings of ``make crossings``, and the
       extracted ring covers 712 to 1050 MHz.
     - Rows ``ring_reach``, ``ring_floor``, ``ring_reach_crossings`` and
       ``ring_floor_crossings`` on the extracted ring, which ``signoff run``
       judges at tt, ss and ff and at -40 and 125 C at 1.14 V with each
       corner's own passives. ss, -40 C with best-case passives and ff, 125 C
       with worst-case passives are reached only by ``make crossings``
       (``bias`` and ``ring`` benches, ``doc/crossings/bias.md``,
       ``doc/crossings/ring.md``).
   * - 7
     - An extracted ring at 0.5 of its schematic misses 1000 MHz.
     - high
     - The ring is drawn (``layout/ring.tcl``) and every bench that uses it
       simulates the extracted netlist. It runs at 0.84 to 0.91 of the
       wire-loaded schematic over bands 0, 16 and 31 at tt, ss and ff.
       Ranges 2 and 3 were raised 11% and 8% so that 1000 MHz at ss
       calibrates four bands inside the fast end
       (``doc/failures/ring-extracted-fast-end.md``).
     - The ``ring`` bench prints the ratio per band at each corner; rows
       ``range_high``, ``ring_reach`` and ``ring_calibration_margin`` on the
       extracted ring.
   * - 8
     - At full scale the delta-sigma carry wrapped the DAC code to 0.
     - high
     - Saturate at 1023 with a zero fraction.
     - ``logic`` cases ``full_scale`` and ``full_scale_held_by_pump``; the
       ``wrapping_accumulator`` fault; ``make rtl-test``.
   * - 9
     - At beta = 0.40 pump mismatch alone took the whole spur budget, and a
       25 ps sampler-to-PFD gap gave -34.9 dBc.
     - medium
     - Budget at beta = 0.35: pump mismatch 3% over a reset of at most 150 ps,
       gap at most 5 ps.
     - Rows ``pump_mismatch``, ``pump_mismatch_crossings``, ``detector_gap``
       and ``reference_spur``.
   * - 10
     - Phase margin budgeted at a noisy loop's timing error leaves 48 to 53
       degrees at the noiseless error.
     - medium
     - Evaluate at the noiseless error, locked gear 8, D from the RTL.
     - Row ``phase_margin`` (``model`` bench, bang-bang gain at the model's
       noiseless rms error).
   * - 11
     - A bank linear in capacitance overlaps by 5.9% at its top pair.
     - medium
     - Each band spans 20% over the DAC; the largest bank step is about 7%.
     - Rows ``band_overlap`` and ``ring_plan_overlap``; the ``ring`` bench
       prints the least span of the chosen bands (33 to 40% in CI with the
       reworked DAC).
   * - 12
     - The unfiltered tail gate line adds 3 to 4 ps of jitter.
     - medium
     - RC filter on the gate lines below 100 kHz.
     - The jitter table by source (``doc/jitter.md``). The filtered bias
       still adds about 5 ps through the mirror's flicker below the filter
       corner (finding J1 below).
   * - 13
     - The pipeline counted three cycles of latency while the plan said two.
     - medium
     - Retime at k+1; accumulator, delta-sigma and DAC register at k+2.
     - ``logic`` case ``latency``; the model counts D from the RTL in Icarus
       (``model/rtl.py``).
   * - 14
     - The sampled loop's bandwidth at beta = 0.40 is 10.4 MHz, not 8 MHz.
     - low
     - Beta at most 0.35.
     - Row ``bandwidth``; the ``pump_mirror`` fault moves it.

2. Findings on the first loop and the changed plan
==================================================

These findings come from the runs of the first closed loop, from the block
benches at the crossings with the real bias, and from a reading of the changed
plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 15
     - With the core's own bias the slowest setting ran at 936 MHz at ff and
       the fastest at 1029 MHz at ss, -40 C, 1.14 V.
     - high
     - Coarse ``range`` on the bias (0.585, 0.896, 1.31 and 1.62 of the unit
       at tt), scaling every tail current together; the ``ring`` bench on the
       real bias and DAC.
     - Rows ``range_low``, ``range_high`` (schematic), ``band_overlap`` and
       the own ``ring_*`` rows at tt, ss and ff and at both temperature ends
       at 1.14 V; the crossings in ``doc/crossings/ring.md``.
   * - 16
     - The loop bench called a slewing loop locked, 4.5 codes off its preset,
       and its 1 ns lag was 864 ps at the detectors.
     - high
     - Preset corrected for the PFD's reset pulses, ``pll_control`` at gear 5,
       lag placed at the detector inputs, lock needs both values of ``early``
       and a net code move of at most 1 LSB.
     - ``loop`` bench at every corner (rows ``lock_transistors`` and
       ``lock_transistors_typical``); ``doc/failures/loop-preset-reset-pull.md``.
   * - 17
     - DAC units of 0.2 x 0.5 um gave a negative carry in 83 of 100 mismatch
       samples.
     - high
     - Unit area for matching; every step positive in each of 10 samples.
     - Row ``dac_min_step_mismatch`` on the rebuilt DAC: 0.804 LSB in the
       worst of 10 samples at tt (met, CI); ``bench/dac_mismatch.py`` gives a
       carry sigma of 0.078 LSB from 100 kit mismatch samples.
   * - 18
     - At ss, -40 C, 1.14 V the DAC's gate-line loop saturated and a one-LSB
       step took 10 ns.
     - high
     - A diode gate line fed by a mirror, in regulation at every corner and
       crossing, and bit switches at 0.7 of their width so that the step
       from 960 to 959 settles in 3.76 ns at ss, 125 C.
     - The rebuilt DAC has no gate line, so ``dac_line_margin`` was removed;
       ``dac_settling`` reads 1.1 to 1.6 ns at -40 and 125 C at 1.14 V at
       tt, ss and ff, and 1.22 to 1.42 ns at the crossings
       (``doc/crossings/current_dac.md``).
   * - 19
     - The output buffer's tail source was in triode at the ring's common
       mode.
     - medium
     - A lower tail current with a wider pair, benched on the ring itself.
     - Row ``buffer_tail_margin``; ``doc/failures/output_buffer-tail-triode.md``.
   * - 20
     - On the bias block's own lines the pump was 6.1% apart at ss, -40 C,
       and its dump follower ran on 40 uA.
     - medium
     - DN from a replica of the UP unit whose drain follows the UP source
       node; the follower carries 1.1 to 1.3 times the pump current.
     - Rows ``pump_mismatch`` and ``pump_mismatch_crossings`` over the four
       ranges and tail 0.5 to 0.85 V, the second at -40 and 125 C at 1.14 V
       with the passives of ss and ff. ss, -40 C with best-case passives and
       ff, 125 C with worst-case passives are reached only by
       ``make crossings`` (``doc/crossings/charge_pump.md``).
   * - 21
     - The sampler's offset moved to -11 ps hot and +25 ps cold at 1.14 V.
     - medium
     - The latch compares ``div`` with ``ref`` itself, with dummies on
       ``div``.
     - ``detector`` bench at the corners and, by ``make crossings``, the
       four crossings (``doc/crossings/detector.md``); row
       ``detector_offset_temperature_ends``.
   * - 22
     - The closed loop took 757 s idle and over 30 minutes loaded at ff.
     - high
     - Deck at most 1.04 us; the bench prints its time.
     - ``loop`` bench run times, recorded in the README.
   * - 23
     - The divider bench's operating point went to NaN at ss, -40 C.
     - low
     - A 1 Tohm shunt on every node in the bench.
     - ``divider`` bench at the four crossings (``make crossings``).
   * - 24
     - From calibration's residual the gear schedule needs about 3 us.
     - high
     - The DAC stage of calibration counts over 1024 cycles, so the residual
       is at most half a 16-LSB segment plus 0.1% with the six DAC bits;
       the model runs the whole schedule from it.
     - Own row ``lock_time_calibration`` (``model`` bench, calibration's
       worst residual of 10.6 to 10.7 LSB, worst over lock codes within
       0.5 LSB of the measured one; 1.77, 2.09 and 1.74 us at tt, ss and
       ff, met), beside the
       specification's ``lock_time`` from the preset starts; logic
       calibration cases check the residual;
       ``doc/failures/loop-calibration-lock-time.md``.
   * - 25
     - A noiseless locked loop can hold ``early`` for 13 to 18 cycles.
     - high
     - Four reversals in 128 cycles for the logic's lock, loss after 128
       cycles without one.
     - ``logic`` cases ``lock_code_*`` and ``loss_of_lock``.
   * - 26
     - The DAC's relative span spreads with alpha, so 20% span and a small
       LSB cannot both hold at a fixed window.
     - medium
     - Span and LSB printed as fractions of the tail current; calibration
       fails unless codes 0 and 1023 bracket the target.
     - ``current_dac`` bench figures; ``logic`` case
       ``calibration_fails_narrow_span``. The span at the lowest alpha is not
       met: 0.432 in range 3 at ss, -40 C with best-case passives and an LSB
       of 5.12e-4 in range 0 at ff, 125 C with worst-case passives (pending
       ``dac_span_alpha``).
   * - 27
     - Sweeping every band at every range costs about 52 minutes a corner.
     - medium
     - CI runs every band at the ranges that calibration picks and three
       bands elsewhere; the full sweep is ``make ring-sweep``.
     - ``ring`` bench run time; ``doc/crossings/ring.md`` section 5.
   * - 28
     - Ranging only ``pbias`` left DN on an unranged ``nbias``.
     - medium
     - One ranged current makes both lines.
     - ``charge_pump`` bench at the four ranges (row ``pump_mismatch``).

3. Second review
================

A second reading of the plan against the specification raised the cases
below. Each is entered as it held for the plan, with its state.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - State
     - Fix
     - Test or run
   * - R2-1
     - ``pump_enable`` reached no analog block, so band search ran with the
       pump pulling the ring.
     - fixed
     - The PFD's ``enable`` holds both flip-flops clear; ``pll_control``
       holds ``pump_enable`` low through calibration.
     - Rows ``pump_disabled_pull`` and ``pump_enabled_pull``; the ``logic``
       calibration cases.
   * - R2-2
     - After band search the sampler could have the opposite sign to the
       PFD and drive the DAC away from lock.
     - fixed
     - The residual is under 0.8% (1024-cycle DAC stage), so at beta = 0.15
       the pump holds under 0.75 ns. After every closing the integral path is
       held for 32 cycles (``PULL_IN``) while the pump pulls the arbitrary
       closing phase in.
     - ``logic`` cases ``cold_start_fast`` and ``cold_start_slow`` at both
       ends of the residual, beta = 0.15 and the worst closing phase: the
       code never moves past its start.
   * - R2-3
     - Band search could start before the filtered bias line settled.
     - fixed
     - The sequencer waits 5000 reference cycles (40 us, register
       ``SETTLE``) after ``enable`` and after each range change; the worst
       measured settling to one DAC LSB is 35.3 us after ``enable`` at ss,
       -40 C, 1.14 V with worst-case passives.
     - ``bias`` bench at the corners and crossings; ``logic`` case
       ``bias_settling`` with the plant's settling.
   * - R2-4
     - A count-based ``locked`` stays high with the DAC saturated and the
       pump holding the frequency.
     - fixed
     - ``locked`` needs the count, four reversals of ``early`` in 128
       cycles and an unsaturated accumulator.
     - ``logic`` case ``full_scale_held_by_pump``.
   * - R2-5
     - With one configuration of kind models, the drawn ring would never be
       held to DRC, LVS or extraction.
     - fixed
     - ``signoff/ring.toml`` of kind analog holds the drawn ring and its
       ``ring_start`` bench, with DRC, LVS and extraction, and the
       ``ring_layout_slip`` fault caught by LVS.
     - ``signoff run signoff/ring.toml`` in CI, with its row
       ``ring_differential_start`` on the extracted ring.

4. Findings of this work
========================

The runs of this stage found the faults below in the plan, beyond those above.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - J1
     - The bias mirror's flicker lies below the gate-line filter's corner
       and reaches every tail source, about 5 ps at tt against the plan's
       1 ps.
     - medium
     - None adopted. Three attempts on the bias's filter and mirror, run
       in copies, gave at best 5.70 ps in all, and the ring's own terms are
       5.33 ps (``doc/failures/model-jitter-budget.md``).
     - Row ``jitter`` (``model`` bench), with its table by source in
       ``doc/jitter.md``; pending ``jitter_budget``.
   * - J2
     - The bang-bang gain taken at the noiseless timing error understates
       the jitter (5.1 against 7.7 ps in the first run).
     - medium
     - The estimate repeats at the gain of its own total until it settles.
     - ``model`` bench (``model/jitter.py``, ``tests/test_jitter.py``).
   * - J3
     - With the real bias on the pump, the PFD's zero moves to +6 to +9 ps,
       so the sampler-to-PFD gap leaves its 5 ps budget.
     - medium
     - The detector bench takes the PFD's zero where the pump's net charge
       into ``tail`` vanishes, which is the point the loop settles on, so the
       gap also holds the pump's UP/DN mismatch over the reset. The gap is
       then +2.6, +5.2 and +0.7 ps at tt, ss and ff.
     - Rows ``detector_gap`` and ``detector_gap_temperature_ends`` at tt,
       ss and ff and at -40 and 125 C at 1.14 V with each corner's own
       passives (pending at ss); the other crossings in ``make crossings``.
   * - J4
     - The plan gave the ``div`` domain's Gray counter no speed, but band
       search runs the ring at up to 2.3 GHz at ff, so the counter sees
       2.3 GHz / 6.
     - medium
     - The SDC times ``div`` at 2.4 ns (the divider's 2.5 GHz limit over 6).
     - ``flow`` bench, row ``setup_slack_slow``.
   * - J5
     - The control logic draws 3.4 mW in the flow's report and 1.7 mW in
       lock at tt, against the plan's 0.5 mW.
     - low
     - Three clock gates and one register fewer (from 6.1 mW). The rest is
       the clock pins of the flip-flops that run in tracking. The 20 mW
       limit holds.
     - ``flow`` bench, ``power_mw`` and ``power_lock_mw``; pending
       ``logic_power``.
   * - J6
     - ``pll_control`` gave the DAC only its binary code, and the
       thermometer lines were decoded in the co-simulation wrapper alone, so
       a chip top would have had to decode them outside the block.
     - medium
     - ``pll_control`` outputs ``dac_msb``, registered in the integral path
       with the code, and the wrapper takes it from there.
     - ``make rtl-control-cosim-check``, the ``loop`` bench and the ``flow``
       bench.
   * - J7
     - The jitter estimate left out the buffers, the divider, the PFD and
       the sampler's input noise, and the model took the sampler offset as
       zero.
     - low
     - ``model/edges.py`` adds their timing noise from edge rates and
       ``.noise``, and the model bench takes the detector bench's gap as its
       sampler offset.
     - Row ``jitter`` and the model rows, ``tests/test_model_edges.py``.
   * - J8
     - At ss, -40 C, 1.14 V with best-case passives the loop bench's opening
       run sets the PFD's DN, because the divider starts with ``div`` high.
     - medium
     - None yet.
     - ``signoff sim bench/crossings.toml loop --corner ss_cold_bcs``;
       pending ``loop_start_dn``.
   * - J9
     - The bring-up software must never wait without a bound for lock.
     - medium
     - ``libovesta`` counts its wait in reference cycles (two a status
       read) and returns a timeout or the calibration-failed code.
     - ``logic`` bench, library cases at N = 6, 7 and 8, failed
       calibration, loss of lock, bad arguments and ``pslverr``.
   * - J10
     - The output buffer's tail was 14 mV out of saturation at ss, -40 C,
       1.14 V with best-case passives on the extracted ring.
     - medium
     - Tail rebuilt as 28 units of 16u/0.3u from a local reference of 4,
       with the same 140 uA.
     - ``signoff sim bench/crossings.toml output_buffer --corner
       ss_cold_bcs`` (5.1 mV), ``output_buffer`` at tt, ss and ff, and the
       ``loop`` bench at tt, ss and ff.

5. Findings on the first release
================================

These findings come from a repeat of CI in a clean clone, from a reading of
the netlists, benches, model, RTL, C library and open list, from the loop
model and the spur measurement worked by hand and on synthetic inputs, and
from the RTL run in Icarus. Findings 42 to 46 come from a reading of the
changed plan. Rows 33 to 37 and 44 to 46 belong to the circuits' next stage
and each has its line in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 29
     - ``.ci/run`` took 83.1 minutes and 7.49 CPU-hours, which a 2-core
       machine can't finish within CI's 120 minutes.
     - high
     - ``loop`` in 64 cycles from a preset of fewer ring runs, the gear
       schedule in ``settle`` on a behavioural ring, the jitter estimate at
       tt alone, every bench cut to what its rows read, and sweeps as make
       targets.
     - Each bench prints its own time (``loop``: ``preset_cpu_seconds``,
       ``loop_cpu_seconds`` and ``cycle_cpu_seconds``; ``model``:
       ``bench_cpu_seconds``, ``measure_cpu_seconds`` and
       ``jitter_cpu_seconds``; ``ring``, ``ring_short`` and ``settle``:
       ``bench_seconds``); the README gives the CI run's wall and CPU time
       from GNU ``time`` with each bench's time (21 min 51 s and 1.83
       CPU-hours in this stage's CI run). Benches over their share are
       listed (``loop_bench_time``, ``deck_time_over_share``).
   * - 30
     - The spur was read from interpolated edge times with no check of its
       convergence, and the ff spur (-53 dBc) was not explained by the
       sampler-to-PFD gap.
     - medium
     - A convergence and floor target, the tones at f_ref / 2 and at the
       delta-sigma's fraction printed beside the spur, and the ff spur's
       source found.
     - ``tests/test_spur.py`` (classes ``Grid``, ``Tones`` and
       ``Fraction``, the grid case against an independent 8-point DFT);
       ``make spur-convergence`` at tt, ss and ff on the 12-unit pump:
       both runs lock at every corner within 0.5 ps of mean phase error,
       the spur moves by -1.18, -2.46 and +0.95 dB and the floors are
       -106.1, -101.1 and -103.8 dBc (pending ``spur_convergence`` for tt
       and ss); the preset's ring runs now take the loop's own 10 ps step,
       whose omission had moved the equilibrium by 3 to 10 ps
       (``doc/failures/loop-spur-step.md``, ``bench/ring_step.py``,
       ``doc/spur_convergence.md``);
       the source of the ff spur, the skew between the pump's UP and
       DN switches during each reset, in
       ``doc/failures/loop-spur-ff.md``, from copies of the ``loop`` decks at
       ff.
   * - 31
     - ``model_agreement`` can't see the integral path: the model with that
       path removed, doubled, reversed or three times as late still reads
       within 20%.
     - high
     - Own row ``integral_agreement`` from the ``settle`` bench's code
       trajectory against the model, which takes the measured
       sampler-to-PFD gap.
     - ``tests/test_integral.py`` (two cycles more latency reads 52.5%,
       twice the integral gain 103%); row ``integral_agreement`` at tt
       (``settle`` bench, met at 8.5% in its own run on the 12-unit pump,
       after the model took the gear step on the RTL's update and the
       pump's measured net charge near lock,
       ``doc/failures/settle-small-error-pull.md``); ``tests/test_model.py``
       ``test_loop_settles_at_the_sampler_gap`` and class ``GearStep``
       (against a register-level reference and ``pll_control`` in Icarus).
   * - 32
     - No known-answer test of the model's tail, decision and DAC noise
       transfers.
     - medium
     - Tests against the closed forms.
     - ``tests/test_transfers.py``, at Ki near zero and Kp = 0.25 for the
       tail, and D = 2 and 4 for the decision and DAC transfers, with
       missing keys and NaN failing. Dropping the 2 pi, f_ref for f_out,
       2^-(k-1) for 2^-k and D + 1 each failed a test when tried on a
       scratch copy.
   * - 33
     - The DAC's carries have a sigma of about 0.85 LSB, so most samples
       hold a negative step.
     - high
     - 63 segments of 16 LSB and 4 binary bits, sigma at most 0.18 LSB.
     - Rows ``dac_min_step_mismatch`` (0.804 LSB worst of 10 samples at
       tt, CI) and ``dac_min_step`` (at least 0.906 LSB at the corners, both
       temperature ends at 1.14 V and the crossings); ``bench/dac_mismatch.py``
       gives a carry sigma of 0.078 LSB from 100 kit mismatch samples of
       one segment.
   * - 34
     - Gate-switched DAC sources give -6.1 to +7.8 fC a step and 1.2 mW
       of overhead.
     - high
     - Static gates on ``pbias``, current steered to ``tail`` or a dump.
     - Rows ``dac_glitch`` (at most 0.33 fC in CI, 0.42 fC at the crossings),
       ``dac_settling`` (1.09 to 1.62 ns) and ``dac_overhead_power`` (0.433 mW at ff, -40 C, 1.26 V,
       pending) of the ``current_dac`` bench at every corner, both
       temperature ends and, once, the crossings.
   * - 35
     - Ring flicker and bias noise at 6 MHz of bandwidth hold the jitter at
       6 ps.
     - medium
     - About 9.5 MHz of bandwidth, matched ring edges, the bias filter's
       best attempt.
     - None yet; pending ``jitter_budget``.
   * - 36
     - Sampler and PFD zeros differ by +5.22 ps at ss and up to 10.89 ps
       over samples.
     - medium
     - The sampler's pair and the kit buffers run in the loop, or the
       decision taken from the PFD's flip-flops.
     - ``sg13g2_buf_8`` on ``ref`` and ``div`` in ``spice/pll_core.spice``,
       run in the ``loop`` bench at tt, ss and ff; the sampler's M6 kept
       at 2 um, because 1.8 um moved the offset the wrong way on the new
       buffers; the decision from the PFD's flip-flops rejected (27.4 ps of
       static error at ss). The rows ``detector_gap``,
       ``detector_gap_temperature_ends`` and ``detector_gap_mismatch`` now
       read the gap at both ends of the pump's tail range and miss on the
       pump's zero (pending).
   * - 37
     - ``tail`` sits at 0.867 V at 1000 MHz at ss, -40 C with best-case
       passives.
     - medium
     - Calibration and the bank keep it at or below 0.85 V.
     - ``ring_short`` at ``ss_cold_bcs`` (``bench/crossings.toml``):
       0.857 V at 1000 MHz on the rebuilt DAC. Range 2 lowered by a third
       bias leg held 0.8499 V with the first DAC, but with the rebuilt one
       calibration then took range 3 (0.884 V), so the leg now serves range
       3's reach at ss instead; pending ``ring_tail_cold_bcs``
       (``doc/failures/ring-tail-headroom-cold.md``).
   * - 38
     - A ratio write during the bias wait skipped the rest of the wait.
     - high
     - A bias-settled flag; a full wait after any restart before it is set.
     - ``logic`` cases ``ratio_write_in_wait_search`` and
       ``ratio_write_in_wait_manual``; row ``logic_bench``.
   * - 39
     - STATUS kept ``locked``, ``done`` and ``failed`` for two cycles
       after a ratio write.
     - medium
     - Cleared in the ratio-request branch and when ``enable`` clears.
     - ``logic`` case ``status_after_ratio_write`` on a bus that issues
       back-to-back transfers, and the library cases
       ``library_wait_after_ratio_write`` and
       ``library_wait_after_failure_and_ratio_write``.
   * - 40
     - The reset test's output list left out ``dac_msb``.
     - medium
     - The list is read from the module's own port list.
     - ``logic`` reset test over 12 ports and 107 bits, ``dac``, ``therm``
       and ``bin`` among them (``tests/logic/port_list.py``, tested in
       ``tests/test_logic_plant.py``); row ``logic_reset``.
   * - 41
     - Lines of ``signoff/pending`` and the datasheet claimed more than
       their notes.
     - medium
     - A row is out of reach only with three recorded attempts aimed at it,
       and every figure names its run.
     - The open list, README and datasheet were read against the notes
       that they name and corrected at this stage (``jitter_budget``,
       ``detector_gap_mismatch``, ``dac_overhead_power``,
       ``dac_span_alpha``, ``bias_range_ratio``, and
       ``dac_line_margin_range3`` with its run in
       ``doc/failures/current_dac-line-margin-range3.md``).
   * - 42
     - A transistor run handed over in lock from a behavioural fit keeps
       the fit's error for its whole length.
     - high
     - The transistor run's code comes from the extracted ring's own runs
       at that corner.
     - ``loop`` bench in the one-run form. Its preset comes from six or
       seven runs of the extracted ring at that corner, and the code ended
       within 1 LSB of the preset at tt, ss and ff
       (``make loop-transistors``, ``doc/loop_transistors.md``). The drift
       check of the two-run form is not built, because that form is not
       used.
   * - 43
     - The settling run from calibration's residual needs 680 to 960
       cycles, and a 64-cycle transistor run may fit alone.
     - high
     - One transistor run of 64 cycles if it fits; the settling run from
       the preset codes 8 LSB off in gear 2, 64 cycles past lock.
     - One ``loop`` run of 84 cycles, because 64 left ss unlocked
       (``doc/failures/loop-integral-slew-64-cycles.md``); the ``settle``
       bench from the preset 8 LSB low in gear 2, 64 cycles past lock
       at tt; the model's calibration start as the own row
       ``lock_time_calibration`` (met); the six-bit DAC stage of
       calibration, whose residual the logic calibration cases hold under
       1% (worst bound 0.267%).
   * - 44
     - The DAC's steering needs drivers of both phases and a dump holder,
       which the device budget did not hold.
     - high
     - Local drivers, the dump held by the pump's follower, 0.4 mW.
     - 336 devices, one inverter a cell; the dump held by the pump's
       follower and a two-stage holder that sinks the DAC's full scale
       (within 1.01 mV of ``tail`` at tt, ``charge_pump`` bench); row
       ``dac_overhead_power`` (pending at ff).
   * - 45
     - The 1 ns lag's first UP pulses raise ``tail`` beyond the pump's
       benched 0.85 V.
     - medium
     - The loop prints the peak of ``tail`` in those pulses, and the pump
       and DAC are benched up to it.
     - ``loop`` prints ``tail_peak_v``: 0.810, 0.831 and 0.755 V at tt,
       ss and ff in the CI run on the rebuilt DAC, and 0.877 and 0.901 V
       at ss_cold_wcs and ss_cold_bcs (``make crossings``,
       ``doc/crossings/loop.md``). The ``charge_pump`` bench reads its
       mismatch to a tail of 0.9 V (3.33% there at ss_cold_bcs, printed
       apart from the row's 0.5 to 0.85 V); the ``current_dac`` bench
       reads its steps, span and LSB at 0.85 V, so the crossings' peaks
       above it are not benched for the DAC.
   * - 46
     - A 1.16 spread of beta gives 1.22 of bandwidth, and per-sign gains
       put beta = 0.38 near 8 MHz.
     - medium
     - Beta as the mean of the UP and DN gains, at most 0.42; bandwidth at
       the noiseless and the noisy bang-bang gain.
     - The ``model`` bench takes β near lock from the pump's net-charge
       runs (0.35, 0.30 and 0.42 at tt, ss and ff in the CI run, against
       0.21, 0.19 and 0.21 from the DC currents), and the pump was cut to
       12 units to keep the bandwidth under 12.5 MHz at ff
       (``doc/failures/model-bandwidth-ff.md``). Phase margin and bandwidth
       are printed at the noiseless bang-bang gain only (pending
       ``bandwidth_noisy_gain``).
   * - 47
     - ``pll_core`` kept the buffered ``div`` inside, so ``pll_control``'s
       ``div`` input had no net and calibration and lock detection counted
       nothing.
     - high
     - ``div`` is a port of ``pll_core``, with 10 fF to the logic.
     - ``interface`` bench, row ``core_interface``; the ``loop`` bench
       wires the logic's ``div`` to it.
