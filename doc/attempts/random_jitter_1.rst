Random jitter, attempt 1: a larger tail mirror
==============================================

Row: ``random_jitter`` (at most 12 ps rms, 10 kHz to 25 MHz, at tt).

Starting point
--------------
The ``model`` bench at tt (schematic) on the repaired bias and DAC and the
final ring of that release gave 23.7 ps: kp x4, bandwidth 4.68 MHz, tail
chain 21.5 ps.

Analysis
--------
Per-device ``.noise`` of the chain deck showed the ring's ``nref`` diode
(MNI, 4/1 x 6) as 77% of the 25.7 pA/rtHz at ``itail`` at 1 MHz, 87% of it
flicker. Flicker density scales as 1/(W L), so a larger diode and tail units
at the same W/L should lower the chain's noise with the same currents.

Change tried
------------
MNI and every tail unit at 12/3 (the same W/L, so the tails carried 305 uA
against 307 uA in the diode; MNI alone at 12/3 gave only 228 uA), on a copy
of ``ring_core`` run through ``signoff sim`` of the ``model`` bench at tt.

Result
------
The chain fell to 17.0 pA/rtHz at 1 MHz, but the estimate rose to 30.3 ps:
the search chose band 26, the proportional step fell from 3.22 to 2.88 ps,
and kp x4 then gave 2.92 MHz. The chain's current noise was not the main
source, and the change was not kept.
