Temperature range, attempt 2: a diffusion bias resistor sized for the same current at 27 C
=========================================================================================

Fault: ``temperature-range-hold`` in ``signoff/pending``. A part loses its
clock as the die crosses the temperature range: N = 13 to 15 at tt, N = 16
to 20 at ff, and most N of a part calibrated at -40 or 125 C. The
``range_hold`` cases of the logic bench, worked from the ``ring_span`` ends
of this release, fail 70 of their 135 checks.

Starting point
--------------
Attempt 1 (Temperature range, attempt 1) put the eight resistors of the
bias core (``RB`` and ``RBS1`` to ``RBS7``) in ``res_generic_nd``, W = 1,
L = 302, and cut the ring's change from -40 to 125 C from 20 to 100% to -1
to 55%, but ran the tail 35% higher at tt and 27 C (401 against 297 uA at
code 0 in range 1), so every range ran 21 to 29% faster.

Analysis
--------
Two ``ring_span`` block runs at tt and 27 C on copies with L = 360 (that
run stopped in its rerun of a slow setting and gave no figures) and
L = 400 (287.4 uA at code 0 in range 1, range 1 from 550.5 to 1181.8 MHz)
put the tail current near L^-1.19 of the resistor, so L = 389 should give
the 297 uA of this release.

Change tried
------------
The same eight resistors as ``res_generic_nd``, W = 1, L = 389, in
``analog/bias.sch`` of a copy of this release; nothing else changed.
``ring_span`` ran on that copy at all 15 corners of the ends table (tt at
-40, 27 and 125 C; ss at 1.71 and 1.8 V with passives high and ff at 1.89
and 1.8 V with passives low, each at -40, 27 and 125 C), one block run a
corner through ``signoff sim`` (``bench/logic/temperature.toml``, and
``signoff/wandl.toml`` for tt, ss_hot and ff_cold), schematic, 534 to 980
CPU s a run with four runs at once. The range-hold check
(``bench/logic/range_hold.py``) ran on a table of those ends. No other
bench ran on it.

Result
------
Each range's lowest and highest setting in MHz:

.. list-table::
   :header-rows: 1

   * - Process, supply
     - Temperature
     - Range 0
     - Range 1
     - Range 2
     - Range 3
   * - tt, 1.8 V
     - -40 C
     - 222.3-679.8
     - 459.1-1078.4
     - 572.7-1225.6
     - 826.4-1563.5
   * - tt, 1.8 V
     - 27 C
     - 263.4-708.7
     - 565.2-1206.6
     - 699.0-1379.4
     - 934.8-1705.5
   * - tt, 1.8 V
     - 125 C
     - 362.9-827.3
     - 697.0-1364.3
     - 821.0-1533.3
     - 979.2-1751.5
   * - ss, 1.8 V
     - -40 C
     - 172.9-584.5
     - 354.9-921.0
     - 454.7-1061.4
     - 696.0-1377.7
   * - ss, 1.8 V
     - 27 C
     - 204.1-606.7
     - 449.0-1042.1
     - 571.0-1202.5
     - 787.6-1507.5
   * - ss, 1.8 V
     - 125 C
     - 286.9-713.8
     - 572.9-1196.4
     - 683.8-1350.7
     - 828.3-1554.9
   * - ss, 1.71 V
     - -40 C
     - 169.3-568.0
     - 345.2-891.8
     - 441.9-1028.7
     - 678.9-1339.2
   * - ss, 1.71 V
     - 27 C
     - 199.6-591.8
     - 439.0-1015.3
     - 559.2-1173.1
     - 773.4-1473.6
   * - ss, 1.71 V
     - 125 C
     - 281.9-699.0
     - 563.3-1170.7
     - 672.7-1321.9
     - 814.4-1519.5
   * - ff, 1.8 V
     - -40 C
     - 284.3-789.8
     - 591.7-1275.5
     - 726.4-1438.5
     - 1003.3-1800.1
   * - ff, 1.8 V
     - 27 C
     - 342.0-833.0
     - 710.6-1405.3
     - 859.4-1593.5
     - 1119.2-1944.0
   * - ff, 1.8 V
     - 125 C
     - 458.3-959.5
     - 847.1-1553.3
     - 985.9-1738.1
     - 1155.6-1966.2
   * - ff, 1.89 V
     - -40 C
     - 290.2-805.0
     - 604.9-1304.5
     - 743.1-1471.6
     - 1024.7-1839.2
   * - ff, 1.89 V
     - 27 C
     - 348.4-848.4
     - 723.3-1431.1
     - 874.3-1622.2
     - 1137.6-1977.3
   * - ff, 1.89 V
     - 125 C
     - 464.7-974.2
     - 858.5-1576.8
     - 999.4-1764.7
     - 1171.6-1997.5

At tt and 27 C the ranges land within 0.1% of this release (range 1 565.2
to 1206.6 MHz against 565.4 to 1206.9), and the tail current at code 0 in
range 1 is 296.8 uA. From -40 to 125 C that current rises from 270.9 to
332.7 uA (23%, against 242 to 387 uA in this release) and the top of range
1's swing falls from 0.674 to 0.460 V, so range 1's lowest setting moves
by 52% (83% in this release) and its highest by 27% (47%); over every
range end at the 15 corners the change is 9 to 66% (20 to 100%). At ff and
1.89 V range 1 starts at 858.5 MHz at 125 C (1012.1 in this release).

The range-hold check fails 25 of 135 checks (70 in this release): 6 at tt
(N = 12, 13 and 16 calibrated at -40 C, 13 at 27 C, 14 and 15 at 125 C),
2 at ss and 1.71 V and 2 at ss and 1.8 V (N = 12 calibrated at 125 C and
13 at -40 C), 8 at ff and 1.89 V and 7 at ff and 1.8 V (N = 14 to 17
calibrated at -40 C, 16 and 17 at 27 C, 17 and 18 at 125 C at 1.89 V; N = 14
to 16 at -40 C, 16 at 27 C and 16 to 18 at 125 C at 1.8 V). At tt every N
has a range that spans it at both ends (range 0 ends at 679.8 MHz at
-40 C and range 1 starts at 697.0 MHz at 125 C), but for N = 13 the
sequencer picks range 1 at 27 C, which starts at 697.0 MHz at 125 C; at ff
range 0 ends at 805.0 MHz at -40 C and range 1 starts at 858.5 MHz at
125 C, so N = 17 has no range that holds it at 1.89 V.

Not kept: it leaves 25 checks failed. What it shows for the repair: the
diffusion resistor removes about two thirds of the tail current's rise and
leaves the fall of the swing, so the remaining change is the load's. With
the ranges placed for these ends (range 0 higher, ranges 2 and 3 lower) a
model of the ends interpolated in the tail's scale gives 5 failed checks
with the sequencer's rule as it is (attempt 3).
