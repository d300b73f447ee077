Design failures
===============

Each note gives what failed, its cause and the fix. Figures come from the
schematic netlists at tt unless a corner is named.

Threshold bridges into the logic
--------------------------------
The first co-simulation clocked every register twice per reference edge.
The ``adc_bridge`` had ``in_low`` below ``in_high``, so each edge passed
through an unknown state and Icarus saw 0 to X and X to 1 as two rising
edges. The bridges into the logic now use one threshold at VDD/2.

Registers on the divided clock came out unknown
-----------------------------------------------
In the logic test the DAC and band registers stayed unknown after reset.
The reset was low from time zero, so Icarus saw no falling edge of
``rst_n`` and the registers on ``div_clk``, which had no clock edge yet,
were never reset. Benches now raise reset and then drop it, as a real
power-on reset does.

Ring released before the bias had started
-----------------------------------------
``bias`` needs about 185 ns from ``en`` to reach 1% of its current, and the
DAC follows it, while the logic released the ring one reference cycle after
the analog enable. A cold enable now waits 15 reference cycles before it
releases the clamp and the divider. A wake from standby, with the bias core
running, still waits one cycle.

Writes made in standby stale at the wake
----------------------------------------
The eight-bank crossing wrote a bank only when the divided side's pointer
left room, and that pointer stands still while the divider is held. After
eight writes of N in standby the last bundles never left the writer, and
the wake applied an older N's ratio, band and code for seven reloads. The
crossing is now one bundle with a handshake whose writer takes every change
while the divider is held, and the divided side takes that bundle at its
first edge after the release (logic bench, ``standby_writes``).

Oscillator bench too slow
-------------------------
The first ``osc`` bench took 50 s a band (about 7 ms a time point) with
``reltol=1e-4``. The benches now use the default ``reltol`` with KLU, which
halved the time a point, size each run to the band's period and run the
bands in two ngspice processes. Against ``reltol=1e-4`` the frequency moved
by 4e-5, about half a DAC LSB.

d2s with a PMOS input pair could not switch at 1 GHz
-----------------------------------------------------
With the ring's swing near VDD a PMOS pair sees about 0.6 V of gate drive
and gave 800 ps of delay. ``d2s`` is now AC-coupled into inverters held at
their switching point by a high-value poly resistor.

Ring clamp to ground would draw 1 mA in standby
-----------------------------------------------
Clamping ``op0`` to ground puts the diode load of that node across the
supply whenever the ring is stopped. The clamp instead steers the stage-0
tail into ``op0``, which stops the ring with no extra current. Its margin is
10 mV as sized, so it is to be widened.

Proportional step five times too small
--------------------------------------
The proportional current was first sized from the tail mirror ratio of 1:1.
The measured gain of the ``fast`` port is 104 Hz/nA, 1/28 of the ``itail``
port's gain, because the replica does not see the ``fast`` current and the
swing falls as the tail rises. The unit current was rescaled from the
measured gain.

Nodes with no DC path under the band capacitors
-----------------------------------------------
The small band weights are MIM units in series, which leaves nodes between
them with no DC path, and the operating point then took minutes of gmin
stepping. Every deck sets ``rshunt=1e12``.

Lowest band above 600 MHz at ff_cold
------------------------------------
With 6.6 um MIM units the lowest band at DAC code 0 ran at 617 MHz at
ff_cold, because the resistor-defined bias gives more current at low
resistance and the capacitors are low there. The units were then made 7.3 um
on a side, which moved it to 552 MHz (``osc`` bench, schematic). The coarse
range has since taken over this job, and the units are 5 um (last note).

d2s stuck at ss_hot
-------------------
At ss_hot in band 17 the ring swung only 0.18 V a side and ``d2s`` held
its output high. Its cross-coupled pair, meant to be weak, had the same
size as the inverters it keeps complementary and latched them. The pair is
now 0.42/1.0. The bias resistors went from 570 to 200 kOhm, so the step in
the ring's common mode at release settles in about 4 ns instead of 11.

Band step of 9.8% at ss_hot
---------------------------
After the larger MIM units, the step from band 15 to band 16 reached 9.8%
at ss_hot and the two bands no longer overlapped, while tt stayed at 4.9%.
The band switches had been sized with the unit, and at ss_hot their on
resistance left the largest weights partly switched. Every band switch is
now twice as wide.

Ring frequency drifting 1% after start
--------------------------------------
In the first closed-loop runs the ring started at the searched frequency and
then fell by about 1% over some 500 ns, at tt and at ss_hot, so the loop
never locked. The drift followed the RC of the DAC's base-current filter and
vanished while the filter resistor was shorted. Its cause was the
simulator's shunt on every node, then 1 GOhm: the few nA it drew from the
filter node dropped a millivolt across the 369 kOhm filter resistor. The
shunt is now 1 TOhm, which still gives the series MIM nodes a DC path, and
the frequency then holds within 0.01% from 20 ns to 180 ns after start (ss_hot,
the only corner run).

Loop preset about ten codes slow
--------------------------------
With the drift removed, a 45-cycle run of the tt loop deck, started 100 ps
off, still lost about 15 ps a cycle. The ring ran about 0.08% slower in the
closed loop than in the search that chose its band and code. The cause was
the simulator, not a block. The search ran at a 10 ps maximum step and the
loop at 20 ps, and the simulated ring runs 0.07% slower at 20 ps. The loop's
breakpoints every 20 ps in its last 20 cycles moved it again, and band
switches opened after the operating point added some 5 codes. Every run whose
frequency or phase is compared now keeps one step control from start to end
(now 10 ps, the band search's too), the ring is fitted in runs of the loop deck itself (the same logic and
sequence, with the detector held at one decision), and the loop bench takes
the two-run form.

Release loaded the reset codes
------------------------------
With the divider held, the DAC and band followed the staged values, but at
the release they switched to the registers on the divided clock, which still
held their reset values (code 512, band 16) until the first divided edge. In
the first fit runs, whose logic sees no divided edge, the ring ran at 689 MHz
instead of about 1000 MHz for the whole run. A flop set by the divider reset
and cleared by the first divided edge now keeps the staged values in use
until that edge (``tb_two_point``).

Step run outside the sign-off settings
---------------------------------------
The step run called ngspice directly, without the start-up file that signoff
gives its benches (``ngbehavior=hsa``), and the same deck then ran 2.4% fast.
Its N = 19 entry landed 2.3% above its target for this reason. The step and
the whole-transistor lock are now benches of ``signoff/wandl.toml`` that no
row uses, run through ``signoff sim`` by ``make step`` and ``make lock``.

Transistor run started away from its prediction
-----------------------------------------------
The first transistor run placed its reference from the first divided edge of
the fit runs and started 35 ps earlier than aimed (tt). The fit runs hold the
detector's input at a fixed level and load the divider's output with a
capacitor, so their divided edge is not timed exactly as in the loop. A short
run of the whole transistor loop, beside the settling run and as far as the
first compared edge, now gives the start. ``make lock`` still places its
start from the fit runs, and its record says where it really started.

Transistor run with every decision early
----------------------------------------
Started at the settling run's last error, the same transistor run made nine
early decisions and no late one, so the sign of the correction could not be
read. The transistor detector trips about 8 ps from where it trips in the
settling run, whose divider edge comes through a kit buffer. The transistor
run now starts 15 ps late of the settling run's mean error, so its first
decisions are late and the error crosses the detector's threshold within the
ten cycles.

Settling run at ff_cold does not settle
---------------------------------------
At ff_cold the settling run, preset to the fitted code, gains about 1 ps a
cycle even with late decisions for its first 25 cycles and ends 48 ps off
after 100 cycles (88 ps at worst over the last 20). The fit runs measure the
ring 25 to 65 ns after release, while the DAC's base current is still moving
after its filter short opens (0.47% at ff on the ``idac`` block bench), so the
code that the fit finds is about three codes low later in the run. This stays
open with ``idac-wake-shift``.

Step run released two cycles late
---------------------------------
The first step run under signoff's settings wrote the N = 19 entry into the
table before the wake. The two writes delayed the wake and the release by two
reference cycles against the fit runs, whose first divided edge places the
reference, so the reference was moved before the release and the loop ran
about 3.6 ns off in phase. The bench's check of the release edge stopped it
after the run. The entry is now written after the wake, so the release comes
on the same edge as in every other loop run.

