#!/usr/bin/env python3
"""Oscillator bench: extreme settings of every range, every band at both DAC
ends in each range that calibration can pick, and the supply sensitivity at
two settings, on the transistor netlists."""

import os
import subprocess
import sys
import time
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))
from common.loopdeck import DAC_PORTS, DEFAULT_RANGE, dac_levels, replica_nodesets, ring_nodesets  # noqa: E402
from common.spice import BenchError, check_log, environment, note, reap, simulator  # noqa: E402
from measure import MeasureError, read_waveform  # noqa: E402
from osc.coverage import (TABLE_NAME, Setting, calibration_ranges, covered_span,  # noqa: E402
                          largest_current, mean_current, overlaps, ring_frequency,
                          supply_sensitivity, worst_sensitivity, write_table)

BANDS = 32
RANGES = 4
CODES = (0, 1023)
DAC_INPUTS = 21
RUN_AT_NS = 0.5

# Settings are dealt to three ngspice processes by their estimated time points
PROCESSES = 3

# Each setting's CPU is read from /proc when its wave file appears, so it is
# good to about one poll of the process; the first setting of a deck also
# carries the deck's load
POLL_S = 0.05

# The frequency is read at the ring's last stage, two periods on both edges.
# At ss_hot it reads within 0.05% of its final value 8 ns after release, and
# 0.16% low after 6 ns at range 0. The d2s output needs 12 ns, because its
# input is AC-coupled, so it is not used
SETTLE_NS = 8
PERIODS = 2

# Range 0 at its highest setting settles slowest, and reads 0.09% low after
# 8 ns at tt, so the extremes of every range get longer
EXTREME_SETTLE_NS = 12

# From any phase a window this many periods long holds PERIODS + 1 crossings
# of each edge, each with its full swing after it
WINDOW_PERIODS = PERIODS + 1.5

# A setting whose frequency still moves by more than this from the first half
# of its window to the second is run again with twice the settling time
DRIFT_LIMIT_PCT = 0.1

# Each run's time step gives at least 35 points a period of the frequency
# that its window allows for, within these bounds. The simulated ring runs
# about 0.25% slower at 35 points a period than at 70, so keep the rule as it
# is, or the figures move against the earlier runs
STEP_MIN_PS = 5
STEP_MAX_PS = 40
POINTS_PER_PERIOD = 35
WINDOW_MARGIN = 1.2

# First windows of the extreme settings. The lowest hold periods up to 3.2 ns
# and the highest are stepped for 1.7 GHz, and a slower ring is measured
# again in a wider window
FIRST_PERIOD_NS = 3.0
FIRST_HIGH_PERIOD_NS = WINDOW_MARGIN * 0.6

# Each rerun widens the window from what the last run saw; a setting still
# without PERIODS + 1 edges of each kind after this many runs is reported as
# stopped
MAX_RUNS = 3

TARGETS_MHZ = [50.0 * n for n in range(12, 21)]

# Supply sensitivity: the top of the picked range and one mid setting, each
# at the corner's supply less and more this share of it
SUPPLY_STEP = 0.05
MID_BAND = 16
MID_CODE = 512

# Keep ngspice's default trtol. No loop deck takes its preset from this
# bench, and trtol=1 took 2.2 times the CPU at tt with the top of range 3
# read 0.13% faster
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
vrange0 sr0 0 0
vrange1 sr1 0 0
{code_sources}
ven sen 0 {vdd}
vlow slow 0 0
vrun srun 0 pwl(0 0 {run_at}n 0 {run_edge}n {vdd})
xbb0 sb0 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_1
xbb1 sb1 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_1
xbb2 sb2 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_1
xbb3 sb3 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_1
xbb4 sb4 0 0 vdd vdd band4 sky130_fd_sc_hd__buf_1
xbr0 sr0 0 0 vdd vdd range0 sky130_fd_sc_hd__buf_1
xbr1 sr1 0 0 vdd vdd range1 sky130_fd_sc_hd__buf_1
{code_buffers}
xben sen 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xblo slow 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
xbhi sen 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xbrun srun 0 0 vdd vdd run sky130_fd_sc_hd__buf_1

