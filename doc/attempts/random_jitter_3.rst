Random jitter, attempt 3: a fixed-current replica behind a filter, and finer proportional steps
==============================================================================================

Row: ``random_jitter`` (at most 12 ps rms, 10 kHz to 25 MHz, at tt).

Analysis
--------
After the second attempt, ``.noise`` at tt gave 169 nV/rtHz on ``vbp`` at
1 MHz, 73% of it from the replica's input mirror, which moved the ring at
about 0.94 GHz/V (-79 dBc/Hz at 1 MHz). Most of it fell between 50 and
200 kHz, so only a pole well below that keeps it out of a 2 MHz loop. And
the proportional trims, a factor of two apart, moved the solved bandwidth
by about ten near 2 MHz, so the estimate swung between trims.

Changes kept
------------
- ``replica_bias`` is fed from a fixed current of the bias, so ``vbp``
  carries none of the DAC's tuning, and ``vbp`` reaches the ring's loads
  through a filter of six ``res_xhigh_po`` units (46.4 MOhm at tt) and
  about 0.85 pF, a pole near 4 kHz. The logic closes the filter's short at
  range changes and wake only.
- ``prop_path`` and the logic's ``kp`` give eight steps about 1.4 times
  apart (weights 5, 7, 10, 14, 20, 28, 40, 56).
- The ``model`` bench splits the noise at ``itail`` (the DAC and its input
  mirror, which the replica follows) from the tail mirror's at ``nref``
  (taken with ``vbp`` held), takes ``vbp`` at its own gain (held by a
  source and raised 10 mV), and adds the filter resistor's thermal noise,
  which ngspice's ``.noise`` leaves out, as 4kT|Z|^2/R.

Run
---
``signoff sim signoff/wandl.toml model --corner tt``, the cells of the
commit that adds this record (schematic, block run). The figures are
estimates from simulated sensitivities and device noise; ngspice's
transient is noiseless and no transient jitter enters them.

Result
------
``rj_ps`` = 4.951 ps, met. The loop solves at the smallest step, kp 0
(beta 2.14 ps): sigma 4.96 ps, bandwidth 3.33 MHz. Shares: ring thermal
3.22 ps, ring flicker 0.36 ps, ``itail`` 1.53 ps, tail mirror 2.87 ps, fast
port 0.34 ps, replica on ``vbp`` 0.36 ps, filter resistor on ``vbp``
0.47 ps (46.41 MOhm fitted; 0.12 and 3.69 nV/rtHz at 1 MHz), reference and
detector 0.01 ps, quantisation 1.73 ps; tail chain 3.32 ps. Gains: 72.64 kHz
a code, 1.075 MHz/uA at ``itail``, 1.096 MHz/uA at ``nref``, -726 MHz/V at
``vbp``. The bandwidth lies above the plan's 1.5 to 2.7 MHz, since the
smallest step is 2.14 ps; that is listed as ``review-q2-kp-steps``.
