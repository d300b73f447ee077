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
     - ``loop`` bench: its search, its 100 ps start and the CPU time it
       prints (``cpu_s``, ``ms_per_point``). The main run takes over 30
       minutes a corner in this release, so the two-run form is pending
       (``loop-cpu-time``).
   * - R2
     - blocker
     - Wake cannot reach phase lock in 30 cycles when the ring restarts
       from an undefined state. ``ring_core`` clamps one node while
       stopped, and one flop releases the clamp and the divider reset
       together.
     - Clamp: ``ring_core`` (``run``), exercised by every ``osc`` and ``loop``
       run. Release flop: logic test ``tb_two_point``. Divider preload and
       the wake runs: pending.
   * - R3
     - blocker
     - Standby keeps the logic clocked and exceeds 50 uW. One clock gate at
       the root of the logic clock, low-power modes for the bias core and
       the reference receiver.
     - ``bias`` and ``ref_buffer`` standby modes exist. Clock gate and the
       ``power`` bench: pending.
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
     - ``err_n`` for N outside 12 to 20: logic test ``tb_two_point``. The
       rest: pending (sequencer and logic bench).
   * - R6
     - major
     - The injection lag biases the LMS. Band and code are staged on the
       falling edge of ``clk_ref`` and clocked by the divided clock at the
       reload, with P and S. The LMS sums 256 decisions and moves the entry
       only past 32.
     - Logic test ``tb_two_point`` (staging, reload, LMS window); ``make step``
       on transistors. The 50-step model run: pending.
   * - R7
     - major
     - The step agreement cannot see loop gain or sign. A 150 ps phase step
       in lock is compared as well.
     - Pending (``agree`` bench).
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
     - Pending (lock detect and relock).
   * - S5
     - major
     - A ratio register on the divided clock would load the counters one
       count after the DAC and band change. The counters take the staged P
       and S directly at their reload, and the logic stages P and S on the
       falling edge of ``clk_ref``, half a cycle before it.
     - Fixed in this release. Logic test ``tb_two_point`` checks P and S
       staged before the reload; the divider's block bench shows a change of
       P and S taking effect at the next count start; ``make step`` shows
       the first count after the step on transistors.
   * - S6
     - major
     - Standby clamps the ring that the output enable's retiming flop
       needs, so ``clk_out`` can show a runt on entry and early edges on
       wake. Drop ``oe`` first, clamp the ring two reference cycles later,
       and hold the retiming flop in reset while the ring is clamped.
     - Pending (standby machine and ``out_buffer`` reset). ``out_buffer``
       already retimes ``oe`` glitch-free while the ring runs (its block
       bench).