{blocks}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(op2) v(on2) i(vring)
{runs}
.endc
.end
"""

# Oscillator with its bias, DAC, replica and proportional path, and the
# converters with their real loads
BLOCKS = """\
xbias en low ibias_dac ibias_rep ibias_prop vdd 0 bias
xdac {dac_inputs} en low ibias_dac itail vdd 0 idac
* the ring core's own supply, sensed
vring vdd vdd_ring 0
xring itail fast vbp band0 band1 band2 band3 band4 range0 range1 run
+ op0 op1 op2 on0 on1 on2 vdd_ring 0 ring_core
xrep low en range0 range1 ibias_rep vbp vdd 0 replica_bias
xprop high low low low low ibias_prop fast vdd 0 prop_path
cw_itail itail 0 20f
cw_fast fast 0 10f
cw_vbp vbp 0 20f
xd2sdiv op2 on2 run ckdiv vdd 0 d2s
xd2sout op2 on2 run ckout vdd 0 d2s
xpre ckdiv low prescaled vdd 0 prescaler
xout ckout high high clk_out vdd 0 out_buffer
cw_ckdiv ckdiv 0 5f
cw_ckout ckout 0 5f
cload clk_out 0 150f
* converters start at their stopped level, away from a false operating point
* that the resistor model of res_xhigh_po allows
.nodeset v(xd2sdiv.gn)={vdd} v(xd2sdiv.rn)={vdd} v(xd2sout.gn)={vdd} v(xd2sout.rn)={vdd}
* and the ring's open band plates, their hold levels and the replica's filter at mid-supply
{ring_nodes}"""

RUN = """\
alter vrange0 dc = {r0}
alter vrange1 dc = {r1}
alter vband0 dc = {b0}
alter vband1 dc = {b1}
alter vband2 dc = {b2}
alter vband3 dc = {b3}
alter vband4 dc = {b4}
{code_levels}
tran {step}p {stop}n 0 {step}p
wrdata {wave} v(op2) v(on2) i(vring)
echo osc_run {tag}
rusage tranpoints
destroy all
"""


Plan = namedtuple("Plan", "period settle")
Wiring = namedtuple("Wiring", "inputs nets")


def dac_wiring(codes):
    """Net of each DAC input, for a deck that sets each of these codes in turn.

    Inputs whose levels agree at every code share one buffered net, so a
    deck of the two DAC ends drives every input from the net code. nets maps
    each net's suffix to its level at each code.
    """
    codes = sorted(set(codes))
    levels = {code: dac_levels(code) for code in codes}
    ports = DAC_PORTS.split()
    if len(ports) != DAC_INPUTS:
        raise BenchError(f"osc: the DAC has {len(ports)} inputs, the bench expects {DAC_INPUTS}")
    suffixes, inputs = {}, []
    for port in ports:
        pattern = tuple(levels[code][port] for code in codes)
        if pattern not in suffixes:
            suffixes[pattern] = str(len(suffixes)) if suffixes else ""
        inputs.append(f"code{suffixes[pattern]}")
    nets = {suffix: dict(zip(codes, pattern)) for pattern, suffix in suffixes.items()}
    return Wiring(inputs, nets)


def blocks(vdd, wiring):
    return BLOCKS.format(dac_inputs=" ".join(wiring.inputs), vdd=vdd, ring_nodes=ring_nodesets("xring", vdd) + replica_nodesets("xrep", vdd))


def run_points(log):
    """Transient time points of each run in a deck's log, by tag."""
    points, tag, total = {}, None, 0
    for line in Path(log).read_text(errors="replace").splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == "osc_run":
            tag = fields[1]
        elif tag and line.startswith("Transient timepoints ="):
            count = int(fields[-1])
            if count < total:
                raise BenchError(f"{log}: time points of {tag} fall below the run before it")
            points[tag] = count - total
            total = count
            tag = None
    return points