Oscillator bench timed out beside the loop bench
-------------------------------------------------
In the first whole sign-off with the two-run loop, the ``osc`` bench passed
signoff's 30-minute limit at every corner with about half of its bands done.
It needs some 31 minutes of CPU a corner in two processes, and it shared the
eight cores with the loop bench's nine fit runs. The bench now has 90 minutes.

d2s stopped working at ss, 1.71 V, -40 C
----------------------------------------
The v0.1 converter's standard-Vt inverters had a small-signal gain near 1 at
ss, 1.71 V, -40 C, where the ring's swing fell to 0.2 V, so ``d2s`` held its
output high and no divided edge came above about 410 MHz. The first two gain
stages now use lvt devices, and the converter keeps a duty of 47.5 to 51.2% at
0.15 V of differential swing at every corner and crossing (``d2s`` bench).
Without standard-Vt stacks under the lvt stages the stopped converter leaked
3.05 uA at ff, 1.71 V, 125 C; with them it draws 0.70 uA.

First coarse ranges dumped a milliampere
----------------------------------------
The first choice of tail ranges (0.7, 1.0, 1.4 and 1.7 of the v0.1 current)
kept every finger biased and steered the unused ones into a dump at VDD, so
the default range threw away about 1 mA. The steps were then made 0.8, 1.0,
1.2 and 1.4, and with the smaller band capacitors of the last note they are
0.6, 1.0, 1.2 and 1.6.

Binary splitter of the DAC did not converge at ss_hot
-----------------------------------------------------
The lower six bits of the DAC split a copy of the unit through devices of
L = 20 um. At ss_hot the operating point did not converge. The splitter uses
0.84/10 devices, and the DNL at the binary carries stays within the row.

Standby collapses the DAC's filtered gate
-----------------------------------------
The repaired ``idac`` grounded its filtered unit gate in standby, and the
bias cut the DAC's reference with it. The gate fell by 857 mV, and the 10 uA
reference recharged the filter and the gates so slowly that ``itail`` was
1.55 uA just after a wake and 50.7 uA of 311 uA 49 us later (``idac_standby``
bench, tt). No gate is grounded now. Standby cuts every DAC branch at its
drain and its source, leg 0 of the input diode keeps 1.25 uA from its own
bias finger, and RF is opened, so ``vnf`` keeps its charge and returns to its
running voltage when the branches come back.

A drain cut alone moves the filtered gate
-----------------------------------------
A saturated mirror that is cut only at its drain ends with zero drain
voltage, and its channel draws charge from its gate. The bias cut its three
outputs that way, which moved ``vpf`` at standby entry and back at the wake,
so the DAC's reference came back high after every wake. An extra cut at the
source alone left part of the error, because the cut nodes themselves swing
and their junctions take charge. Every output is now cut at both ends, and
RP is opened in standby, so ``vpf`` keeps its charge.

The bias core was off in standby in the assembly
------------------------------------------------
The assembly drives the bias's ``en`` from ``analog_en``, which the logic
drops in standby, so the core that the plan keeps on in standby was turned
off with everything else. The core now runs while ``en`` or ``stby`` is
high. At a wake the logic lets ``stby`` fall one reference cycle before
``analog_en`` rises, which still left the core off for that cycle. The logic
now has a ``bias_en`` output, high while the IP is enabled or ``analog_en`` is
high, and the assembly drives the bias's ``en`` from it, so the core runs
through standby and its wake. The order of ``stby``, ``analog_en`` and the
clamp is unchanged.

Narrower input legs raised the DAC's gain
-----------------------------------------
Splitting the DAC's input diode into eight legs of 4.125 um, a third of a
unit, raised the base current and the LSB by about 2.5% at tt (``idac``
bench), because the narrower devices carry less current at the same gate
voltage. The legs are 4.23 um wide, which gives the ratio of the six 5.5 um
legs they replace.

Bias filter outlasts the cold-start wait
----------------------------------------
The bias outputs are filtered at 16 kHz, so after ``en`` they settle with a
time constant of about 12 us (60 us to settle), while the logic releases the
ring 15 reference cycles (300 ns) after a cold enable. The loop benches start
with the bias already running, so they do not see it. The start-up sequencer
must wait for the bias, and this is open as ``bias-start-time``.

Divider copy of P and S costs speed
-----------------------------------
Latching P and S into a copy at the reload removed the extra divided edge of
a step down (V9), but the new path through the copy's enable and latch does
not settle within one ring cycle at high input rates. At ss_hot the repaired
divider takes the ratio one count late on large steps at 1600 MHz and above
(``div_speed`` bench), where the v0.1 divider counted to 2300 MHz. It counts
every pair of N right at 1000 MHz at every corner (``div_pairs`` bench). This is open
as ``counters-speed``.

False operating point inside d2s
--------------------------------
In one deck of the ``model`` bench the ring ran 1.5% slower at a higher DAC
code, while the same cells in another deck tuned as expected. The operating
point inside both ``d2s`` copies was false: ``gn`` sat near 259 V and ``rn``
near -77 V. The body-resistance factor of the kit's ``res_xhigh_po`` model
has a negative coefficient and reaches zero near 368 V across a 35 um
resistor, so Newton can settle on a branch where the resistor is nearly a
short. Nothing is reported, and the state lasts the whole transient, with the
n half of each converter dead and the ring loaded unevenly. Every bench that
places the converters now sets ``gn`` and ``rn`` to VDD as a nodeset, their
level while the ring is stopped, and the ``model`` bench stops if ``gn``
leaves the supply range. A fix in the cell is open as ``d2s-false-op``.

Oscillator bench read the ring before it settled
------------------------------------------------
To save CPU the ``osc`` bench was first cut to 9 ns of settling and five
measured periods. The ring and the converters settle for about 12 ns after
release at ss_hot, so several settings read up to 3.6% fast and the least
overlap at ss_hot read -9.2%. The bench measures from 14 ns again, over eight
periods, and sizes the step to the period, which halves its CPU against a
fixed 10 ps step (35.3% least overlap at ss_hot). It now takes 35 points a
period in one process, so that the loop bench has the cores in CI.

Range 0 has a narrow DAC span at ff_cold
----------------------------------------
With calibration keeping the lowest range that spans 600 to 1000 MHz, the
``osc`` bench picked range 0 at ff_cold, where adjacent bands did not
overlap (-234.7%). Calibration now keeps the default range 1 wherever it
spans every target. The narrow span came from the band plates' holds (next
note).

Band plates held to ground made the bands non-binary
----------------------------------------------------
With the repaired cells the ``osc`` bench missed the band overlap at ff_cold
(-15.1% in range 1, and -234.7% in range 0). The DAC was not the cause: the
``idac`` bench gave the same span at ff_cold as at tt (27.0 uA). The band
steps were irregular instead, 1.5% for band 0 to 1 and 7.2% for band 3 to 4.
Each switched-off plate was held to ground by a 0.42/2 device with its gate
on the band bit, about 10 kOhm, which is close to the reactance of the 13 fF
band 0 capacitor at 1 GHz. The small bands stayed partly switched in, by an
amount that moved with the corner. A 200 kOhm poly hold to ground alone was
no better: range 1, band 31 ran at 1070 MHz at ff_cold against 1239 MHz with
the device hold and 1060 MHz with no hold. The likely cause, a plate that
swings below ground and turns its switch on, was not probed. The off plate is now pulled up to a copy of the band bit,
taken from the switch's gate inverter so that the resistor never loads the
band input, through a poly resistor sized for 2.7 ns with its capacitor. Its
swing then stays above VDD minus the ring's swing, and the switch stays off.

With binary bands the step grows towards the top band, where the fixed node
capacitance is all that is left. At 7.3 um units a band 0 step near the top
band was estimated at about 9.6% of f at ff_cold from the periods of bands 1
to 4, 15, 16 and 31, more than the DAC span there. The units are now 5 um on a
side, the smallest that the plan allows.
The smaller bands narrow each range, so at ff, 1.71 V, 125 C range 0 at 0.8
of the default tail started at 729 MHz (``ring_span`` bench). Range 0 is now
0.6 of the default tail and range 3 is 1.6, and every corner and crossing
again has a range that spans 600 to 1000 MHz.

