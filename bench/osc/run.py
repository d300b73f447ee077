#!/usr/bin/env python3
"""Oscillator bench: every band at both DAC ends, on the transistor netlists."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from common.spice import BenchError, environment, note, read_values, run_parallel  # noqa: E402

BANDS = 32
CODES = (0, 1023)
RUN_AT_NS = 2
SETTLE_NS = 14
PERIODS = 8
PROCESSES = 2

DECK = """\
* WANDL oscillator bench at {corner}
.include {header}
.include {netlist}
.option method=trap rshunt=1e12 klu

* supplies and static controls through kit buffers
vdd vdd 0 {vdd}
vband0 sb0 0 0
vband1 sb1 0 0
vband2 sb2 0 0
vband3 sb3 0 0
vband4 sb4 0 0
vcode scode 0 0
ven sen 0 {vdd}
vlow slow 0 0
vrun srun 0 pwl(0 0 {run_at}n 0 {run_edge}n {vdd})
xbb0 sb0 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_1
xbb1 sb1 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_1
xbb2 sb2 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_1
xbb3 sb3 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_1
xbb4 sb4 0 0 vdd vdd band4 sky130_fd_sc_hd__buf_1
xbc scode 0 0 vdd vdd code sky130_fd_sc_hd__buf_4
xben sen 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xblo slow 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
xbhi sen 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xbrun srun 0 0 vdd vdd run sky130_fd_sc_hd__buf_1

* oscillator with its bias, DAC, replica and proportional path
xbias en low ibias_dac ibias_rep ibias_prop vdd 0 bias
xdac code code code code code code code code code code en low ibias_dac itail vdd 0 idac
xring itail fast vbp band0 band1 band2 band3 band4 run op0 op1 op2 on0 on1 on2 vdd 0 ring_core
xrep itail en ibias_rep vbp vdd 0 replica_bias
xprop high low low low ibias_prop fast vdd 0 prop_path

* converters with their real loads
xd2sdiv op2 on2 ckdiv vdd 0 d2s
xd2sout op2 on2 ckout vdd 0 d2s
xpre ckdiv low prescaled vdd 0 prescaler
xout ckout high clk_out vdd 0 out_buffer
cload clk_out 0 150f

.control
set num_threads=1
{runs}
.endc
.end
"""

RUN = """\
alter vband0 dc = {b0}
alter vband1 dc = {b1}
alter vband2 dc = {b2}
alter vband3 dc = {b3}
alter vband4 dc = {b4}
alter vcode dc = {level}
tran 10p {stop}n 0 10p
meas tran tfirst when v(ckdiv)={half} rise=1 td={settle}n
meas tran tlast when v(ckdiv)={half} rise={last} td={settle}n
let freq = {periods} / (tlast - tfirst) / 1e6
echo "osc_freq {band} {index} $&freq"
destroy all
"""


def expected_period_ns(band):
    """A generous guess of the period, only to size each run."""
    return 2.2 / 1.03 ** band


def runs(bands, vdd):
    text = []
    for band in bands:
        stop = SETTLE_NS + (PERIODS + 3) * expected_period_ns(band)
        for index, code in enumerate(CODES):
            bits = {f"b{i}": vdd * ((band >> i) & 1) for i in range(5)}
            text.append(RUN.format(band=band, index=index, level=vdd * (code > 0), stop=f"{stop:.2f}",
                                   half=vdd / 2, settle=SETTLE_NS, periods=PERIODS,
                                   last=PERIODS + 1, **bits))
    return "\n".join(text)


def overlaps(table):
    """Overlap of every pair of bands adjacent in frequency, in % of the narrower span."""
    ranges = sorted((low, high, band) for band, (low, high) in table.items())
    pairs = []
    for (low_a, high_a, band_a), (low_b, high_b, band_b) in zip(ranges, ranges[1:]):
        narrower = min(high_a - low_a, high_b - low_b)
        if narrower <= 0:
            raise BenchError(f"band {band_a} or {band_b} does not tune upwards with the DAC code")
        pairs.append((band_a, band_b, 100.0 * (high_a - low_b) / narrower))
    return pairs


def main():
    env = environment()
    jobs = []
    for part in range(PROCESSES):
        bands = range(part, BANDS, PROCESSES)
        deck = env["dir"] / f"osc{part}.sp"
        deck.write_text(DECK.format(corner=env["corner"], header=env["header"], netlist=env["netlist"],
                                    vdd=env["vdd"], run_at=RUN_AT_NS, run_edge=RUN_AT_NS + 0.1,
                                    runs=runs(bands, env["vdd"])))
        jobs.append((deck, env["dir"] / f"osc{part}.log"))
    note(f"osc: {BANDS} bands x {len(CODES)} DAC ends at {env['corner']}, {PROCESSES} processes")
    cpu = run_parallel(jobs)

    values = {}
    for _, log in jobs:
        values.update(read_values(log, "osc_freq"))
    table = {}
    for band in range(BANDS):
        ends = []
        for level, code in enumerate(CODES):
            key = (str(band), str(level))
            if key not in values:
                raise BenchError(f"no frequency for band {band} at code {code}")
            ends.append(values[key])
        table[band] = tuple(ends)
        note(f"band {band:2d}: {ends[0]:8.2f} .. {ends[1]:8.2f} MHz")

    steps = [100.0 * (table[b + 1][0] - table[b][0]) / table[b][0] for b in range(BANDS - 1)]
    spans = [100.0 * (high - low) / low for low, high in table.values()]
    pairs = overlaps(table)

    print(f"fmin_mhz = {min(low for low, _ in table.values()):.3f}")
    print(f"fmax_mhz = {max(high for _, high in table.values()):.3f}")
    print(f"overlap_pct = {min(p[2] for p in pairs):.3f}")
    for band_a, band_b, value in pairs:
        print(f"overlap_b{band_a:02d}_b{band_b:02d}_pct = {value:.3f}")
    print(f"band_step_max_pct = {max(steps):.3f}")
    print(f"dac_span_min_pct = {min(spans):.3f}")
    print(f"dac_span_to_step = {min(spans) / max(steps):.3f}")
    print(f"osc_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"osc: {error}", file=sys.stderr)
        sys.exit(1)