def split_settings(costs, parts):
    """Deal {setting: cost} to at most `parts` shares of near-equal cost.

    Settings go out dearest first, in a snake order across the shares, so
    share sizes differ by one at most. Each share is returned sorted.
    """
    if parts < 1:
        raise BenchError(f"osc: cannot split settings into {parts} parts")
    order = sorted(costs, key=lambda setting: (-costs[setting], setting))
    shares = [[] for _ in range(min(parts, len(order)))]
    for index, setting in enumerate(order):
        lap, place = divmod(index, len(shares))
        shares[place if lap % 2 == 0 else len(shares) - 1 - place].append(setting)
    return [sorted(share) for share in shares]


def stat_cpu(text, ticks):
    """User and system CPU seconds from the text of /proc/PID/stat."""
    try:
        fields = text[text.rindex(")") + 2:].split()
        return (int(fields[11]) + int(fields[12])) / ticks
    except (ValueError, IndexError):
        raise BenchError(f"osc: unreadable process status '{text.strip()[:80]}'") from None


def process_cpu(pid):
    """CPU seconds that a running or unreaped process has used so far."""
    try:
        text = Path(f"/proc/{pid}/stat").read_text()
    except OSError as error:
        raise BenchError(f"osc: cannot read the CPU time of process {pid}: {error.strerror}") from None
    return stat_cpu(text, os.sysconf("SC_CLK_TCK"))


def run_decks(jobs, waves):
    """Run (deck, log, tags) side by side, one ngspice each, with {tag: wave file}.

    Return each deck's CPU seconds and {tag: CPU seconds}. A run's CPU is
    read from its process when its wave file appears, and the deck's last
    run takes the rest of the process's own total.
    """
    running = []
    for deck, log, share in jobs:
        for tag in share:
            waves[tag].unlink(missing_ok=True)
        handle = open(log, "w")
        process = subprocess.Popen(simulator(["ngspice", "-b", str(deck)], side=True), stdout=handle,
                                   stderr=subprocess.STDOUT, cwd=deck.parent)
        running.append({"deck": deck, "log": log, "share": list(share), "handle": handle,
                        "process": process, "done": 0, "seen": 0.0, "cpu": None})
    used = {}
    try:
        while any(job["cpu"] is None for job in running):
            time.sleep(POLL_S)
            for number, job in enumerate(running):
                if job["cpu"] is not None:
                    continue
                job["cpu"] = reap(job["process"], block=False)
                while job["done"] < len(job["share"]) and waves[job["share"][job["done"]]].exists():
                    tag = job["share"][job["done"]]
                    now = job["cpu"] if job["cpu"] is not None else process_cpu(job["process"].pid)
                    used[tag] = now - job["seen"]
                    job["seen"] = now
                    job["done"] += 1
                    note(f"osc: {tag} written after {used[tag]:.1f} s CPU "
                         f"(deck {number}, {job['done']} of {len(job['share'])})")

                # The last run takes what its process used after its wave
                if job["cpu"] is not None and job["share"] and job["done"] == len(job["share"]):
                    used[job["share"][-1]] += job["cpu"] - job["seen"]
                    job["seen"] = job["cpu"]
    finally:
        for job in running:
            if job["process"].returncode is None:
                job["process"].kill()
                reap(job["process"])
            job["handle"].close()
    for job in running:
        check_log(job["deck"], job["log"], job["process"].returncode)
    return [job["cpu"] for job in running], used


