Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through the plan and reported only faults that
they could show. The table keeps each finding, the fix taken and the test or
run that covers it. "Pending" means that the part which covers it is not built
in this release. Each pending item is a row of ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 44

   * - ID
     - Severity
     - Failing case and fix
     - Covered by
   * - R1
     - blocker
     - A lock run started 300 ps and 8 LSB off needs 550 to 680 reference
       cycles, far beyond the CPU budget of one corner. The ``loop`` bench
       presets the band and code that its own search finds at that corner
       and starts 100 ps off.
     - ``loop`` bench: its search and fit, and the CPU time it prints
       (``cpu_s``, ``ms_per_point``, ``bench_cpu_s``). From a preset of
       the logic and 50 ps off, the whole transistor loop fits 30 minutes
       a corner, so the bench runs it in one run at every corner (W8).
   * - R2
     - blocker
     - Wake cannot reach phase lock in 30 cycles when the ring restarts
       from an undefined state. ``ring_core`` clamps one node while
       stopped, and one flop releases the clamp and the divider reset
       together.
     - Clamp: ``ring_core`` (``run``), exercised by every ``osc`` and ``loop``
       run. Release flop: logic test ``tb_two_point``. The model bench's
       wake at N = 12 and 20 over eight release phases at every corner, and
       the logic bench's ``standby_wake`` case, both fail: without the
       divider preload the phase error stays over 50 ps for up to 512
       cycles after a wake (``wake_lock``, ``divider-preload``). The x4
       gain until the first change of sign is built, and brings the
       ``standby_wake`` case from cycle 207 to cycle 51.
   * - R3
     - blocker
     - Standby keeps the logic clocked and exceeds 50 uW. One clock gate at
       the root of the logic clock, low-power modes for the bias core and
       the reference receiver.
     - ``bias`` and ``ref_buffer`` standby modes exist. One clock gate at
       the root of the logic clock (the kit's ``dlclkp`` in synthesis) keeps
       only the standby bit's synchroniser clocked in standby, and a
       register write opens it for its own cycle (W19). The ``power``
       bench: pending.
   * - R4
     - major
     - Band overlap falls below 10% at ss_hot because the DAC span does not
       move with the MIM capacitance. Band step at most 5.3% at tt, DAC span
       at least 1.35 times the largest step, MIM units at least 5 um on a
       side.
     - ``osc`` bench at all three corners (``band_step_max_pct``,
       ``dac_span_to_step``, the overlap of every adjacent pair).
   * - R5
     - major
     - A calibration that cannot succeed repeats forever and can run on the
       live clock. Refuse an N whose calibration failed, hop bands near a DAC
       end, bound the reruns, enable ``clk_out`` only in lock.
     - Fixed in the sequencer, with the band hop of P2.
       ``oe`` follows ``locked``, so ``clk_out`` is off through every
       calibration. A loss of lock reruns the calibration of that N at most
       three times, then holds the code with ``lol`` set, and a write of an
       N whose calibration failed is refused with ``err_n``. The logic
       bench's ``unreachable_target`` case scales the model ring to top out
       at 990 MHz: N = 20 fails with ``cal_fail``, is calibrated once and
       rerun three times, then held for 20 000 cycles with ``lol`` set and
       ``oe`` low, a write of 20 is refused with ``err_n`` both held and in
       lock at N = 19, and ``oe`` is never high off its target by 1%. The
       ``loss_of_lock_relock`` case raises the ring 5.9% in lock, and
       ``lol`` and one rerun follow. ``bad_writes`` covers every N outside
       12 to 20.
   * - R6
     - major
     - The injection lag biases the LMS. Band and code are staged on the
       falling edge of ``clk_ref`` and clocked by the divided clock at the
       reload, with P and S. The LMS sums 256 decisions and moves the entry
       only past 32.
     - Logic test ``tb_two_point`` (staging, reload, LMS window); the
       ``loop`` bench's step of N on transistors. The 50-step model run:
       pending.
   * - R7
     - major
     - The step agreement cannot see loop gain or sign. A 150 ps phase step
       in lock is compared as well.
     - The ``loop`` bench (``model_agreement_phase``, figure
       ``agree_phase_pct``). The lock start, 50 ps off from a placed preset
       at N = 20, is compared cycle by cycle with the fitted model over its
       first 40 cycles, as a share of the 50 ps. At tt (the ``.ci/run`` of
       26758a6, schematic) 62.465%, missed, because both loops lose lock at
       the shorts' opening and the model's step there is about 12% larger,
       so the difference grows to 31 ps by the 40th cycle. ``make
       model-faults`` replays ``agree_beta`` (beta four times too large) and
       ``agree_sign`` (the detector model's decision reversed) against the
       same transistor runs: 379.2% and 183.9%, neither counted as caught
       while the model itself misses the row (``model-faults``). The
       earlier form, a 150 ps phase step in the former ``agree`` bench,
       gave 2.89% at tt.
   * - R8
     - major
     - The detector offset was sampled at the typical corner only. Thirty
       samples at every corner, buffers sized at ss_hot.
     - Pending (``pd`` bench).
   * - R9
     - major
     - The wake budget left out the filtered base current. The filter
       resistor of ``idac`` is shorted while waking.
     - ``idac`` has the switch (``wake``); the logic drives ``wake`` from the
       analog enable until the ring is released (``tb_two_point``). The
       ``wake`` bench: pending.
   * - R10
     - minor
     - The bandwidth and jitter arithmetic was off. The model solves the
       detector's sigma and the bandwidth together.
     - Pending (model).

Findings of the second review
-----------------------------

A second reading of the plan found six more cases. Each held for the plan
as written. The rules they add are part of the descriptions of the parts
that are not built yet, and those parts are rows of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 44

   * - ID
     - Severity
     - Failing case and fix
     - Covered by
   * - S1
     - major
     - With a DAC span of 1.2 band steps, a target midway between two
       mid-code frequencies locks within 1/8 of the span from an end in
       either band, so the hop rule sends the loop back and forth forever.
       Hop only within 1/32 of the span from an end, never past band 0 or
       31.
     - Pending (band hop in the logic).
   * - S2
     - major
     - The divider preload moves the first divided edge in whole ring
       periods, so after wake it can land up to half a period (500 ps at
       1000 MHz, 833 ps at 600 MHz) from the reference edge. Release the
       clamp through a tapped delay and choose tap and preload per part by
       trial wakes at cold start.
     - Pending (divider preload and wake). Today the first divided edge
       comes two prescaler edges after reset, not a fixed count of ring
       cycles.
   * - S3
     - major
     - A hop while locked loads the neighbouring band's entry, which cold
       start never calibrated, and throws the frequency 2.6% off. Calibrate
       the neighbouring bands that reach the same N and hop only to an
       entry marked valid.
     - Pending (band hop). The table already refuses to load an entry
       whose valid bit is clear (``tb_two_point``).
   * - S4
     - major
     - A held code 0.15% to 1% off after wake neither locks within the
       plan's time nor counts as loss of lock. Rerun the counter-based
       frequency loop from the present code when lock is not reached within
       a set number of cycles, and update the entry.
     - Fixed. After a wake or a step the loop must lock within 512
       cycles, otherwise the frequency loop runs again from the present
       code with ``oe`` low, and the entry is rewritten once the phase
       locks. The logic bench's ``relock_after_wake`` case moves the held
       ring 0.5% during standby: no loss of lock is seen, the relock starts
       514 cycles after the release, and the entry lands on the model's
       code. The ``relock_after_step`` case does the same for a step onto
       an entry 40 codes high.
   * - S5
     - major
     - A ratio register on the divided clock would load the counters one
       count after the DAC and band change. The counters take the staged P
       and S directly at their reload, and the logic stages P and S on the
       falling edge of ``clk_ref``, half a cycle before it.
     - Fixed. The counters latch P and S at their reload from the bundle
       that the DAC and band registers take at that same reload (V11, P5).
       Logic test ``tb_two_point`` and the logic bench's ``one_reload``
       case; the divider's block bench shows a change of P and S taking
       effect at the next count start.
   * - S6
     - major
     - Standby clamps the ring that the output enable's retiming flop
       needs, so ``clk_out`` can show a runt on entry and early edges on
       wake. Drop ``oe`` first, clamp the ring two reference cycles later,
       and hold the retiming flop in reset while the ring is clamped.
     - Fixed. The standby machine drops ``oe`` two reference cycles ahead
       of the clamp (W19, the logic bench's ``standby_wake`` case and
       ``tb_two_point``). ``out_buffer`` retimes ``oe`` glitch-free, and the
       ring's clamp (``ring_run``) holds its retiming flop in reset. Its
       block bench (``signoff sim signoff/wandl.toml out_buffer``, tt,
       schematic) walks ``oe`` through the clock phase, then clamps the
       ring with ``oe`` rising and two converter edges inside the clamp:
       no runt in 46 pulses, no pulse during the clamp, and ``clk_out``
       starts with the second ring cycle after the release.

Findings of the review of the first release
-------------------------------------------

The first release was read and simulated block by block, and the plan was
changed to carry each fix. A further reading of the changed plan gave P1 to
P5. "Pending" names the part of ``signoff/pending`` that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 44

   * - ID
     - Severity
     - Failing case and fix
     - Covered by
   * - V1
     - blocker
     - Flicker of the bias chain (262 pA/rtHz at 1 MHz on ``itail``) sets
       random jitter near 140 ps. Large devices from the bias core to the
       tails, mirrors near 1:1, gate nodes filtered at 20 kHz or lower.
     - Repaired. ``bias`` mirrors a sliced core 1:1 through a 16 kHz
       filter, ``idac`` uses 5.5/20 units behind an 18 kHz filter, and the
       ring mirrors ``itail`` 1:1 into its tails. ``idac_noise`` gives
       9.3 pA/rtHz at 1 MHz at tt (262 before). The ``model`` bench's
       random-jitter estimate: see ``random_jitter`` in ``signoff/pending``.
   * - V2
     - blocker
     - The clamp leaves 10 to 16 mV between ``op0`` and ``on0`` and the
       stopped ring breaks into oscillation. Force at least 300 mV, with
       dummies.
     - Repaired. While stopped the whole stage-0 tail is sent into ``op0``,
       with dummies on the other nodes. Rows ``ring_clamp`` (swing below
       5 mV 10 ns after kicks) and ``ring_stopped_state`` (at least 300 mV)
       at every corner.
   * - V3
     - blocker
     - At ss, 1.71 V, -40 C the ring swings 0.2 V and gives no divided edge
       above about 410 MHz. Hold the swing, and let ``d2s`` switch on the
       smallest swing.
     - Repaired. Cross-coupled loads keep each stage's gain at least 2.5
       (row ``ring_gain``), the swing is at least 0.32 V at ss, 1.71 V,
       -40 C, and ``d2s`` switches on 0.15 V (row ``d2s_duty``, also at the
       crossings). The ``osc`` bench at the four crossings meets
       osc_low, osc_high and osc_overlap with no setting stopped (block runs
       through ``bench/crossings/crossings.toml``).
   * - V4
     - blocker
     - At ff, 1.71 V, 125 C the lowest frequency is 730 MHz. A two-bit
       coarse range of the tail current.
     - Repaired. A two-bit range steers tail fingers (0.6, 1.0, 1.2 and 1.6
       times). Every corner and crossing but tt with passives low has one
       range that spans 600 to 1000 MHz, and there ranges 0 and 1 together
       span it (``ring_span``). The ``osc`` bench measures the extremes of
       every range and the bands of the range that calibration picks. The
       ``osc`` bench at the crossings picks range 0 at ff, 1.71 V, 125 C
       (588.8 MHz at its lowest) and ranges 0 and 1 at tt with passives
       low. Where no range reaches every N, the sequencer gives each N the
       lowest range that reaches it (the logic bench's
       ``unreachable_target`` case).
   * - V5
     - blocker
     - The loop deck ran 12.6 codes slower than its search, because of the
       simulator's step control, and the bench passed the 60-minute limit
       in CI. The step run ran without signoff's settings.
     - Fixed. One step control a run (10 ps, the search's too), the ring
       fitted and the start placed in runs of the loop deck itself
       (``loop``), whose lock start and step run through ``signoff sim``.
   * - V6
     - major
     - A DAC update injects up to 9 fC into ``itail``. Dump node at the
       ``itail`` voltage, make-before-break steering.
     - Repaired. Every unit is steered make-before-break between ``itail``
       and a dump diode at the ``itail`` voltage. Row ``idac_glitch`` (at
       most 1 fC at a major and a minor carry, both ways) at every corner.
   * - V7
     - major
     - The DAC is not monotonic under mismatch at the major carry.
       Thermometer-coded upper bits.
     - Repaired. Fifteen thermometer units and a binary split of a copy of
       the unit. ``make idac-dnl`` runs 20 fixed mismatch seeds at every
       corner; two seeds miss by under 0.005 LSB (``idac-dnl-seeds``).
   * - V8
     - major
     - ``d2s`` loses the stopped state and draws power in standby. Force
       its output from ``run`` and cut its bias.
     - Repaired. ``run`` forces the output low and cuts the self-bias. Rows
       ``d2s_stopped_current`` and ``d2s_stopped_level`` at every corner.
       The wake bench after standby: pending.
   * - V9
     - major
     - A step down into P = 6 or 7 puts an extra edge on ``div_clk``.
       Latch P and S at the reload for load and duty comparator.
     - Repaired. P and S are latched into a copy at the reload.
       ``make div`` writes every ordered pair of N 10 ns after a divided
       rise, at every corner. The copy costs speed
       (``counters-speed``).
   * - V10
     - major
     - The detector fires in standby. Gate its clock with ``stby``.
     - Repaired. The clock and data sides are gated alike. Rows
       ``bbpd_standby_power``, ``bbpd_standby_early`` and
       ``bbpd_standby_late`` at every corner. The ``power`` bench: pending.
   * - V11
     - major
     - Code and band cross into the divided clock without a synchroniser.
       One bundle with one synchronised load strobe.
     - Fixed. Ratio, band, range, code and the DAC units are staged on the
       falling edge of ``clk_ref`` as one bundle, which crosses with a
       toggle handshake (W17; eight banks and a Gray-coded pointer before).
       The logic bench's ``crossing_sweep`` case (code moving every cycle,
       the divided edge drifting through every phase: no capture of a
       bundle that moved within 150 ps, every applied bundle staged whole)
       and the logic test ``tb_crossing`` (divided clock 0.1% fast).
   * - V12
     - major
     - The decision is sampled on the edge that fires the detector.
       Accumulator and LMS on the falling edge of ``clk_ref``.
     - Fixed. The logic bench's ``decision_timing`` case (detector resolving
       1.1 ns after its clock: every falling edge moves the accumulator by
       that cycle's decision) and ``tb_crossing`` (the code reaches the DAC
       at the third reload after the falling edge). The flow's input delay:
       pending (``logic-flow``).
   * - V13
     - major
     - At the divider's release the code and band jump to their reset
       values until the first divided edge. Keep the staged values in use
       until that edge.
     - Fixed. The crossing presents the staged bundle from the divider's
       reset until it takes that bundle at its first divided edge, and the
       accumulator waits four cycles after the release. Logic test
       ``tb_two_point`` (five reloads after a wake keep the staged code),
       the logic bench's ``release_keeps_codes`` case, and every ``loop``
       fit run, whose logic sees no divided edge.
   * - V14
     - major
     - Switched-off band plates float, so the frequency depends on the
       order in which bands were set (about 5 codes). Hold each plate with
       a weak device.
     - Repaired. Every switched-off plate is pulled up to a copy of its
       band bit through a poly resistor of 2.7 ns with its capacitor, so
       its level is set and its swing never turns the switch on. Row
       ``band_order`` (within one code) at every corner.
   * - V15
     - minor
     - A write of N = 44 is taken as N = 12. Refuse every value outside 12
       to 20 over the whole word.
     - Fixed. The logic bench's ``bad_writes`` case (N = 21, 44, 0x114,
       11 and 0xFFFF: ``err_n`` set, N, ratio and lock kept) and
       ``tb_two_point``.
   * - V16
     - minor
     - Time limits in seconds, stop times from guessed periods, a default
       co-simulation delay of 1 ns. Limits by count, runs sized from
       measured periods, the co-simulation delay set.
     - Repaired. The co-simulation delay is 0.4 ns. The ``osc`` bench sizes
       every run's window and step from a measured or interpolated period
       and measures a slow setting again in a wider window, and no bench
       limits a run in seconds.
   * - P1
     - blocker
     - The bias filters sit in the path of the range and of the wake. Range
       steers drains of fingers that stay biased; standby scales the core
       by width.
     - Repaired in ``bias`` (standby turns off seven of eight core slices,
       the gates move by under 1.3 mV) and in ``ring_core`` (range fingers
       stay biased). ``nref`` still kicks 22.8 mV on a range change
       (``range-nref-kick``), and the DAC gate does not hold in standby
       (``idac-standby-hold``).
   * - P2
     - major
     - A hop lands on an entry stale by the drift that caused it. Carry the
       code offset across the hop.
     - Repaired with Q1. Within the top or bottom 32 codes the logic hops
       to the neighbouring band's entry for the same N, only if that entry
       is valid and one band away, and loads it with the drift register's
       carry. The logic bench's ``band_hop`` case: N = 20 learned one band
       fast (code 189), the tail ramped 3% over 1 ms in lock, one hop at
       code 31 to band 26, the drift register the same across the hop,
       the phase error within 3.9 ps throughout and ``oe`` high (logic
       bench run of 63f1f09, typical block models). The sequencer
       calibrates both neighbours of every N at a cold start into the
       table's slots 1 and 2 (the logic bench's ``cold_start`` cases).
   * - P3
     - major
     - The sign-off does not fit its time. Budget each bench from its time
       a point.
     - ``loop`` prints its CPU time, and so does ``agree``
       (``agree_cpu_s``), whose two 40-cycle runs start in lock from the
       preset that its own placement run measures, at 50 points a ring
       period, side by side. At tt it took 5227 CPU s (``build/agree_tt1``,
       schematic): 593 s for the model fit, 402 s for the loop deck's fit
       runs, 108 s for the placement and 4124 s for the two compared runs at
       29.0 ms a point, against the plan's 45 minutes (``agree-cpu-time``).
       The rest pending (``osc`` over ranges).
   * - P4
     - major
     - A coarse range that only adds current cannot restore the top
       frequency at ss, 1.71 V, -40 C. Keep the stage gain at least 2.5.
     - Repaired. The least stage gain over every range at band 31 and full
       DAC is 3.45 to 7.04 at every corner and crossing (``ring_gain``).
   * - P5
     - major
     - Separate crossings would not apply ratio, band and code on one
       reload. One bundle with one synchronised strobe.
     - Fixed with V11. The counters latch P and S from the bundle that the
       divided clock will take at the same reload as band and code. The
       logic bench's ``one_reload`` case (a step from 16 to 20 with the
       divided edge swept across the staging edge in 50 ps steps over
       +-1 ns: ratio, band and code change on one reload at all 41 offsets)
       and ``tb_crossing``. The crossing's latency of three reloads is in
       the random-jitter estimate's loop.

