Temperature range, attempt 1: a bias resistor of opposite temperature coefficient
=================================================================================

Fault: ``temperature-range-hold`` in ``signoff/pending``. A part calibrated
at -40 or 125 C, or at ff and 1.89 V for N = 20, loses lock as the die
crosses the temperature range.

Starting point
--------------
The ring at held settings speeds up from -40 to 125 C by 20 to 100% at the
ends of the ranges (``ring_span`` block runs of this release at each process
with its sign-off corner's supply and passives, schematic). At tt the tail
current at code 0 in range 1 rises from 242 to 387 uA over that span.

Analysis
--------
The bias core is a constant-gm loop whose current goes as 1 / (mu R^2). Its
resistors are ``res_xhigh_po``, whose resistance falls by 0.147% a degree,
so both the resistor and the falling mobility raise the current as the die
warms, and the tail follows it. A resistor whose resistance rises with
temperature (``res_generic_nd``, +0.142% a degree) should cancel part of
that rise.

Change tried
------------
The eight resistors of the bias core (``XRB`` and ``XRBS1`` to ``XRBS7``)
as ``res_generic_nd``, W = 1, L = 302, sized by sheet resistance to the
same value at 30 C, in the netlist of a copy of ``bias``. ``ring_span`` ran
on that copy at tt (-40, 27 and 125 C, 1.8 V), at ss with 1.71 V and
passives high (-40, 27 and 125 C) and at ff with 1.89 V and passives low
(-40 and 125 C; the 27 C run stopped, because the bench found only 49 time
steps a period of 50 at range 3's lowest setting on the faster ring), through
``signoff sim bench/logic/temperature.toml``. Nothing else ran on it.

Result
------
Each range's lowest and highest setting in MHz, -40 C to 125 C:

.. list-table::
   :header-rows: 1

   * - Corner
     - Range 0
     - Range 1
     - Range 2
     - Range 3
   * - tt, 1.8 V
     - 278-790 to 449-977
     - 593-1326 to 840-1584
     - 756-1530 to 965-1748
     - 1067-1937 to 1114-1942
   * - ss, 1.71 V
     - 211-655 to 354-831
     - 453-1104 to 685-1361
     - 597-1294 to 797-1507
     - 887-1668 to 922-1668
   * - ff, 1.89 V
     - 365-945 to 566-1141
     - 772-1587 to 1023-1823
     - 958-1812 to 1160-2000
     - 1296-2252 to 1330-2224

The change from -40 to 125 C fell from 20 to 100% to -1 to 55%: range 1's
lowest setting moves by 42, 51 and 33% at tt, ss and ff against 83, 100 and
66%, and range 3 moves by 5% or less. At tt the tail current at code 0 rises
from 368 to 444 uA (21%). The current at 27 C also rose, from 297 to
401 uA at tt, because the diffusion resistor did not land on the same
value, so every range runs 21 to 29% faster than in this release at tt and 27 C, and at
ff and 1.89 V range 1 still starts at 1023 MHz at 125 C while range 0 ends
at 945 MHz at -40 C. The change was not kept: it leaves the ranges placed
wrongly and no sign-off bench ran on it.

What it shows for the repair: a bias whose resistor rises with temperature
leaves ranges that hold N = 12 and N = 20 across the whole range at tt
from a calibration at -40, 27 or 125 C (worked from these ends: ranges 0
and 1 are picked, and range 1 covers 840 to 1326 MHz at both ends), so
the next attempt should restore the current at 27 C (a longer resistor, or
a mix of the two resistor kinds for a current flat in temperature), place
the ranges so that each N has a range whose span at 125 C starts below it
and at -40 C ends above it at every process and supply, and then run the
logic bench's temperature cases on rings fitted to that bias.