class Runner:
    """Runs settings in batches and keeps each one's measured frequency.

    Given a supply, the decks run there instead of at the corner's own, with
    the corner's models and temperature, and the supply in mV ends every tag.
    """

    def __init__(self, env, vdd=None):
        self.env = env
        self.vdd = env["vdd"] if vdd is None else vdd
        self.suffix = "" if vdd is None else f"_{round(1e3 * vdd)}mv"
        self.where = env["corner"] if vdd is None else f"{env['corner']}, supply {vdd:.4f} V"
        self.cpu = 0.0
        self.setting_cpu = {}
        self.deck_cpu = []
        self.batch = 0
        self.freq = {}
        self.current = {}
        self.drift = {}
        self.stopped = []
        self.unsettled = []
        self.steps = {}

    def tag(self, setting):
        return f"r{setting.range}_b{setting.band:02d}_c{setting.code:04d}{self.suffix}"

    def window_ns(self, plan):
        return RUN_AT_NS + plan.settle + WINDOW_PERIODS * plan.period

    def step_ps(self, period_ns):
        """Time step for a run whose window allows a period this long."""
        step = 1e3 * period_ns / WINDOW_MARGIN / POINTS_PER_PERIOD
        return min(max(step, STEP_MIN_PS), STEP_MAX_PS)

    def points(self, plan):
        """Time points that a run of this plan takes at its largest step."""
        return 1e3 * self.window_ns(plan) / self.step_ps(plan.period)

    def run_text(self, setting, plan, wiring):
        vdd = self.vdd
        bits = {f"b{i}": vdd * ((setting.band >> i) & 1) for i in range(5)}
        levels = "\n".join(f"alter vcode{suffix} dc = {vdd * level[setting.code]}"
                           for suffix, level in wiring.nets.items())
        return RUN.format(r0=vdd * (setting.range & 1), r1=vdd * (setting.range >> 1),
                          code_levels=levels, step=f"{self.step_ps(plan.period):.1f}",
                          stop=f"{self.window_ns(plan):.2f}", tag=self.tag(setting),
                          wave=self.wave(setting), **bits)

    def deck_text(self, settings, plans, codes=None):
        """One deck that runs these settings in turn, its DAC wired for these codes (default: theirs)."""
        wiring = dac_wiring(codes if codes is not None else (s.code for s in settings))
        sources = "\n".join(f"vcode{suffix} scode{suffix} 0 0" for suffix in wiring.nets)
        buffers = "\n".join(f"xbc{suffix} scode{suffix} 0 0 vdd vdd code{suffix} sky130_fd_sc_hd__buf_4"
                            for suffix in wiring.nets)
        runs = "\n".join(self.run_text(s, plans[s], wiring) for s in settings)
        return DECK.format(corner=self.where, header=self.env["header"], netlist=self.env["netlist"],
                           vdd=self.vdd, code_sources=sources, code_buffers=buffers,
                           run_at=RUN_AT_NS, run_edge=RUN_AT_NS + 0.1,
                           blocks=blocks(self.vdd, wiring), runs=runs)

    def wave(self, setting):
        return self.env["dir"] / f"osc_{self.tag(setting)}.txt"

    def measure(self, setting, plan):
        """Reading of the ring's last stage after the settling time, and the ring core's supply current in mA."""
        time, columns = read_waveform(self.wave(setting))
        for name in ("v(op2)", "v(on2)", "i(vring)"):
            if name not in columns:
                raise BenchError(f"{self.wave(setting)}: no {name} column")
        start = 1e-9 * (RUN_AT_NS + plan.settle)
        reading = ring_frequency(time, columns["v(op2)"], columns["v(on2)"], start, PERIODS)
        period = reading.period if reading.frequency is not None else None
        return reading, 1e3 * mean_current(time, columns["i(vring)"], start, period)

    def run(self, guesses, settle):
        """Measure each setting, sizing its run from a period; rerun those that need more time."""
        self.run_plans({setting: Plan(period, settle) for setting, period in guesses.items()})

    def run_plans(self, plans):
        """Measure each setting from its own first plan; rerun those that need more time."""
        pending = dict(plans)
        for attempt in range(MAX_RUNS):
            if not pending:
                return
            settings = sorted(pending)

            # Split the batch by estimated time points; every deck keeps the whole batch's DAC wiring
            shares = split_settings({s: self.points(pending[s]) for s in settings}, PROCESSES)
            codes = [s.code for s in settings]
            jobs = []
            for part, share in enumerate(shares):
                deck = self.env["dir"] / f"osc_{self.batch}_{part}{self.suffix}.sp"
                deck.write_text(self.deck_text(share, pending, codes))
                jobs.append((deck, deck.with_suffix(".log"), [self.tag(s) for s in share]))
            self.batch += 1
            note(f"osc: {len(settings)} settings at {self.vdd:.4f} V, run {attempt + 1}, in decks of "
                 + ", ".join(f"{len(share)} ({sum(self.points(pending[s]) for s in share):.0f} points)"
                             for share in shares))

            # Run them, reading each run's CPU as it ends
            cpu, used = run_decks(jobs, {self.tag(s): self.wave(s) for s in settings})
            self.cpu += sum(cpu)
            self.deck_cpu += [(seconds, deck.name) for (deck, _, _), seconds in zip(jobs, cpu)]
            points = {}
            for _, log, _ in jobs:
                points.update(run_points(log))
            note(f"osc: run {attempt + 1} took {sum(cpu):.1f} s CPU ("
                 + ", ".join(f"{value:.1f}" for value in cpu)
                 + f" s by deck) in {sum(points.values())} transient points")

            # Keep what was measured, widen the rest from the period seen
            again = {}
            for setting in settings:
                plan = pending[setting]
                try:
                    reading, current = self.measure(setting, plan)
                except MeasureError as error:
                    raise BenchError(str(error)) from None
                self.current[setting] = current
                tag = self.tag(setting)
                if tag not in points or tag not in used:
                    raise BenchError(f"osc: no time points or CPU time of {tag} from its deck")
                self.setting_cpu.setdefault(setting, []).append(used[tag])
                cost = (f"step {self.step_ps(plan.period):.1f} ps, stop {self.window_ns(plan):.2f} ns, "
                        f"{points[tag]} points, {used[tag]:.1f} s CPU")
                if reading.frequency is not None:
                    self.freq[setting] = 1e-6 * reading.frequency
                    self.drift[setting] = reading.drift
                    self.steps[setting] = self.step_ps(plan.period)
                    note(f"osc: {self.tag(setting)} {1e-6 * reading.frequency:9.3f} MHz, "
                         f"drift {reading.drift:+.3f}%, ring {current:.3f} mA, {cost}")
                    if abs(reading.drift) > DRIFT_LIMIT_PCT:
                        again[setting] = Plan(plan.period, 2 * plan.settle)
                    continue
                note(f"osc: {self.tag(setting)} window too short, {cost}")
                if reading.period is not None:
                    again[setting] = Plan(WINDOW_MARGIN * 1e9 * reading.period, plan.settle)
                else:
                    again[setting] = Plan(3 * plan.period, plan.settle)
            pending = again
        for setting in sorted(pending):
            if setting in self.freq:
                note(f"osc: {self.tag(setting)} still drifts {self.drift[setting]:+.3f}% after "
                     f"{MAX_RUNS} runs; its last frequency is kept")
                self.unsettled.append(setting)
                continue
            note(f"osc: {self.tag(setting)} gave fewer than {PERIODS + 1} ring edges in "
                 f"{MAX_RUNS} runs; counted as stopped")
            self.stopped.append(setting)
            self.freq[setting] = 0.0