Moved reference edge lost inside the pulse before it
----------------------------------------------------
In a sign-off run the ss_hot transistor run gave no jitter or spur figure.
Its prerun put the first divided edge 9.92 ns before reference edge 8, so
the bench moved the reference 9.93 ns early from that edge on. Each pulse of
the reference was high for half a period after its rise, so edge 7's pulse
ended 0.07 ns before the moved edge 8 rose, within one 200 ps edge; the deck
writer dropped the points that did not come later than the last one, and
edge 8 vanished. The window then paired the first divided edge with edge 7
(-9891.6 ps), and the bench judged the run as out of lock, although the
other nine errors ran from 12.9 to -13.9 ps with 20 ring periods in every
divided period. A pulse now ends halfway to the next rising edge where that
edge comes sooner than a period, and the writer refuses edges closer than
four edge times instead of dropping points (``test_search.py``).

Random jitter above 12 ps
-------------------------
The ``model`` bench's estimate at tt stays above the 12 ps row. The v0.1
bias chain gave 155 ps; with the repaired bias and DAC it gave 23.5 ps, and
23.7 ps on the final ring (kp x4, 4.68 MHz, tail chain 21.5 ps). Two more
attempts were made on copies of the cells through ``signoff sim`` of the
``model`` bench at tt (schematic), and neither was kept:

- Larger tail mirror. Per-device ``.noise`` of the chain deck showed the
  ring's ``nref`` diode (MNI, 4/1 x 6) as 77% of the 25.7 pA/rtHz at 1 MHz,
  87% of it flicker. With MNI and every tail unit at 12/3 (same W/L, so the
  tails still carry 305 uA against 307 uA in the diode; MNI alone at 12/3
  gave only 228 uA) the chain fell to 17.0 pA/rtHz, but the estimate rose to
  30.3 ps: the loop chose band 26, the proportional step fell from 3.22 to
  2.88 ps, and x4 gave 2.92 MHz. The chain's current was not the main source.
- Quieter replica. By the sensitivities of the same run, the replica's noise
  on ``vbp`` (199 nV/rtHz at 1 MHz, at about 1.0 GHz/V) moves the ring three
  times as much as the ``itail`` chain (202 against 69 Hz/rtHz, worked by
  hand from the densities and tuning gains that the run logs). Its
  quarter-size mirror diode MRD gave 52% of it and the amplifier pair 32%,
  nearly all flicker. Mirror units at 3/3 brought ``vbp`` to 142 nV/rtHz
  with the replica settling unchanged (4.14 ns at tt, 5.74 ns at ss_hot);
  a larger amplifier pair, with the same 3/3 mirror, slowed the settling to
  7.9 ns at tt (4/1) and 14.8 ns at ss_hot (6/1.5) and was dropped. With the quieter replica, x4
  gave sigma 15.4 ps at 8.49 MHz and x2 51.9 ps at 0.83 MHz; the plan's rule
  takes the trim nearest 2 MHz, x2, and the estimate became 51.8 ps.

Because sigma and the bandwidth are solved together, one factor of two in
the proportional step moves the bandwidth by a factor of ten near 2 MHz,
so the estimate depends as much on the trim steps as on the noise. The
next attempt needs finer proportional steps in ``prop_path`` and the logic
together with the quieter replica; ``random_jitter`` stays in
``signoff/pending``.

The replica's repair for its settling time (below) lowered its noise on
``vbp`` to 168 nV/rtHz at 1 MHz, and as in the second attempt the estimate
moved from x4 (9.95 MHz, sigma 15.7 ps) to x2 (0.83 MHz, sigma 56.2 ps): the
``model`` bench's block run on the final cells gives 56.1 ps, against 23.7 ps
with x4 before the repair.

The third attempt fed the replica from a fixed current behind a filter near
4 kHz, gave the proportional path eight steps 1.4 times apart, and added the
filter resistor's thermal noise to the estimate: the ``model`` bench at tt
gives 4.951 ps (block run, schematic), which meets the row. Each attempt's
record is in ``doc/attempts/``.

Replica settling at ss_hot
--------------------------
The replica's ``vbp`` settled within 10 mV in 5.81 ns at ss_hot against
5 ns (``ring_replica`` bench of the sign-off run; 4.17 ns at tt, 4.23 ns
at ff_cold), and in 6.48 ns at ff, 1.71 V, 125 C. Two attempts on copies
of the cell were not kept: the quieter 3/3 mirror of the random-jitter
work left it at 5.74 ns, and a larger amplifier pair slowed it.

The node waveforms of a third set of block runs showed three causes, none
of them the amplifier's small-signal gain alone. The enable switch sat
under the tail device MAT, so at enable MAT's source fell by about 0.19 V
and its gate-source capacitance pulled the ``ibias`` diode down by about
90 mV, which recovered over some 10 ns and starved the tail. The divider
that sets ``vref`` was switched at its foot, so ``vref`` started at VDD
and for the first nanosecond the amplifier drove ``vbp`` the wrong way.
And with a standard-Vt pair the tail node sat near 0.1 V at ss and 1.71 V,
so MAT ran in triode. Doubling the tail current did not help (5.36 ns at
ss_hot, 7.60 ns at ff_cold, where the larger kick on ``ibias`` left a slow
tail), nor did wider pairs, which overshot, with or without a symmetric
output stage (up to 10.4 ns).

Fix: the enable switch moved above MAT, the divider's switch moved to its
top as a PMOS so ``vref`` rests at ground, MAT and its diode went to
L = 0.5, and the pair became nfet_01v8_lvt at 3/0.5. The block runs of
the repaired cell (``signoff sim`` of ``ring_replica``) settle in 2.71,
3.26 and 2.47 ns at tt, ss_hot and ff_cold, and in 3.07, 4.47, 3.12 and
2.45 ns at the four crossings (ss 1.71 V -40 C, ff 1.71 V 125 C, tt with
passives high and low), all without overshoot. The price is a larger
static error at range 3 at 1.71 V and 125 C, where the low level sits at
0.947 V at ss_hot and 0.951 V at ff against a ``vref`` of about 1.015 V
(0.968 and 0.971 V before), because the pair's output device then runs
near triode.
Band switching settles slowly at the cold and high-passives crossings
---------------------------------------------------------------------
The ``band_order`` bench misses its one-code row at two crossings, run
once each through ``bench/crossings/crossings.toml`` on the final cells:
14.2 codes at ss, 1.71 V, -40 C and 1.41 codes at tt with passives high
(12.6 and 1.09 codes with the replica before its repair, so the replica is
not the cause). It is met at ff, 1.71 V, 125 C (0.004 codes) and at tt with
passives low (0.017 codes). The periods of the ss, 1.71 V, -40 C run show
no lasting dependence on the order of the bands but a slow transient: after
band 10 is switched to band 21 at 3 ns the ring runs at 859 MHz at 7 ns and
falls towards 817 MHz with a time constant of about 8 ns, still 0.04% fast
at 43 ns, while the bench measures from 25 ns. The open plates are pulled up
through poly sized for 2.7 ns at tt, and the resistor and the off switches
are slower at cold with passives high. Not repaired yet: a band change at a
step would leave a phase error of some hundreds of picoseconds there, so
the pull-up needs a lower resistance, which changes ``ring_core``; the
finding is listed under ``crossings`` in ``signoff/pending``.

DAC DNL past -0.5 LSB at two mismatch seeds
-------------------------------------------
With 20 fixed mismatch seeds (``make idac-dnl``) the DAC met DNL above
-0.5 LSB at tt (worst -0.426 LSB) but missed at ss_hot (-0.5045 LSB, seed 19,
959 to 960) and at ff_cold (-0.5033 LSB, seed 10, 543 to 544). Block runs
without mismatch showed the cause at ss_hot: the units' cascodes (2.4/1.2, a
W/L of 2) ran at a higher current density than the splitter of the lower
bits (64 units of 0.84/10, a W/L of 5.4), so the units' source node sat
below the copy's and ran short of headroom at ss_hot, where the DNL was
already -0.20 to -0.31 LSB and fell with the code. At ff_cold the miss was
the splitter's random mismatch (0.30 LSB standard deviation at that step).

