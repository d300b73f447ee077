Temperature range, attempt 3: the bias of attempt 2 and the ring's ranges placed again
=====================================================================================

Fault: ``temperature-range-hold`` in ``signoff/pending``, as in attempt 2.
The ``range_hold`` cases fail 70 of 135 checks on this release's
``ring_span`` ends, and 25 on those of attempt 2.

Analysis
--------
After attempt 2 the ring's ends still move by 9 to 66% from -40 to
125 C, and the ranges sit at 0.5, 1.0, 1.2 and 1.6 times range 1's tail,
so range 0 ends below range 1's start at 125 C at tt and ff. Each range's
ends at each of attempt 2's 15 corners were interpolated in the tail's
scale (log frequency against log scale, piecewise linear between the four
measured scales), and every set of four scales from 0.45 to 1.5 in steps
of 0.05 was weighed by the range-hold check, keeping the lowest setting at
or under 600 MHz and the highest at or over 1000 MHz at all 15 corners.
The best, 0.65, 0.8, 1.0 and 1.2, gave 5 failed checks with the
sequencer's rule as it is. A rule that weighs the room above N by 1 + k/32
(k = 2 to 8) more than the room below gave 1 to 6 on the same model.

Change tried
------------
Attempt 2's bias (``RB`` and ``RBS1`` to ``RBS7`` as ``res_generic_nd``,
W = 1, L = 389), and the tail fingers of each of the ring's three stages
(``MT``, ``MTA``, ``MTB`` and ``MTC``) as W = 2, L = 1 with 13, 3, 4 and 4
fingers, for ranges of 13, 16, 20 and 24 half units, meant as 0.65, 0.8,
1.0 and 1.2 times this release's range 1 (this release: W = 4 with 5, 5, 2
and 4 fingers), in ``analog/bias.sch`` and ``analog/ring_core.sch`` of a
copy of this release. ``ring_span`` ran on that copy at the same 15 corners
as attempt 2, one block run a corner through ``signoff sim``, schematic,
527 to 815 CPU s a run with four runs at once, and the range-hold check on
a table of those ends. No other bench ran on it, and the sequencer was not
changed.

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
     - 267.8-763.9
     - 398.1-968.5
     - 544.0-1158.0
     - 837.4-1532.9
   * - tt, 1.8 V
     - 27 C
     - 301.9-788.0
     - 526.6-1124.3
     - 671.2-1322.6
     - 896.7-1650.7
   * - tt, 1.8 V
     - 125 C
     - 391.1-888.8
     - 648.0-1277.4
     - 777.4-1464.6
     - 911.4-1657.4
   * - ss, 1.8 V
     - -40 C
     - 206.6-645.5
     - 309.9-826.8
     - 460.9-1009.7
     - 748.1-1398.5
   * - ss, 1.8 V
     - 27 C
     - 233.2-668.8
     - 430.1-975.6
     - 565.2-1163.1
     - 778.6-1487.7
   * - ss, 1.8 V
     - 125 C
     - 307.5-762.8
     - 534.8-1123.0
     - 648.9-1293.4
     - 773.7-1480.1
   * - ss, 1.71 V
     - -40 C
     - 201.6-623.0
     - 300.2-800.5
     - 447.2-979.2
     - 731.3-1363.3
   * - ss, 1.71 V
     - 27 C
     - 227.9-650.3
     - 420.4-951.8
     - 554.1-1136.7
     - 765.5-1458.3
   * - ss, 1.71 V
     - 125 C
     - 301.9-745.7
     - 526.0-1101.4
     - 638.5-1268.7
     - 761.5-1452.4
   * - ff, 1.8 V
     - -40 C
     - 343.5-900.4
     - 524.4-1158.1
     - 684.5-1361.4
     - 969.3-1733.6
   * - ff, 1.8 V
     - 27 C
     - 390.6-930.1
     - 660.6-1312.9
     - 819.0-1525.5
     - 1058.9-1860.9
   * - ff, 1.8 V
     - 125 C
     - 496.0-1035.8
     - 791.3-1457.5
     - 937.2-1662.4
     - 1078.0-1856.7
   * - ff, 1.89 V
     - -40 C
     - 350.8-919.8
     - 537.5-1185.6
     - 701.2-1393.6
     - 989.9-1770.7
   * - ff, 1.89 V
     - 27 C
     - 397.8-948.1
     - 673.0-1337.4
     - 833.6-1553.0
     - 1076.7-1892.3
   * - ff, 1.89 V
     - 125 C
     - 503.0-1052.4
     - 802.3-1479.5
     - 950.5-1687.7
     - 1093.5-1885.2

The ranges did not land where the model put them. At tt and 27 C range 2,
meant as this release's range 1, runs from 671.2 to 1322.6 MHz against
565.2 to 1206.6 in attempt 2, and range 3 from 896.7 to 1650.7 MHz, near
attempt 2's range 3 at 1.6 times: the W = 2 fingers mirror the W = 4
reference diode with another threshold, so their currents do not follow
their widths. The tail current into the ring (code 0, range 1) is that of
attempt 2, 296.8 uA at tt and 27 C, and the top of range 1's swing falls
from 0.602 to 0.363 V from -40 to 125 C at tt.

The range-hold check fails 11 of 135 checks: 2 at tt (N = 12 and 15
calibrated at -40 C), 1 at ss and 1.71 V (N = 12 at -40 C), 1 at ss and
1.8 V (N = 17 at 125 C), 4 at ff and 1.89 V (N = 15, 16 and 19 at -40 C and
16 at 27 C) and 3 at ff and 1.8 V (N = 14, 15 and 18 at -40 C). Nine of the
eleven are a calibration at -40 C that picks the higher of two ranges whose
start moves above N by 125 C. Weighing the room above N by 1 + k/32 (eleven
values of k from -8 to 8) in the check's copy of the rule gave 11 to 31 failed checks on these
ends, none fewer than the rule as it is.

Not kept: it leaves 11 checks failed, and the ring's other rows (overlap,
band steps, gain, the range change's kick) were not run on it. It is the
best figure of the three attempts. What it shows for the repair: with the
tail's rise cut, the change left is mostly the fall of the load's swing. At
tt the lowest setting of ranges 0 to 2 still rises 1.43 to 1.63 times from
-40 to 125 C, while a range picked at -40 C with N near its middle has
about the square root of its span below N, 1.46 to 1.69 times (spans of
2.13 to 2.85 at -40 C), so a cold calibration keeps N only where N falls in
the upper part of its range. The next steps are a load whose swing holds
over temperature, or bands that span more, with the range fingers kept at
the reference diode's width.