def band_guess_ns(extremes, setting):
    """Period of a band setting, interpolated between its range's measured extremes."""
    low = extremes[Setting(setting.range, 0, CODES[0])]
    high = extremes[Setting(setting.range, BANDS - 1, CODES[1])]
    if low <= 0 or high <= 0:
        return FIRST_PERIOD_NS
    share = (setting.band + (setting.code > 0)) / BANDS
    freq = low * (high / low) ** share
    return WINDOW_MARGIN * 1e3 / freq


def period_guess_ns(mhz, fallback_ns):
    """Window period for a ring last seen at this frequency, or the fallback where it stopped."""
    return WINDOW_MARGIN * 1e3 / mhz if mhz > 0 else fallback_ns


def supply_runs(env, runner, r):
    """Top and mid settings of range r at both supply ends, as (V, MHz) pairs; and the runners of both supplies."""
    top = Setting(r, BANDS - 1, CODES[1])
    mid = Setting(r, MID_BAND, MID_CODE)

    # Size both supplies' runs from the corner's own, so that each pair shares a step
    low, high = (runner.freq[Setting(r, MID_BAND, code)] for code in CODES)
    mid_mhz = (low * high) ** 0.5 if min(low, high) > 0 else 0.0
    plans = {top: Plan(period_guess_ns(runner.freq[top], FIRST_HIGH_PERIOD_NS), EXTREME_SETTLE_NS),
             mid: Plan(period_guess_ns(mid_mhz, FIRST_PERIOD_NS), SETTLE_NS)}
    supplies = [round(env["vdd"] * (1 + sign * SUPPLY_STEP), 4) for sign in (-1, 1)]
    runners = [Runner(env, vdd) for vdd in supplies]
    for each in runners:
        each.run_plans(plans)

    # Flag a pair that a rerun left with two step controls
    for setting in plans:
        steps = [each.steps.get(setting) for each in runners]
        if steps[0] != steps[1]:
            note(f"osc: {runner.tag(setting)} was measured with steps of {steps[0]:.1f} and "
                 f"{steps[1]:.1f} ps at the two supplies")
    pairs = {name: [(each.vdd, each.freq[setting]) for each in runners]
             for name, setting in (("top", top), ("mid", mid))}
    return pairs, runners