Two attempts were made on the cell. Both took the cascodes to 6.4/1.2, the
W/L of the whole splitter. With splitter units of 1.68/20 the 20 seeds met
the row, but the update charge reached 1.88 fC at ss_hot against 1 fC
(``idac_glitch``). With units of 1.2/14, twice the area at about the same
W/L, the 20 seeds gave -0.336, -0.325 and -0.412 LSB at tt, ss_hot and
ff_cold, each at the 63 to 64 carry, with 0.13, 0.78 and 0.32 fC of update
charge, all on the ``idac`` benches. In the sign-off run that followed,
however, the ``osc`` bench at ss_hot gave a least band overlap of -20% and a
DAC span of 0.41 band steps, and ``band_order`` 1967 codes, where the run
before the change had 60.7% and 0.084 codes. The ring benches load the DAC
with the ring's own input devices and replica, which the DAC's block bench
does not, so the wider cascodes at ss_hot fail there; the cause was not
traced further, and the second attempt was dropped. The row stays in
``signoff/pending`` (``idac-dnl-seeds``) with two recorded attempts.
False operating point in the model bench's tuning run at tt
-----------------------------------------------------------
On the final cells the ``model`` bench stops at tt: of its four tuning runs
at band 25, the one at the chosen code + 32 with early decisions settles with
the DAC at 1.59 mA, the ring at 2.15 GHz and ``vbp`` at 0.14 V, while the
code - 32 run and the code + 32 run with late decisions settle at about
313 uA and 1000 MHz. It does so alone in its deck as well as second in a
deck shared with the code - 32 run, so it is a second solution of the
operating point for that setting, not a state carried over from another
run. The bench then finds the ring slower after late decisions than after
early ones and stops, so ``step_settling``, ``step_overshoot``,
``wake_lock`` and ``random_jitter`` have no figure at tt. The same setting
settled normally with the replica before its repair, and with the DAC
sizes of the dropped DNL attempt. Not repaired yet: the operating point
needs a start that rules out the high state (a nodeset from the DAC's own
bench, or a ramped enable), and the rows are listed in ``signoff/pending``.

Loop jitter and spur described a drift
--------------------------------------
At ss_hot every decision of the ten-cycle transistor run was late while the
phase error fell from +10.2 to -15.6 ps, yet the bench printed 0.3 ps of
jitter and a spur of -101.9 dBc. The time interval error was taken about a
line fitted to the run's own edges, which removes any constant frequency
error, and the spur was read over 8 of 9 cycles, which is leakage. The time
interval error is now taken against the ideal period Tref/N from the first
change of decision sign, a run without one gives no figure, and the spurs
are read over whole cycles of each tone.

Start placed one ring period off
--------------------------------
With the ring fitted once at codes 514 and 610 (tt, band 25), the first
divided edge after release came at 32.15 and 33.08 ns: the ring's start
from the clamp took one ring period more at code 610. The start of a run at
code 569, interpolated between the two, then landed 559 ps early instead of
50 ps late. A short run of the same preset, as far as the first compared
edge, now places the reference for the loop run.

Detector zero set by unmatched drivers
--------------------------------------
The ``bbpd`` bench drove both detector pins from kit buffers, but in the
loop ``div_clk`` came from the counters' small output inverter (145 ps
edges at tt) and ``clk_ref`` from ``ref_buffer`` (99 ps), so the detector
switched at -14.2 ps and the loop locked there. The counters' output is now
a copy of ``ref_buffer``'s output stage with an equal wire load, and the
bench drives the pins through the loop's own drivers. A dummy gate on the
detector's tail clock removes its own -6.9 ps offset, leaving -0.4, +4.5 and
-3.0 ps at tt, ss_hot and ff_cold.

Ring fit read a DAC that was still settling
-------------------------------------------
At ss_hot the first one-run lock never changed decision sign in 30 cycles:
the ring, meant to start one code fast, ran 203 kHz (3.6 codes) slower than
the fit had found. The deck's digital nodes start at zero, so the operating
point at time zero held every code at zero, and the preset codes arrived at
the first reference edge. ``itail`` then settled with a time constant of
about 30 ns, through the whole fit window and into the loop run, and
settled about 0.6 uA away from the operating point that the same code gives
from time zero. The logic's outputs now cross into the deck as changes from
their preset levels, with an inverted bridge for every bit that is high in
the preset, so the operating point holds the preset codes. A 250 ns run at
ss_hot then holds the ring within 2 kHz and ``itail`` within 0.1 nA from
20 ns after the release.

False operating point of the bias filter in the loop decks
----------------------------------------------------------
With the codes preset from time zero, the two fit runs held early at ss_hot
started at 1.07 mA of ``itail`` and 1519 MHz, while the run held late at the
same code started at 349 uA. Every node of both solutions was printed: in
the false one the bias's filtered gate ``vpf`` sat at 4.07e8 V behind its
``res_xhigh_po`` filter resistor and ``vp`` at -0.58 V, which no circuit can
hold, so it is an artefact of the resistor model. The loop decks now set
``vp`` and ``vpf`` by a nodeset at 0.6 V (0.53 V in the normal solution at
ss_hot), with the reason beside it, and both runs then start at 349.36 uA.
The ``model`` bench's false operating point at tt has the same signature
(1.59 mA of ``itail``) but was not checked node by node, and the start-up
of the bias from a supply ramp was not run.

The model bench's false operating point at tt
---------------------------------------------
Printed node by node under signoff's settings, the tuning run at code 616
had the bias's ``vpf`` at 4.68e8 V, ``vp`` at -0.75 V and ``vr`` at -0.72 V,
so ``op`` lands on it too. The kit's ``res_xhigh_po`` body resistance passes
through zero at about 2.7 kV across it, and the filter resistor ``XRP`` then
carries a near-constant 0.94 mA. The model bench now uses the loop decks'
nodeset for ``vp`` and ``vpf`` and rejects a run whose ``vp`` or ``vpf``
leaves its range. The ``startup`` bench (``make startup``) ramps the supply
in 1 us and 100 us at code 616 with no nodeset, and the bias, DAC, replica and
ring reach the normal state at tt, ss_hot and ff_cold, so the circuit does
not hold the false state.

False operating point of the ring's open band plates
----------------------------------------------------
``band_order`` read 328 codes at ss_hot in a clean-clone sign-off run, with
the band set from the start at 954.89 MHz and switched in at 932.96 MHz.
Printed node by node, the operating point of the band-21 deck held the open
plates of bit 2 (``bop0_2`` and its five copies) at 188.5 V and their hold
level ``hb2``, an inverter output, at -9.4 V; the band-10 deck held bit 1 at
269.9 V and -12.2 V. The plates reach ``hb`` through ``res_xhigh_po``, whose
body resistance the kit's model turns negative at some hundreds of volts
across a short unit, so this is the resistor model's artefact again, at the
ring. The open bit's last capacitor then ran at 188 V and the ring 2.4% fast.
Every deck with the ring now starts each plate and each ``hb`` at
mid-supply, near both of its levels (``ring_nodesets`` in
``bench/common/loopdeck.py``, used by the ``ring``, ``osc``, ``model``,
``startup`` and loop decks). Both decks then run at 932.97 and 932.96 MHz,
0.218 codes apart (``signoff sim ... band_order --corner ss_hot``, schematic).

Bands leave gaps at ss, 1.71 V, -40 C
-------------------------------------
The ``osc`` bench at the crossing ss, 1.71 V, -40 C, passives high (block
run of commit 03fecd3, schematic) finds range 1 ending at 771.2 MHz, against
1070 MHz on the cells before the replica was fed from a fixed current, so
only range 3 spans 600 to 1000 MHz there. In range 3 the DAC's whole span
moves the ring by 1.5%, while a band step is up to 2.98%, so adjacent bands
leave gaps (least overlap -75.2%). The replica now holds the loads' gate
for a fixed current while the tail current follows the DAC and the range,
which points at the swing growing with the tail current at that crossing.
Not repaired yet; listed as ``crossing-ss-cold-overlap``.