Findings of the review of the second release
--------------------------------------------

The cells, benches, logic and model of the release in progress were read
and run by reviewers who had no part in them. The rows below are those that
the closed-loop bench and its CPU time answer, and those that the quiet
replica, the finer proportional steps and the random-jitter estimate answer
(W1, W4, W15, Q2 and Q5), and those of the held standby, the divider's
capture, the converter and the ring's ranges (W2, W3, W13, W14, W22 and
W23), those of the logic's crossing and standby entry (W12, W16, W17
and W19), and those of the steps (W10, W11, W18, Q1 and Q3). W9 is
answered by the model's lags and the ``agree`` bench.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 44

   * - ID
     - Severity
     - Failing case and fix
     - Covered by
   * - W5
     - major
     - At ss_hot every decision of the ten-cycle transistor run was late
       while the error fell 26 ps, yet the jitter read 0.3 ps, because the
       time interval error was taken about a fitted line. A drift of
       2.87 ps a cycle reads 0 ps that way. The spur took 8 of 9 cycles,
       which is leakage. The time interval error is now taken against the
       ideal period Tref/N from the first change of decision sign, with no
       figure without one, and the spur over whole reference cycles beside
       the spurs at fref/2 and fref/4.
     - ``tests/test_measure.py``: a drift of 2.87 ps a cycle over nine
       cycles reads 25.7 ps (51.4 ps at twice the drift, 25.7 ps with the
       sign swapped), a limit cycle of late, late, early, early reads its
       own 6 ps in both orders with its tone at fref/4, a one-way run gives
       no figure, and a tone at fref reads -36.08 dBc with nothing at fref/2
       and fref/4. The ``loop`` bench prints ``dj_pp_ps``, ``spur_dbc``,
       ``spur_half_dbc`` and ``spur_quarter_dbc`` at every corner.
   * - W6
     - major
     - The ten-cycle transistor run of the two-run form started outside
       lock, and its one-way fallback judged the code's offset rather
       than the correction's sign.
     - The two-run form is gone: the ``loop`` bench runs the whole
       transistor loop in one run at every corner, and fails unless every
       divided period holds 20 ring periods, the decisions take both signs,
       at least ten cycles follow the first change of sign, and the ring
       runs faster after late decisions than after early ones. The
       fallback is removed.
   * - W7
     - major
     - The loop bench could not see a wrong integral sign, because it
       started from a code that was already right. The run now starts one
       code fast of its fit, and the bench reads the accumulator at every
       falling reference edge and fails at the first move of the wrong sign
       for the decision taken.
     - Row ``integral_sign`` (no wrong move, ``loop.integral_wrong_moves``).
       ``[[fault]]`` ``integral_sign`` (the integral path inverted in a copy
       of the logic) must fail it. The bench stops the run at the first
       wrong move, at the first integral step about 100 ns into the
       transistor run at tt, and prints that move as its one figure.
       ``tests/test_search.py`` covers the accumulator check.
   * - W8
     - major
     - A loop corner cost 5000 to 7000 CPU seconds, 40% of it clamped
       through register writes and the wake, and CI took 55 to 77 minutes.
       Every transistor run now starts from a preset of the logic: the
       codes hold from the operating point at time zero with the DAC's
       filter shorted, the first reference edge releases the clamp and the
       divider together, and the next one opens the filter. The ring is
       fitted once over 96 codes, and a short run of the same preset places
       the start.
     - The CPU seconds that each bench prints, and the whole ``.ci/run``
       with its wall and CPU time, in the README.
   * - W9
     - major
     - The model's step trained its table with the model's own code and
       set band, range and code with no lag, so its step figures were
       only quantisation. The ``model`` bench now measures, at its
       corner, the tuning curves of the bands of N = 12, 16, 19 and 20
       and their neighbours at codes 256, 512 and 768, and trains the
       table from those transistor curves. It fits the step responses of
       the band switch, the DAC code, the proportional path and the
       opening of the filter shorts to the phase, with up to three time
       constants each, and the ring model carries them. The band step
       from N = 16's entry to N = 20's (26.35% at tt) costs most of its
       phase within the first period, with lag shares of 2, -0.243 and
       0.0505 at 0.256, 1.22 and 3.55 ns. The opening of the shorts moves
       the ring by 0.0697% at tt (see the design failures).
     - The ``model`` bench at tt, ss_hot and ff_cold (runs model_tt2 and
       model_ff_cold3 of d3def22 and model_ss_hot2 of 537997e,
       schematic): ``step_error_pct`` 0.0530, 0.0326 and 0.0620%,
       ``wake_lock_cycles`` 711, 570 and 216.
       ``tests/test_model_lags.py`` and ``tests/test_ring_model.py``
       cover the fits and the model's lags. The ``agree`` bench, where a
       model copy with its lags at zero must fail model_agreement, is
       pending.
   * - W20
     - major
     - The behavioural oscillator of the settling run took phase kicks of
       up to 11.6 ps a cycle against fitted steps of 3.3 ps.
     - The settling run is gone with the two-run form; no behavioural
       oscillator stands in any loop bench.
   * - W21
     - minor
     - The detector's zero was quoted behind kit buffers (-6.05 ps at tt)
       rather than behind the loop's own drivers (-11.8 ps).
     - The ``bbpd`` bench drives the detector's pins from ``ref_buffer``
       (through the 50 ohm reference source) and from the counters behind
       the prescaler at 1000 MHz, each pin with its wire estimate and the
       buffer back to the logic, as the loop does. On the old drivers it
       read -14.19, -13.01 and -14.07 ps at tt, ss_hot and ff_cold.
   * - W24
     - major
     - With different stages on ``clk_ref`` and ``div_clk`` the locked loop
       sat near -14 ps, two to three times the 5 ps of systematic aperture
       in the budget of pd_offset. ``div_clk`` now leaves the counters
       through a copy of ``ref_buffer``'s output stage with an equal wire
       load, and a dummy gate on the detector's tail clock takes out its
       own -6.9 ps.
     - The ``bbpd`` bench's switching skew, -0.38, +4.53 and -2.98 ps at
       tt, ss_hot and ff_cold (block runs), and the locked phase error's
       mean that the ``loop`` bench prints (``locked_mean_error_ps``).
   * - Q4
     - major
     - A change of step control moves the ring 0.07%, so writes clocked at
       a coarser step would start a transistor run off lock, and the bench
       budgets summed past the sign-off's time.
     - Every transistor run keeps its one 10 ps step from time zero,
       because the preset replaces the writes. The CPU time of each bench
       and of the whole ``.ci/run``, in the README.

   * - W1
     - blocker
     - The replica's input mirror set the random jitter: 169 nV/rtHz on
       ``vbp`` at 1 MHz, 73% of it from that mirror, at about 0.94 GHz/V.
       The replica is now fed from a fixed current of the bias, so ``vbp``
       carries none of the DAC's tuning, and reaches the loads through a
       filter of 46.4 MOhm and about 0.85 pF (near 4 kHz) whose short the
       logic closes at range changes and wake only.
     - The ``model`` bench's ``.noise`` run on ``vbp`` at the loads, 1 kHz
       to 100 MHz, and its shares of ``rj_ps`` at tt: 0.363 ps from the
       replica (0.12 nV/rtHz at 1 MHz) and 0.467 ps from the filter
       resistor, against 3 ps (block run and sign-off run of b2a49c6,
       schematic; ``rj_ps`` 4.951 ps in both). ``vbp`` carries no
       tuning, so no short closes at a step; ``step_settling`` and
       ``step_overshoot`` come from the model loop at every corner
       (0.0302 and 0.0202% at tt and ss_hot in the sign-off run of
       b2a49c6, 0.0360% at ff_cold in a block run with the part's range).
   * - W4
     - blocker
     - The ``model`` bench's tuning run at tt settled on a second operating
       point (1.589 mA of ``itail``, 2151 MHz). Printed node by node, the
       bias's ``vpf`` sat at 4.7e8 V behind its ``res_xhigh_po`` filter,
       whose modelled body resistance turns negative at some kilovolts: an
       artefact of the resistor model. Every deck carries a nodeset with
       its reason beside it (``nodesets()`` in
       ``bench/common/loopdeck.py``), which now also starts the ring's open
       band plates at mid-supply, where the same model held one at 188 V at
       ss_hot.
     - The ``startup`` bench (``make startup``): bias, DAC, replica and
       ring from supply ramps of 1 us and 100 us at code 616 with no
       nodeset reach the nodeset run's state at tt, ss_hot and ff_cold.
       The ``model`` bench rejects a run whose ``gn``, ``vp`` or ``vpf``
       leaves the supply range, and runs to its end at tt (4.951 ps,
       block run, schematic). ``band_order`` at ss_hot: 0.218 codes with
       the plates' nodeset, 328 codes without.
   * - W15
     - minor
     - The swing's reference was 0.6 VDD, so range 1 lost 12.6% from 1.71
       to 1.89 V at ss, -40 C. Its low level is now a PMOS lvt diode drop
       below VDD, which does not scale with VDD.
     - The ``osc`` bench prints the ring's supply sensitivity
       (``supply_sens_*``) at every corner: +24.7, +28.5 and +21.1 %/V in
       range 1 at tt, ss_hot and ff_cold (sign-off run of b2a49c6,
       schematic), so range 1 gains rather than loses speed from 1.71 to
       1.89 V. The crossings have not been run on these cells.
   * - Q2
     - major
     - A proportional trim that stopped at 8 ps could not give the wake its
       x4. ``prop_path`` and ``kp[2:0]`` give eight steps about 1.4 times
       apart (weights 5 to 56, 2.08 to 23.2 ps at tt).
     - ``tb_gain`` (the GAIN register and the eight weights) and the
       ``model`` bench, which solves sigma and bandwidth at every step: at
       tt the smallest step (2.14 ps) gives 3.33 MHz, above the plan's 1.5
       to 2.7 MHz, which stays in ``signoff/pending``
       (``review-q2-kp-steps``). The x4 boost is built in the sequencer,
       and the model bench has not run the wake with it.
   * - Q5
     - major
     - A spot limit at 1 MHz and a 50 kHz pole did not bound the replica's
       share. ``vbp``'s share of the random jitter is now judged over the
       band, with the filter's pole near 4 kHz, and the filter resistor's
       thermal noise, which ngspice's ``.noise`` leaves out for the kit's
       xhigh_po body, is added from 4kT|Z|^2/R.
     - The ``model`` bench at tt: ``rj_vbp_ps`` 0.363 and
       ``rj_vbp_filter_ps`` 0.467, together 0.59 ps against 3 ps (block
       run, schematic). ``tests/test_jitter.py`` checks the added density
       against the kT/C integral of a known one-pole filter.

   * - W2
     - major
     - Standby grounded the DAC's filtered gate and cut its reference, so
       ``itail`` was 1.55 uA just after a wake. Every branch of the DAC and
       of the bias's DAC and replica outputs is now cut at both ends, and
       the filter resistors RF and RP are opened in standby, so ``vnf`` and
       ``vpf`` keep their charge; one bias finger keeps the DAC's first
       input leg on.
     - The ``idac_standby`` bench drives the real ring through 50 us and
       1 ms of standby at tt, ss_hot and ff_cold: ``itail`` 20 ns after the
       release lies within 0.61, 1.20 and 1.81 uA of its held value after
       50 us and 0.84, 4.49 and 1.99 uA after 1 ms, against 7.7 uA (block
       runs, schematic; ff_cold on the ring before its range change). The
       assembly now gives the bias the enable that the bench assumes, the
       logic's ``bias_en``, which stays high through standby and its wake.
       The bench repeated at tt gives 0.61 and 0.84 uA (block run,
       schematic). The stand-in for the first divided edge, a standby
       beyond about 2 ms at ss_hot and the ``wake`` bench stay in
       ``signoff/pending``
       (``idac-standby-length``, ``wake_frequency``).
   * - W3
     - major
     - The lowest setting ran at 605.6 MHz at ff, 1.71 V, 125 C, passives
       low. Range 0 now runs at half of range 1 (tail fingers of 5, 5, 2
       and 4 units give 5, 10, 12 and 16), with 7.5 of the 20 um of each
       load diode cut in range 0 only, so the replica keeps regulating at
       half current when fast and cold.
     - ``ring_span`` at every corner and crossing: lowest setting 264.7,
       291.7 and 295.1 MHz at tt, ss_hot and ff_cold and at most 539.6 MHz
       at the crossings, highest 1702.6, 1545.9 and 1842.9 MHz and at least
       1128.5 MHz, ``ring_gain`` at least 3.50 (block runs, schematic).
       ``osc`` meets osc_low, osc_high and osc_overlap at tt, ss_hot,
       ff_cold and at three crossings (block runs), but misses osc_overlap at ss, 1.71 V, -40 C, passives
       high, where only range 3 spans 600 to 1000 MHz and the DAC moves
       the ring by half a band step there (``crossing-ss-cold-overlap`` in
       ``signoff/pending``).
   * - W13
     - major
     - The counters copied P and S only in the last half prescaler cycle
       before the reload, and at 1.1 times the ring's top at a slow corner
       every count took the previous N. The copy now shuts one prescaler
       cycle before the reload, and a second swallow flop on the falling
       prescaler edge moves ``mc`` away from the prescaler's sampling edge.
     - The ``div`` bench (row ``div_margin``): the divider from a ``d2s``
       at every N, V9's steps included, swept up from 1.1 times the ring's
       top measured at the corner: 60, 45 and 85% of margin at tt, ss_hot
       and ff_cold, 40 to 85% at the four crossings (block runs,
       schematic). ``div_speed`` counts right at 1.1 times the top at every
       corner and at 2300 MHz at ss_hot.
   * - W14
     - minor
     - Three off PMOS devices of ``d2s`` leaked 0.955 uA at ff, 125 C. The
       output driver and its dummy are now ``pfet_01v8_hvt``.
     - ``d2s_stopped_current``, its bar tightened to the plan's 0.5 uA: at
       most 0.356 uA at ff, 1.71 V, 125 C, passives low, and 0.015 uA at
       the three corners (``d2s`` block runs at every corner and crossing,
       schematic).
   * - W22
     - major
     - The converter lost 3 to 7 ring edges after a wake, depending on the
       corner. The ring's clamp is now released through ``clamp_delay`` (a
       copy of the converter's self-bias RC and two kit delay cells), 2.1 to
       4.6 ns after the converters' hold.
     - The ``d2s`` bench's stopped case prints ``wake_lost_edges``: 0 at
       every corner and crossing (block runs, schematic), on a behavioural
       ring. The window's margin and a wake of the real ring stay in
       ``signoff/pending`` (``review-w22-d2s-lost-edges``).

   * - W23
     - major
     - The unused range fingers dumped 0.92 mA of the ring core's 3.155 mA
       to ``vdd`` at tt. Their drains are now cut, their gates stay on
       ``nref``, and a change between ranges 1 and 2 holds the shared
       finger through the overlap of its two switches.
     - The ``osc`` bench prints the ring core's supply current in each
       range through a sense source: 2.120 to 2.573 mA in range 1 at tt
       (block run, schematic). ``ring_range``: ``nref`` moves 23.4, 20.2
       and 23.3 mV at a change from range 1 to 2 (35.0, 39.3 and 33.0 mV
       before). The ring's power is still above the plan's 2.7 mW and the
       ``power`` bench is not built (``ring-power``,
       ``review-w23-ring-current``).

   * - W12
     - major
     - Writes made in standby were stale at the wake. The crossing's writer
       waited on the divided side, which is frozen in standby, so after
       eight writes of N the last ones never left the writer. While the
       divider is held the writer now takes every change, and the divided
       side shows that bundle and takes it at its first edge after the
       release.
     - The logic bench's ``standby_writes`` case: eight writes of N in
       standby ending at 16, each N trained, then a wake. N = 16's ratio,
       band and code are offered while the divider is held and apply at
       each of the first eight reloads after the release.
   * - W16
     - minor
     - The read pointer that the eight-bank crossing returned to its writer
       was not Gray-safe when several banks were written in one divided
       period. The banks and both pointers are gone (W17).
     - The logic bench's ``slow_divided_mix`` case: a copy of the crossing
       with its divided clock at 51.2 ns (edges moved by up to 1 ns) takes
       a new random bundle in two of three reference cycles for 2000
       cycles, and every synchroniser flop whose input moved within 2 ns
       of its edge resolves to the old value (43 times). No bundle is
       captured while it moves, every applied bundle is whole and staged,
       and the ratio offered before each reload is the one applied at it.
       A mix planted in the copy's divided register is seen by the same
       check.
   * - W17
     - minor
     - The crossing was larger than the rest of the logic: eight banks made
       1400 of 2856 cells and 59% of the area. One staged bundle with a
       toggle handshake replaces them. The writer holds the bundle from its
       request until the acknowledge returns, and the divided side follows
       the request through two flops and takes the bundle at its next
       edge, after the counters have copied P and S from it.
     - ``make synth`` (Yosys onto sky130_fd_sc_hd at tt): 1769 cells, 347
       flops and 17661 um2 for the whole logic with the standby machine,
       against 2817 cells, 588 flops and 30262 um2 for the eight-bank
       logic (the same script on commit 01a34a8). A bundle now crosses every five reference cycles in lock, so
       a change that comes while one is in flight waits for the
       acknowledge (``crossing-latency``). The ``power`` bench: pending.
   * - W19
     - minor
     - Standby entry was loose: the accumulator kept adding the held
       decision for four cycles after the clamp, ``oe`` dropped with the
       clamp, and CODE and BAND read back divided-clock registers. A
       two-flop synchroniser now carries the standby bit, and the standby
       machine drops ``oe`` and freezes the accumulator, raises ``stby`` a
       cycle later and clamps the ring a cycle after that, then stops the
       logic clock at its root. CODE and BAND read back the crossing's copy
       of the bundle in use, kept in ``clk_ref``.
     - The logic bench's ``standby_wake`` case: the clamp 40 ns after
       ``oe``, no accumulator move from the fall of ``oe`` to the end of
       standby, and CODE and BAND equal to the applied code and band at
       both ends of standby. ``tb_two_point`` checks each edge of entry and
       wake. The case's phase check after the wake still fails, at cycle
       50 with the x4 gain (``divider-preload``).
   * - W10
     - major
     - A step after a drift carried no offset and lost lock (0.987% at the
       tenth cycle after a -1% drift and a step from 20 to 16). Every step
       now carries the drift register (Q1).
     - The logic bench's ``drift_carry_m1`` case, and its companions at
       +1%, +3% and -3% (see Q1).
   * - W11
     - major
     - A write of N whose entry was not valid changed the ratio alone. It
       is now refused with ``err_n`` and changes nothing.
     - The logic bench's ``invalid_entry`` case: with only N = 16 trained
       and locked, a write of 20 sets ``err_n`` and keeps N, ratio, band,
       code, ``oe`` and lock. ``tb_two_point`` checks the same for N = 19.
       ``oe`` follows ``locked``, and the ``cold_start`` cases check that
       it stays low until lock.
   * - W18
     - minor
     - The LMS credited the phase left by one step to the next entry, and
       its index switched at the write. The index now travels with the
       step to the window's start, and a window that opens while the loop
       is still correcting the last step is dropped (Q3).
     - The logic bench's ``lms_window_return`` case: entry 20 six codes
       high, back to the right entry 16 after 1 to 120 cycles. No return
       moves entry 16 (logic bench run of 63f1f09, typical block models),
       against 110 of 120 for the same case on the logic of 01a34a8.
   * - Q1
     - blocker
     - The offset carry used the gains alone and carried the entry's own
       error as drift. A drift register, which no LMS update touches,
       counts the accumulator's moves outside a step's settling, divided
       by N and by the band's weight w = 1 + 0.0331 (31 - band), the
       inverse of the DAC's gain in Hz per LSB. A step or hop loads the
       entry plus drift x N x w, which is dc x (G_old / G_new) x (N_new /
       N_old), and leaves the register as it is. The register holds from
       a step until 256 cycles have passed with no run of 16 decisions of
       one sign, so the entry's error never enters it, and so does a
       release that follows a step taken while stopped. A table write
       clears it.
     - The logic bench's ``drift_carry_p1``, ``drift_carry_m1``,
       ``drift_carry_p3`` and ``drift_carry_m3`` cases: locked at N = 20
       with the LMS on, the frequency at a fixed code drifts +1%, -1%, +3%
       and -3% over 40 000 cycles, then steps from 20 to 16, 16 to 20 and
       20 to 12 land within 0.019 to 0.042% from the tenth cycle and within
       3.6 ps 300 cycles later. The -3% case hops to band 27 during the
       drift and steps into the faster neighbours. The logic bench's
       ``entry_error_carry`` case: with entry 20 six codes high, locked at
       20 through a release and through a step, a step to the right entry
       16 loads its own code 654 both times. Both from the logic bench run
       of 63f1f09 (typical block models). The weight follows the typical
       band capacitance, so a corner whose fit differs carries with a
       small error of scale. The logic test ``tb_drift`` checks a step
       each way and a hop against hand-worked carries (639, 3 and 5 690
       units of 1/64 LSB) within 4 units and 0.1% of the offset.
   * - Q3
     - major
     - A window opened at the first change of sign saw only the return.
       The window opens at the step's first decision, with the entry's
       index latched there, and its update is dropped when the step lands
       within 32 cycles of a run of eight decisions of one sign, which is
       how the logic sees that the previous step's error has not yet
       changed sign and settled.
     - The ``lms_window_return`` sweep (W18) and the logic bench's
       ``lms_window_isolated`` case: from lock, steps into entries 2, 4, 6
       and 8 codes off either way each move the entry one code toward the
       model's. ``tb_two_point`` checks that a step in a run of early
       decisions moves no entry.

Findings of the review of the third release
-------------------------------------------

The sign-off and the loop bench of the release in progress were read and
run by reviewers who had no part in them. The rows below are those that
the single loop bench, the short integral bench, the cheaper benches and
the logic bench's temperature cases answer, and the last two rows before
Z3 are faults found after the review, of the band hop and of the range. The circuit's part of X2 (a large filter capacitor on ``vbp``,
shorted and opened while the ring is clamped) is not built in this
release.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 44

   * - ID
     - Severity
     - Failing case and fix
     - Covered by
   * - X1
     - blocker
     - The sign-off had no room under CI's 120 minutes (6681 s). One
       ``loop`` bench a corner searches, fits and places once, and runs the
       lock start and the step of N side by side while the model is fitted
       in one process; the ``agree`` bench leaves the sign-off; the
       integral sign moves to the short ``integral`` bench; ``osc`` runs in
       three processes; ``div`` bisects two points a step; the band search
       runs its bands one after another in one deck a process; ``bbpd`` and
       ``d2s`` use KLU. ``.ci/run`` runs the sign-off in five bench slots,
       so that the benches' own parallel runs keep the ngspice processes
       near the eight cores.
     - The CPU seconds of every bench by corner, which every command bench
       prints as ``bench_cpu_s`` and ``.ci/run`` prints in a table
       (``tools/cpu_table.py``), and the wall and CPU time of the
       clean-clone ``.ci/run`` in the README (Sign-off time).
   * - X2
     - blocker
     - The loop bench hid the step that opening the filter shorts puts on
       the ring. The lock start now begins with every short that a wake
       opens still closed, and they open in its 14th compared cycle; the
       fit runs hold them closed throughout.
     - The ``loop`` bench's lock start, which prints the error through the
       opening (``open_error_before_ps``, ``open_error_ps``,
       ``open_step_ps_per_cycle``). At tt (block run, schematic) the
       opening changed the error's slope by -7.1 ps a cycle and the loop
       lost lock, the error running to -291.4 ps: a finding of the circuit,
       listed as ``replica-short-kick`` with the lock rows it fails. The
       circuit's repair is pending.
   * - X7
     - major
     - The lock showed the proportional path alone, from the easy side.
       The lock start goes 50 ps off against the pull-in of the preset's
       code error, with the accumulator's fraction three units from the
       code boundary that its decisions cross, and the bench fails unless
       the DAC steps during the run with a ring step within 20% of the
       fitted one.
     - ``tests/test_lock_start.py`` (side, fraction, log, DAC step on known
       cycles) and the ``loop`` bench at every corner. At tt (block run,
       schematic) the start went late from code 599 against an exact
       599.186, the DAC stepped from 599 to 600 in the 6th cycle, and the
       ring moved +68.24 kHz against a fitted +67.17 kHz (1.016).
   * - X11
     - major
     - The step's agreement was decided in one cycle and its phase not
       judged. The bench prints the step's phase difference beside
       ``agree_step_pct``, and the model's band lag is fitted on the step
       that the bench runs.
     - The ``loop`` bench's ``step_phase_difference_ps``,
       ``step_phase_model_ps`` and ``step_phase_transistor_ps``. At tt
       (block run, schematic) 11.179% with a phase difference of 131.3 ps
       (the transistor loop loses 183 ps at the reload, the model 52 ps).
       The model copy without lags, replayed by ``make model-faults``, is
       not caught at tt (``model-faults`` in ``signoff/pending``). The
       band switch's transient is not modelled beyond its fitted lags.
   * - X15
     - minor
     - The fit and loop decks ran at different truncation tolerances.
       Every loop deck form (search, fit, placement and compared runs)
       sets ``trtol=1`` itself. The ``osc`` deck keeps the default, since
       no loop deck takes its preset from it any longer.
     - ``tests/test_search.py`` (the loop decks' common options) and a
       one-off run of the search deck at band 24, code 512, tt, 10 ps, with
       ``trtol=1``, with the default and with one unconnected XSPICE device
       (see Loop deck checks in ``bench/loop/README.md``).
   * - X19
     - major
     - Each N takes the range with most room, the band tracking hops band
       by band with learned spacings, and a rerun that locks clears the
       count.
     - ``ring_span`` at three temperatures at every process, the logic
       bench's temperature cases, ``tb_drift``.
   * - Hop after calibration
     - major
     - After a calibration a hop carried a drift counted at the reset's
       band, and after a recalibration twice. Hops take their own
       spacing, entry writes clear the register, and its scale follows
       the N and band in use.
     - The logic bench's ``calibrated_drift_tt`` case and ``tb_drift``.
   * - Across the range
     - major
     - A part loses lock as the die crosses -40 to 125 C: N = 13 to 15 at
       tt, 16 to 20 at ff, most N calibrated at an end. Unrepaired after
       three attempts: the ring moves more than its ranges overlap.
     - The logic bench's temperature and range-hold cases, failing.
   * - Z3
     - major
     - One preset served runs at two step controls. Every transistor run
       of the ``loop`` bench, fit, placement and both compared runs, holds
       one 10 ps step from time zero.
     - The bench's log, which says so before the compared runs, and
       ``MAX_STEP_PS`` shared by every loop deck form.
   * - Z5
     - major
     - Three transistor runs a corner did not fit beside the rest. The
       lock start is also the phase comparison, so the bench runs two
       whole transistor loops a corner.
     - The bench's own CPU figures (``transistor_cpu_s``,
       ``compared_runs_cpu_s``, ``model_fit_cpu_s``, ``bench_cpu_s``) and
       CI's table by bench and corner.

Planted faults
--------------

Each ``[[fault]]`` of ``signoff/wandl.toml`` is a patch under
``tests/faults/`` that signoff applies to a copy of the project. The run
must turn the named item from passing to failing.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Fault
     - Slip it plants
     - Part it guards, and the check that must fail
   * - ``lms_sign``
     - The LMS moves a table entry up where its window's decisions were
       early, and down where they were late.
     - The LMS in the logic. The logic bench's ``lms_learns`` case.
   * - ``integral_sign``
     - The integral path moves the accumulator up after an early decision
       and down after a late one.
     - The integral path of the loop (finding W7). Row ``integral_sign``:
       the ``integral`` bench counts every decision that ``itail`` does not
       follow; with the fault it printed 26 wrong moves of 26 judged at tt
       (block run, schematic). The ``loop`` bench keeps its own check, which
       stops a transistor run at the first wrong move.

The faults in a circuit, in a circuit that moves a row of the model, and in
the layout of ``ring_core`` are not built yet (``signoff/pending``).