def main():
    env = environment()
    runner = Runner(env)

    # Measure the extremes of every range
    lowest = [Setting(r, 0, CODES[0]) for r in range(RANGES)]
    highest = [Setting(r, BANDS - 1, CODES[1]) for r in range(RANGES)]
    extremes = lowest + highest
    guesses = {setting: FIRST_PERIOD_NS for setting in lowest}
    guesses.update({setting: FIRST_HIGH_PERIOD_NS for setting in highest})
    runner.run(guesses, EXTREME_SETTLE_NS)
    ends = {setting: runner.freq[setting] for setting in extremes}
    for r in range(RANGES):
        note(f"range {r}: {ends[Setting(r, 0, CODES[0])]:8.2f} .. "
             f"{ends[Setting(r, BANDS - 1, CODES[1])]:8.2f} MHz")

    # Measure every band in the ranges that calibration can pick
    spans = {r: (ends[Setting(r, 0, CODES[0])], ends[Setting(r, BANDS - 1, CODES[1])])
             for r in range(RANGES)}
    picked = calibration_ranges(spans, TARGETS_MHZ, DEFAULT_RANGE)
    note(f"osc: calibration can pick range {', '.join(str(r) for r in picked)} at {env['corner']}")
    sweep = [Setting(r, band, code) for r in picked for band in range(BANDS) for code in CODES]
    runner.run({s: band_guess_ns(ends, s) for s in sweep if s not in runner.freq}, SETTLE_NS)

    tables = {}
    for r in picked:
        table = {}
        for band in range(BANDS):
            table[band] = tuple(runner.freq[Setting(r, band, code)] for code in CODES)
            note(f"range {r} band {band:2d}: {table[band][0]:8.2f} .. {table[band][1]:8.2f} MHz")
        tables[r] = table

    write_table(env["dir"] / TABLE_NAME, runner.freq)

    # Figures of the extremes, then of the picked ranges
    print(f"fmin_mhz = {min(spans[r][0] for r in range(RANGES)):.3f}")
    print(f"fmax_mhz = {max(spans[r][1] for r in range(RANGES)):.3f}")
    for r in range(RANGES):
        print(f"range{r}_low_mhz = {spans[r][0]:.3f}")
        print(f"range{r}_high_mhz = {spans[r][1]:.3f}")
    print(f"ranges_picked = {len(picked)}")

    # Ring core supply current at the ends of every range
    for r in range(RANGES):
        print(f"ring_supply_r{r}_low_ma = {runner.current[Setting(r, 0, CODES[0])]:.4f}")
        print(f"ring_supply_r{r}_high_ma = {runner.current[Setting(r, BANDS - 1, CODES[1])]:.4f}")
    largest, value = largest_current(runner.current)
    note(f"osc: the ring core draws most at {runner.tag(largest)}")
    print(f"ring_supply_max_ma = {value:.4f}")
    least = None
    steps, dac_spans = [], []
    for r, table in tables.items():
        pairs = overlaps(table)
        for band_a, band_b, value in pairs:
            print(f"overlap_r{r}_b{band_a:02d}_b{band_b:02d}_pct = {value:.3f}")
        worst = min(value for _, _, value in pairs)
        least = worst if least is None else min(least, worst)
        steps += [100.0 * (table[b + 1][0] - table[b][0]) / table[b][0] for b in range(BANDS - 1)]
        dac_spans += [100.0 * (high - low) / low for low, high in table.values()]
    print(f"overlap_pct = {least:.3f}")
    low, high = covered_span(tables)
    print(f"cover_low_mhz = {low:.3f}")
    print(f"cover_high_mhz = {high:.3f}")
    print(f"band_step_max_pct = {max(steps):.3f}")
    print(f"dac_span_min_pct = {min(dac_spans):.3f}")
    print(f"dac_span_to_step = {min(dac_spans) / max(steps):.3f}")
    print(f"stopped_settings = {len(runner.stopped)}")
    print(f"unsettled_settings = {len(runner.unsettled)}")
    print(f"osc_drift_max_pct = {max(abs(value) for value in runner.drift.values()):.3f}")
    print(f"osc_runs = {len(runner.freq)}")

    # Run the top and a mid setting at both supply ends
    supply_range = max(picked)
    if len(picked) > 1:
        note(f"osc: supply runs take range {supply_range}, the highest of those picked")
    pairs, supply_runners = supply_runs(env, runner, supply_range)
    supply_cpu = sum(each.cpu for each in supply_runners)
    print(f"supply_sens_range = {supply_range}")
    (low_vdd, _), (high_vdd, _) = pairs["top"]
    print(f"supply_low_v = {low_vdd:.4f}")
    print(f"supply_high_v = {high_vdd:.4f}")
    sensitivity = {}
    for name, ((_, low_mhz), (_, high_mhz)) in pairs.items():
        print(f"supply_{name}_low_vdd_mhz = {low_mhz:.3f}")
        print(f"supply_{name}_high_vdd_mhz = {high_mhz:.3f}")
        sensitivity[name] = supply_sensitivity(*pairs[name])
        print(f"supply_sens_{name}_pct_per_v = {sensitivity[name]:.3f}")
    print(f"supply_sens_max_pct_per_v = {worst_sensitivity(sensitivity.values()):.3f}")
    print(f"supply_sens_cpu_s = {supply_cpu:.1f}")

    # Name the dearest single run and ngspice process
    runners = [runner, *supply_runners]
    runs = [(seconds, each.tag(setting)) for each in runners
            for setting, values in each.setting_cpu.items() for seconds in values]
    seconds, tag = max(runs)
    note(f"osc: {len(runs)} runs, the longest {tag} at {seconds:.1f} s CPU")
    decks = [deck for each in runners for deck in each.deck_cpu]
    seconds, name = max(decks)
    note(f"osc: {len(decks)} ngspice processes, the longest {name} at {seconds:.1f} s CPU")
    print(f"osc_cpu_s = {runner.cpu + supply_cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"osc: {error}", file=sys.stderr)
        sys.exit(1)