False operating point of the replica's filter
---------------------------------------------
With range 0 at half of range 1, the ``model`` bench's range-0 run at ss_hot
started with ``vbp`` at -0.69 V behind the replica's six ``res_xhigh_po``
filter units, every load fully on and the ring stopped, so the bench found
no ring period. Every deck with the replica now starts the filter's nodes
(``vamp`` and ``vf1`` to ``vf5``) at mid-supply (``replica_nodesets`` in
``bench/common/loopdeck.py``); the same deck then runs with ``vbp`` at
0.944 V.

The start-up bench left kp2 floating
------------------------------------
After the proportional path got its third trim bit, the ``startup`` bench
still gave levels to ``kp0`` and ``kp1`` only. In its supply ramps the
floating input of ``kp2``'s kit buffer drifted high, so the ramps ran at a
larger proportional step than the operating point they were compared with,
and at ss_hot the fast port read 27.06 uA against 23.90 uA. The bench now
sets the logic's reset trim on all three bits and stops when any logic input
of the control half has no level.

The replica's enable drew current through its amplifier
-------------------------------------------------------
With the amplifier's pair widened to 30/0.5, ``vamp`` sat at 0.29 V instead
of ground with ``en`` low, because ``MA4`` and both halves of the pair ran
about 0.5 mA into the pull-down ``MPD`` whenever ``vref`` was up. ``vref``'s
diode is now switched off with ``en`` and ``vref`` held at ground, so ``MA2``
is off and no path is left.

The filter resistor is noiseless in .noise
------------------------------------------
A 7.7 MOhm ``res_xhigh_po`` unit gives 1.9 nV/rtHz in ngspice's ``.noise``,
the noise of its head resistors alone, against 357 nV/rtHz for its body. The
replica's 46.5 MOhm filter therefore adds no noise to ``vbp`` in ``.noise``,
although its thermal noise is about 1.0 ps of the random-jitter estimate.
The ``model`` bench now adds it as its own source, ``vbp_filter``: the
``vbp`` noise run writes both the output noise and the noise referred to a
current into ``vbp``, whose ratio is the impedance there; a one-pole fit of
its lowest points gives the resistance R, and the density is 4kT|Z|^2/R at
the deck's temperature.

Proportional sources at minimum width moved with the corner
-----------------------------------------------------------
Built from 0.42/3.9 unit devices, the eight proportional steps kept exact
ratios but moved -12% at ss_hot and +21% at ff_cold against tt. The sources
are now 2.12/4.1 and 0.98/4.1 devices, which move -3.6% at ss_hot.

The DAC bench loaded the DAC with half the ring's input
-------------------------------------------------------
The ``idac`` benches loaded the DAC with a 24/0.5 copy of the ring's input
diode, while the ring has a 48/1 diode and its tail mirror on ``itail``. With
the real load the previous DAC moved 3.65 fC at one update, against 0.28 fC
read before. The benches now load the DAC with both devices, and the dump
diode was resized to track ``itail``.

Stopped converter leaked through its output driver
--------------------------------------------------
With ``run`` low the converter holds its output low, so its 3.5/0.15 PMOS
driver and the PMOS devices of the third stage and the cross pair on the
``mn`` side are off with the whole supply across them. At ff, 1.71 V, 125 C
the stopped converter drew 0.70 uA (``d2s`` bench, schematic), against the
0.5 uA of its budget. Making every PMOS of the third stage and the cross pair
high-Vt as well removed more of the leak, but the weaker pull-ups moved the
duty at 1500 MHz and ss_hot to 70.6%, and wider ones lost edges there. Only
the driver and its dummy are now ``pfet_01v8_hvt`` (4.0/0.15), and the NMOS
driver and its dummy were narrowed to 1.1/0.15 to keep the duty centred. The
stopped current at ff, 1.71 V, 125 C is now 0.356 uA.

Converter lost ring edges after a wake
--------------------------------------
The converter's hold and the ring's clamp were both released by ``drun``.
The self-bias then needs several nanoseconds to pull ``gp`` up from ground
and ``gn`` down from VDD to the trip point, so the first ring edges after the
release gave no output edge: 3 at ff_cold, 4 at tt and at ff, 1.71 V, 125 C,
and 7 at ss_hot (``d2s`` bench, schematic). A divider preload chosen by trial
wakes would then be a ring period off when the temperature moves.

The ring's clamp now follows ``drun`` through ``clamp_delay`` in the
assembly: a copy of the converter's self-bias resistor and input capacitor,
then two ``clkdlybuf4s50_1`` cells. The self-bias resistors were halved to
0.35x17.5, so the converter settles within that lead. The RC follows the
converter over the passives' corners and the cells follow it over process and
temperature, and the lead runs from 2.1 ns at ff_cold to 4.6 ns at ss,
1.71 V, -40 C.

The lead must end inside a window. If the ring starts early, the converter's
inputs are still far from the trip point and edges are lost: nine delay cells
with the full resistors lost one edge at tt and two at ss_hot. If it starts
late, the settling of the self-bias overshoots the trip point, which gives an
output edge before the ring's first edge: with the halved resistors, nine
cells alone (3.4 ns) did this at tt with passives low, where the converter
settles faster, and the RC with five cells (4.2 ns) did it at tt. A lead much
longer than the settling lets the balanced converter settle high or low by
corner. A small offset between the first and second stages held the settled
output low, but it moved the duty at 0.15 V and tt to 47.6%, so it was
dropped.

Edge count of the converter bench depended on rounding
------------------------------------------------------
The ``d2s`` bench counted input and output edges from the same start time,
and that time fell exactly on an input edge of the model ring. At ss, 1.71 V,
-40 C and 600 MHz, with about 0.6 ns of delay, rounding left the input edge
out and kept its output edge, and the bench reported -1 missed edges. Output
edges are now counted between the first and the last input edge after the
start.

Divider copy of P and S shut at the reload edge
-----------------------------------------------
The copy of P and S was open only in the last low half of the prescaler
output before the reload, so the path from its enable through the latch to
the load had to settle within one ring cycle. At ss_hot every count at 1600
MHz and above took the previous N (``div_speed`` bench, Review of the second
release, W13). The copy is now open in the low halves of the prescaler
output while the counter is at 3 or 2, and throughout reset, and it shuts one
prescaler cycle before the reload. The logic moves P and S from its crossing
just after a divided rise, so they have settled long before. With this change
alone the same bench counted every N right at 2300 MHz at ss_hot, against 12
errors before (schematic).

Swallow control moved next to the prescaler's sampling edge
------------------------------------------------------------
The first run of the ``div`` bench, with the ring clock through a ``d2s``,
miscounted at 1724 MHz at ss_hot (1.1 times the ring's top frequency there,
1567 MHz), and every odd N after a step counted one ring cycle long. The
swallow flop set ``mc`` 0.21 ns and cleared it 0.12 ns after the rising
prescaler output, only 44 ps and 136 ps before the ring edge at which the
prescaler samples ``mc``, and the prescaler's NAND missed the clear through
its two-high PMOS stack. The highest passing point was 5% above the top
frequency (schematic). A second flop on the falling prescaler edge now passes
the swallow on half a prescaler cycle later, so ``mc`` moves about one ring
cycle away from the sampling edges on both sides, and the divide by 3 comes
in the second prescaler cycle of a count. Clocking the single swallow flop on
the falling edge instead left too little time for the terminal count to reach
it, and odd N then counted one ring cycle short at the same rate.

Range 0 missed 600 MHz when fast, hot and at low supply
-------------------------------------------------------
With its tail at 0.6 of range 1, range 0's lowest setting (band 0, code 0)
ran at 605.63 MHz at ff, 1.71 V, 125 C with passives low (``ring_span``),
above the 600 MHz of osc_low. Range 0 now runs at half of range 1. The tail
of each stage is built from fingers of 5, 5, 2 and 4 units, so the four
ranges give 5, 10, 12 and 16 units, and the replica's tail copies them at a
quarter of the size. Ranges 1 to 3 keep their currents. On the schematic
the lowest setting at that crossing is now 538.96 MHz and the highest
2103.00 MHz (``signoff sim bench/crossings/crossings.toml osc --corner
ff_hot_lv``), and range 0 alone spans 600 to 1000 MHz there.

