Random jitter, attempt 2: a quieter replica
===========================================

Row: ``random_jitter`` (at most 12 ps rms, 10 kHz to 25 MHz, at tt).

Analysis
--------
By the sensitivities of the first attempt's run, the replica's noise on
``vbp`` (199 nV/rtHz at 1 MHz, at about 1.0 GHz/V) moved the ring three
times as much as the ``itail`` chain (202 against 69 Hz/rtHz, worked by hand
from the densities and tuning gains that the run logs). The replica's
quarter-size mirror diode MRD gave 52% of it and its amplifier pair 32%,
nearly all flicker.

Change tried
------------
Mirror units at 3/3 brought ``vbp`` to 142 nV/rtHz with the replica's
settling unchanged (4.14 ns at tt, 5.74 ns at ss_hot). A larger amplifier
pair with the same mirror slowed the settling to 7.9 ns at tt (4/1) and
14.8 ns at ss_hot (6/1.5) and was dropped. Run: ``signoff sim`` of the
``model`` bench at tt on a copy of the cells (schematic).

Result
------
kp x4 gave sigma 15.4 ps at 8.49 MHz and x2 gave 51.9 ps at 0.83 MHz. The
rule takes the trim whose bandwidth is nearest 2 MHz, x2, and the estimate
became 51.8 ps. Because sigma and the bandwidth are solved together, one
factor of two in the proportional step moved the bandwidth by a factor of
ten near 2 MHz, so the estimate depended as much on the trim steps as on the
noise. The next attempt needed finer proportional steps together with a
replica whose noise does not reach the loads. The replica's later repair for
its settling time gave 168 nV/rtHz and, in the same way, 56.1 ps at x2.