The replica lost the swing at range 0 when fast and cold
--------------------------------------------------------
At half of range 1's current the load's 20/0.35 diode alone dropped less
than the swing reference at ff_cold. The amplifier drove ``vbp`` to
1.768 V, 0.12 V below the supply, the low level rose from 1.110 to
1.163 V, and ``ring_gain`` stopped on an unsound operating point. A larger
share for the biased load (a 16/0.35 diode and a 14/0.35 biased device)
kept the replica regulating, but a scratch run at ff, 1.71 V, 125 C put
the bottom of range 1 about 5% and the top of range 3 about 10% higher,
which would have moved every range, the loop's range 1 and the divider's
top frequency. Instead 7.5 of the 20 um of each diode are cut at their source in
range 0 only, in the ring and in the replica, so ranges 1 to 3 keep their
loads. ``vbp`` in range 0 at ff_cold is now 1.329 V (``ring_gain``).

Unused range fingers dumped their current to the supply
-------------------------------------------------------
Each range finger was steered either into its stage's tail or, through a
second switch, into ``vdd``. At tt in range 1 ``ring_core`` drew 3.155 mA,
of which 0.92 mA went straight to ``vdd``. The dump switches are gone. An
unused finger's drain is cut and falls to ground while its gate stays on
``nref``. The 5-unit finger of ranges 1 to 3 has two parallel switches,
driven by the two range bits, the 2-unit finger of ranges 2 and 3 one
switch on ``range1``, and the 4-unit finger of range 3 two switches in
series. A change between ranges 1 and 2 therefore holds the 5-unit finger
through the overlap of its two switches and only adds or removes 2 units.
On the schematic at tt the ring core now draws 2.120 mA at band 0, code 0
and 2.573 mA at band 31, code 1023 in range 1 (``osc``, through a sense
source on its supply). A change from range 1 to 2 moves ``nref`` by 23.4 mV
at tt, 20.2 mV at ss_hot and 23.3 mV at ff_cold, against 35.0, 39.3 and
33.0 mV with the dumped fingers (``ring_range``). Note that the cut fingers'
gate charge still moves when they switch, so the ring comes back 2.68 codes
off 8 ns after the return to range 1 at ss_hot, against 1.12 codes before.

Frequency loop left the bang-bang loop slipping
-----------------------------------------------
The first sequencer ended its frequency loop at two edges in 2048 (up to
0.15%). In the logic bench's ``relock_after_wake`` case the bang-bang loop
then slipped cycles for more than 4096 cycles, because the integral path
at 1/32 LSB a cycle pulls in only about 0.1% before the phase wraps. A
faster integral step until phase lock was tried, and the lock detector then
saw runs of one sign longer than 16 cycles, so N = 14, 16, 17 and 19 never
locked at cold start. The frequency loop now stops at one edge in 2048, the
integral step is left alone, and an acquisition that has not locked after
4096 cycles runs the frequency loop again from its code, up to three
passes, before the N fails.

LMS window turned by the step's own phase kick
----------------------------------------------
The first version of Q3's rule dropped a window when the previous step's
decisions had not changed sign since that step's first decision. In the
model every step from 16 to 20 leaves the divided edge about 120 ps late
for some 30 cycles, because the ring's half period in progress at the
reload still runs at the old frequency. An entry six codes high therefore
gave late decisions first and early ones later, the rule saw a change of
sign within a few cycles, and 111 of the 120 returns of the
``lms_window_return`` sweep still moved entry 16. The logic now reads an
unsettled loop as a run of eight decisions of one sign within the last 32
cycles, and no return moves the entry.

Drift register fed by the pull-in
---------------------------------
The drift register at first held from each step for a fixed time after the
step's error turned. After a cold enable the pull-in from a divided edge
about 1 ns early lasts several hundred cycles, so the hold ended halfway
through the integral path's overshoot and kept the rest as drift, and the
returns of the W18 sweep moved entry 16 even when they came one cycle
after the step. A step's hold now ends only after 256 cycles with no run
of 16 decisions of one sign. A release counts its pull-in in full, which
nets to the drift of the stop, unless a step was taken while the loop was
stopped. Such a release holds as a step does, since counting it in full
put the new entry's own error of six codes into the register.

Opening the filter shorts moves the ring
----------------------------------------
The logic closes the replica's and the DAC's filter shorts (``wake``) at an
enable and a range change and opens them 128 reference cycles later. The
opening injects charge into the filtered ``vbp``, and the ring then runs
faster by 0.0697% at tt, 0.0416% at ss_hot and 0.0255% at ff_cold (the
``model`` bench's fitted step of the opening, runs model_tt2 and
model_ff_cold3 of d3def22 and model_ss_hot2 of 537997e, schematic). The
filter returns ``vbp`` over tens of microseconds. At tt that is about 14 ps
of phase a reference cycle against a proportional step of 1.95 ps, so after
a wake the loop loses the phase again until the integral path has moved the
code. The cell is not repaired yet. A charge-cancelling dummy on the
filtered side of the short, or a slower opening edge, is the next step
(``replica-short-kick`` in ``signoff/pending``).

Agreement bench's loop fit outside its span
-------------------------------------------
The first ``agree`` run at tt placed the loop deck's fit runs at the code
that the model bench's tuning gives for 1000 MHz, and the fitted code (616)
fell 128 codes from the middle of the fit, beyond the twice-span check. The
loop deck's ring at band 24 ran 994.54 MHz at code 536, about 0.7% slower
than the model bench's block deck at the same setting (1000.15 MHz at code
512), because it drives the prescaler and ``out_buffer`` rather than kit
buffers. The bench now measures the band at mid-code in the loop deck first
and places the fit's codes from that run.

Near tie in the sequencer's band pick
-------------------------------------
On the handshake crossing the cold start at N = 12 and 20 put the entry of
N = 15 in band 14 at code 670, where the model's nearest band at mid code is
band 15 (code 369). The two bands miss 750 MHz at mid code by 5.2 and 5.7
divided edges in a 512-cycle window, and the crossing's later code updates
moved the counting window's phase enough to swap them. The pick between
the two bands on either side of the target now counts over 2048 cycles,
which resolves half an edge in 512. The cold start takes about 230 000
cycles instead of 222 000.

Sequencer reading the register index
------------------------------------
When the table grew three slots per N, its read port was wired to the
INDEX register alone, so the sequencer's read of the entry to apply after a
cold start returned the entry that INDEX selected (N = 12). The cold start
at N = 16 then locked in band 3 with ``oe`` high off frequency. The read
port takes the sequencer's index while it reads, as before, and the logic
bench's ``cold_start_n16`` case checks the band and the phase after lock.

Model bench waiting for a standby entry that never came
-------------------------------------------------------
In the sign-off run of 8b2c7f5 the ``model`` bench at tt ran out of its 60
minutes in the Icarus loop, after its fits had finished in 18 minutes. With
the lags fitted at tt, the loop at N = 20 had not yet been declared locked
700 reference cycles after its start, so ``oe`` was low when the wake case
wrote standby, and the testbench waited for a falling edge of ``oe`` that
could not come. The wait is now bounded at 20 reference cycles and the log
says which edge did not come. Rerun in Icarus with the plusargs that the
sign-off run fitted at tt, the model loop ends in 61 s with a step error of
0.0120% and a worst wake of 660 cycles. That the loop is not declared
locked at N = 20 with the tt lags is a finding of its own
(``lock-detect-lags`` in ``signoff/pending``).

Agreement bench querying the model at an undriven range
-------------------------------------------------------
In the sign-off run of 8b2c7f5 the ``agree`` bench at tt found the fitted
model running 1340.5 MHz at band 24, code 597, scaled every ring frequency
by 0.746 and sent the step to band 9, after which the compared cycles were
missing. The model testbench answered its frequency query at time zero from
the range bits of the logic wrapper, which were not driven yet, so the ring
model read a range with no fitted curve. The query now takes the preset's
range from its plusargs. With the parameters of that run and the filters
shorted it gives 1006.4 MHz at band 24, code 597, and band 22, code 461
for 950 MHz (Icarus queries of the model testbench).

Agreement bench reading the preset one bit off
----------------------------------------------
When ``bias_en`` became an output of the logic, the loop deck's wrapper grew
to 43 outputs and the agreement testbench still split 42. Every code, band
and range that the model loop saw was the wrapper's change XORed with the
preset one bit over, so a block run at tt ran the model ring at 1436 to
1562 MHz while the transistor loop ran 1000 and then 950 MHz. The testbench
now splits the wrapper's 43 outputs and stops when ``+levels`` has another
width.

Agreement bench scaling the model with its filters shorted
----------------------------------------------------------
The model's scale came from its frequency at the preset with the filters
shorted, but the compared runs open them at the second reference edge, as
the fit runs that place the transistor code do. The model then ran 0.07%
fast (the fitted ``ring_short_step`` at tt) and its phase error drifted by
about 11 ps a cycle in lock. The query now gives the frequency with the
filters open. Rerun in Icarus against the transistor waves of the same
block run, the model loop then gave 11.3% and 18.3% against the two rows,
and the agree bench in the .ci/run of 481a897 gave 11.285% and 18.331% at
tt.

Agreement step entry taken from the model
-----------------------------------------
The first ``agree`` run at tt wrote the entry of N = 19 that the fitted
model gave before its measured curves (band 22, code 596). The transistor
ring ran 950.96 MHz there, 0.1% high, and its phase error grew by about
20 ps a cycle to -907.7 ps, because the proportional step cannot hold that
drift and the integral path takes about 32 cycles a code. A part's table is
learned on its own ring, so the bench now takes the entry from the loop
deck's search and fit at 950 MHz (band 22, code 559 at tt), and both loops
step to it. The fitted model with its curves runs 950.035 MHz there after
its scale.

Loop fit started with the filter shorts open
--------------------------------------------
The first single-bench ``loop`` run at tt fitted the ring on decks whose
filter shorts were open from the operating point, to match a part long
after a wake. The ring there ran 0.7% faster than on the band search deck,
whose shorts open 20 ns after the release (band 24: 1001.4 MHz at code 512
from the fit line against 994.4 MHz on the search), so the fitted code of
1000 MHz (488) fell outside the span the search had pointed to and the bench
stopped after 2287 CPU s. The fit runs now hold the shorts closed, as the
lock start does until the shorts open inside it, and the next run fitted
code 599 against a guess of 596. The offset of a deck started with the
shorts open is a circuit question of its own (``replica-open-offset`` in
``signoff/pending``).

Loop correction read across the shorts' opening
-----------------------------------------------
In the lock start at tt every decision before the shorts opened was late
(the pull-in) and every one after it early (the ring ran fast after the
opening), so the ring after late decisions read 309.6 kHz slower than after
early ones and the bench stopped with "the ring corrects the wrong way".
The opening's step, not the proportional path, set that figure. The
correction is now read before the opening where both decisions occur
there, and always from the fit runs at one code (late less early, +278.6
kHz at tt), and the bench now lists every failed check at its end instead
of stopping at the first.

Lock lost at the shorts' opening
--------------------------------
In the lock start at tt the loop pulled the 50 ps start in to 4.7 ps by the
14th cycle, and the DAC stepped once with a ring step 1.016 times the
fitted one. Opening the filter shorts there changed the error's slope by
-7.1 ps a cycle (the ring 0.035% fast), against a proportional step of about
2 ps and an integral path of 1/32 code a decision, so the error ran to
-291.4 ps by the 40th cycle with every decision early. This is the step of
design review finding X2 seen on the whole transistor loop, and it fails
``lock_typical``, ``lock_corners``, ``bb_jitter`` and
``model_agreement_phase``. The circuit's repair (a large filter capacitor on
``vbp``, shorted and opened while the ring is clamped) belongs to the
circuit work, and the bench keeps the opening inside its compared cycles.

Loop bench runs over their CPU limit
------------------------------------
The lock start (893 ns) and the step (933 ns) at tt took 5073 CPU s
together at 25.9 ms a point, 42 minutes each against a limit of 40, and the
bench 8289 s against 115 minutes. The runs now end one reference period
after their last compared cycle (about 853 and 917 ns), both start from one
placement run, since the presets differ only in what acts after it, and the
model fit measures the curves and the band lag of the step that the bench
runs (N = 19 and 20) instead of those of N = 12 and 16.

Oscillator bench at trtol=1
---------------------------
Setting ``trtol=1`` in the ``osc`` deck took 1831 CPU s at tt against 815 s
before, because the truncation error then set most time steps, and read the
top of range 3 0.13% faster. No loop deck takes its preset from ``osc`` any
longer (the ``loop`` bench searches and fits on its own decks, and the
``step`` bench that took its entry from ``osc`` is replaced by the loop
bench's step run), so ``osc`` keeps ngspice's default.

Integral bench read inside the integration's ringing
----------------------------------------------------
The first ``integral`` run at tt stopped at its own settling check (45.95 nA
within a reading window). After each code change the trapezoidal rule rang
on ``itail`` by about 3.3 uA from one 200 ps step to the next, until the
breakpoint of the reference's falling edge 10 ns later, where the window
began. The window now starts 1 ns after that edge and averages over time.

The first block runs at ss_hot and ff_cold after that change still took
more than 40 CPU minutes a compared run (about 47 minutes at ss_hot, on a
machine running the two corners side by side), and at ss_hot the step run
ended one cycle short, because the write there fell in the cycle after the
one the stop allowed for, so the bench stopped without figures. The step
run now ends one cycle later.

Clock lost as the die warms or cools
------------------------------------
A part calibrated at 27 C lost its clock as the temperature moved. On the
typical transistor ring, band 24, range 1, code 512 runs at 999.1 MHz at
27 C and 1250.4 MHz at 125 C (osc block runs at tt, 1.8 V, schematic), and
the lowest and highest setting of each range move by +9 to +54% at 125 C
and -9 to -26% at -40 C. After calibration the loop could follow only the
DAC's span and one hop to a valid neighbour entry on each side, about +-6%
at tt and +-2% at ss_hot, where the neighbour entries are not valid. At a
DAC end the count called a loss of lock, ``oe`` dropped and N was
calibrated again, and every rerun, even one that locked, counted against
the limit of three, so the fourth loss held the code with no clock. At tt
range 1 also ends at 999.7 MHz at -40 C and starts at 768 MHz at 125 C, so
no band of it holds N = 20 cold or N = 12 hot.

The logic bench's temperature cases show it: a cold start at N = 12 and
N = 20 with the ring fitted at tt, ss_hot and ff_cold, then 27 to 125 C and
on to -40 C at 10 C a millisecond, each setting moving by the share of its
range that the osc runs give. On the logic before the repair, N = 20 with the
ring fitted at tt lost lock at 41.9 C, ran three reruns and was held with
``lol`` at 84.9 C (six failed checks). Those runs moved the ring of every
corner by the typical ring's change; the cases now take each process's own
change from ``ring_span`` runs at 1.8 V, which at ss is larger (range 2's
lowest setting +35% at 125 C and -29% at -40 C, against +28% and -26% at
tt), and they pass with it on the repaired logic.

The repair is in the logic. Each N takes the range with the most room on
both sides of it, a rerun that locks clears the count, and the band
tracking hops band by band for as long as the ring drifts. The first
tracking used one spacing for every band and lost lock at the first hop
whose step carries three or four low bits of the band (24 to 23 and 16 to
15 at tt), where the binary band capacitors make the step up to 1.5 times
the step of bit 0 alone; the spacing is now a base scaled by the kind of
step. A landing off by more than about the square root of the integral
path's slew slips cycles instead of pulling in, so the hop now moves the
integral path a code a cycle until the sign changes and then puts the code
back to the middle of the landing and the code reached. A boost that
counted the run of decisions from before the hop ended at once; only a run
that ends eight cycles after the hop now counts. Where neither neighbour
entry of an N is valid (the DAC spans 4.3 to 5.2% at ss_hot against band
steps of 2.2 to 3%), the base had only its default of 300 codes, so
calibration now counts the main band 512 codes from its code and stores
the spacing of the two bands that the search measured in the table's
slot 3.

Two faults of the simulation cost runs on the way, both in Icarus. A
function argument named as a signal of the module (``up``) took the
signal's value, and products computed in automatic functions that several
continuous assignments call came out wrong: at ss_hot a hop's step read
394 codes against the 591 that the same function gave alone, and the
landing was 1% off. The arithmetic of the tracking is now written out on
wires of its own. Runs made before that, at ff_cold and ss_hot, showed
landings 0.9 to 1% off that were the simulator's.

A cross-range step after a cold start then loaded an entry 25 codes off,
because the drift register still held the pull-in of every N's acquisition
during calibration. The register is now cleared at every write of an
entry, by the sequencer as well as by the host.

A hop after a calibration landed off, and the drift counted at a stale scale
-----------------------------------------------------------------------------
After a cold start with no write of N, a drift of 4% in lock at N = 20 made
the logic hop from band 24 to 25 at a landing 0.53% off (the tt fitted ring
in the logic bench's ``calibrated_drift_tt`` case, on the logic before the
band tracking), against a proportional step of 0.0146%. The loop lost lock
and ``oe`` was low for 7135 cycles while N = 20 was recalibrated; after a
second recalibration the next drift held ``lol`` for 21 040 cycles.
Three causes were in the logic. The hop carried the drift register, whose
scale, 2^26 / (N w), was made only at a step or a hop, so after a
calibration it still counted at the reset's N = 20 and band 16. The
neighbour slot of a hop was not returned to the main slot when the
sequencer set the band. The drift register was not cleared when the
sequencer rewrote the entries, so a hop after a recalibration carried the
drift twice. The band tracking now takes its landing from a spacing of its
own and uses no slot, every write of an entry clears the register, and the
register's scale is made again whenever the N or the band in use changes,
so moves after a calibration count at the calibrated band. The case now
lands its two hops 0.023% and 0.014% off, with ``oe`` high throughout, and
``tb_drift`` checks the scale after a write of the band with no step. A
step from 20 to 16 after the same drift, tried once on the tt fitted ring,
came 0.54% off from the 10th cycle with the scale left stale and 0.39% off
with it made at the calibrated band, and was still 7 ns off 300 cycles
later, because the carry's band weights follow the typical ring
(``step-carry-fitted`` in ``signoff/pending``).

Sign-off past CI's two hours
----------------------------
The ``.ci/run`` of the band tracking took 104 minutes 35 seconds on an idle
machine here and did not finish within CI's 120 minutes. The three loop
benches' compared transistor runs, about 45 CPU minutes each, set its
length, and they shared eight cores with 11 to 13 other ngspice and Icarus
processes, so each of their points cost 30 to 45% more than on an idle
core; the six temperature cases had added about 3600 CPU seconds to the
logic bench. The loop bench now fits its model beside its search,
fit and placement rather than beside the compared runs, the osc, model and
logic benches run at a lower priority than the loop's transistor chain,
and the ring model keeps the setting's frequency between the changes that
move it, which takes about 40% off the logic bench's runs (731 against
416 to 464 CPU s for the temperature case at tt and N = 20, with two to
four simulations sharing the machine). This is not a repair: the
``.ci/run`` of these changes took 105 minutes 48 seconds and 799 CPU
minutes, and one with seven slots and only the model bench at a lower
priority 109 minutes 36 seconds. The run is bound by its CPU time, of which
the loop benches take 480 minutes, so it needs less simulation
(``ci-time`` in ``signoff/pending``). Two later ``.ci/run`` runs with the same
loop and model benches took 111 minutes 4 seconds (837 CPU minutes, the loop
benches 512 of them) and 98 minutes 56 seconds (740, the loop benches 438),
so the same run varies by about 13% on this machine.

Clock lost as the die crosses the temperature range
---------------------------------------------------
A part loses its clock as the die crosses the temperature range: N = 13 to
15 at tt, N = 16 to 20 at ff (which of them depends on the supply), N = 18
at ss and 1.8 V, and most N of a part calibrated at -40 or 125 C. The
sequencer picks, at
the temperature of the calibration, the range with the most room on both
sides of N, and the band tracking moves only inside that range. The ring at
held settings speeds up with temperature, by 20 to 100% from -40 to 125 C at
the ends of the ranges (``ring_span`` block runs at each process with its
sign-off corner's supply and passives, schematic), so a part calibrated cold
needs room below N for the rest of the range and one calibrated hot needs
room above it, and the rule leaves neither. At ff and 1.89 V no range holds
1000 MHz at both ends: range 1 starts at 1012.1 MHz at 125 C and range 0
ends at 807.7 MHz at -40 C.

The logic bench missed it. Its temperature cases calibrated every fitted
ring at 27 C and moved it by the changes of ``ring_span`` runs at 1.8 V from
27 C, also the rings fitted at 125 C (ss_hot) and -40 C (ff_cold). Each
ring now takes its change from runs of its own process, supply and passives
at -40, 27 and 125 C, and four cases enable it at its own end of the range.
Around the ring of ss_hot enabled at 125 C, N = 12 (range 0) and N = 20
(range 2) lost lock at 53.8 and -1.0 C on the way to -40 C, with ``oe`` low
for 32 542 and 37 603 cycles while N was calibrated again. Around the ring
of ff_cold, N = 20 lost lock at 95.9 C after an enable at -40 C (range 2,
30 264 cycles), and after an enable at 27 C at 120.1 C in range 1 and again
at 67.4 C on the way back down (31 229 and 28 303 cycles). The cases stay
as failed checks of the ``logic_bench`` row.

The repair is not made, and the design notes state where the band tracking
holds. No choice of range at the calibration can make it. At ss, 1.71 V and
125 C range 2 counts 695 to 1357 MHz, and at tt and 27 C 699 to 1380 MHz,
so the two parts look alike to the sequencer; for N = 20 the first needs
range 3, since range 2 ends at 872 MHz at -40 C, and the second must not
take range 3, which starts at 1050 MHz at 125 C. A change of range in lock
needs its landing within about 0.7%, as a band hop does, but the ratio of
adjacent ranges at one setting moves with temperature: at tt and band 0,
range 2 over range 1 is 1.228, 1.237 and 1.166 at -40, 27 and 125 C, and
range 3 over range 2 is 1.445, 1.337 and 1.170. A landing from ratios
counted at the calibration would miss by up to 6% and 23%. The remedy is
circuit work: ranges wide enough to hold the whole change from any
calibration temperature (the lowest setting moves up to 2.00 times from
-40 to 125 C and the highest up to 1.56 times, so about three times from
band 0 to band 31, against 1.7 to 3.0 now), a ring that moves much less
with temperature at held settings, or a coarse step as fine as a band
step, which the loop could hop in lock with a learned spacing. Both the
tail current and the swing move: at tt, from -40 to 125 C, the tail
current at code 0 in range 1 rises from 242 to 387 uA and the top of the
swing falls from 0.65 to 0.48 V (the same runs). A first attempt on a copy
of the bias, with resistors whose resistance rises with temperature, cut
the change to -1 to 55% but moved every range 21 to 29% faster at tt and
was not kept (Attempts, Temperature range, attempt 1).

The logic bench still missed the gaps between the ranges, because its
temperature cases used N = 12 and N = 20 alone, which at tt and 1.8 V sit
inside ranges that hold them from -40 to 125 C. The ends of the table
above leave no range for 648 to 769 MHz at tt, 793 to 997 MHz at ff and
1.8 V and 808 to 1012 MHz at ff and 1.89 V. Two temperature cases at those
N now fail: around the ring fitted at tt, N = 14 (range 1) reached code 0
in band 0 at 92.0 C and lost lock for 32 722 cycles, and around that of
ff_cold carried to 1.8 V, N = 18 (range 1) at 82.1 C for 24 162 cycles;
both lost it again on the way down. The ``range_hold`` cases check the
sequencer's pick at -40, 27 and 125 C for every N against the ``ring_span``
ends of each process at its sign-off supply and at 1.8 V, with no
simulation, and fail 70 of 135 checks. Attempt 2 kept the diffusion
resistor of attempt 1 at a length that restores the tail current at 27 C:
the ranges land on those of this release at tt and 27 C, the tail's rise
from -40 to 125 C falls from 60 to 23%, and the range-hold check fails 25
checks (Attempts, Temperature range, attempt 2). The fall of the load's
swing is left, so at ff no range spans N = 17 at 1.89 V from -40 to 125 C.
Attempt 3 kept that bias and placed the ranges again for its ends: 11
checks fail, nine of them a calibration at -40 C that picks the higher of
two ranges (Attempts, Temperature range, attempt 3). The fault stays open
after three attempts; the next steps are a load whose swing holds over
temperature, or bands that span more.
