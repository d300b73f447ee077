#!/usr/bin/env python3
"""Divider command bench"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
from common.spice import BenchError, environment, note, run_ngspice, run_parallel  # noqa: E402
from div.counts import CountError, NoDivisionError, check, crossings, eulerian_sequence  # noqa: E402
from div.sweep import bracket, margin_pct, search  # noqa: E402
from measure import MeasureError  # noqa: E402
from osc.coverage import Setting  # noqa: E402
from osc.run import EXTREME_SETTLE_NS, FIRST_HIGH_PERIOD_NS, Runner  # noqa: E402

RATIOS = range(12, 21)
FIN = 1.0e9
POINTS_PER_CYCLE = 50
RELEASE_CYCLES = 8
FIRST_RISE_CYCLES = 3

# P and S move six ring cycles after each divided rise, where the falling
# reference edge falls in lock at N = 12 (600 MHz). The copy in the counters
# shuts one prescaler cycle before the reload, so a write more than N - 2
# ring cycles after the rise would take effect one count late.
STAGE_CYCLES = 6

# The first rise after the release comes up to about four ring cycles later
# than planned at high rates, so the run goes on past the last planned rise
TAIL_CYCLES = 8

D2S = """vrun run_src 0 {vdd}
xrun run_src 0 0 vdd vdd run sky130_fd_sc_hd__buf_1
xd2s ringp ringn run ckdiv vdd 0 d2s
.nodeset v(xd2s.gn)={vdd} v(xd2s.rn)={vdd}"""

# Speed check of the counters alone, clocked rail to rail from a kit buffer
# at the margin row's point above the ring's measured top frequency
KIT_CLOCK = """vclk clk_src 0 pulse(0 {vdd} {start}n 20p 20p {high}n {tin}n)
xclk clk_src 0 0 vdd vdd ckdiv sky130_fd_sc_hd__buf_4"""
SPEED_OVER_TOP = 1.10
SPEED_RATIOS = [20, 12, 20, 13, 19, 12, 16, 20, 14, 12, 18, 15, 20]
SPEED_STAGE_CYCLES = 3

# Margin points: every N, a new N at every count, with the steps from 20 to 12
# and from 20 to 14 that once put a runt on div_clk. P and S move four ring
# cycles and the staging delay after each divided rise, near the middle of
# the shortest count, as the falling reference edge does in lock at N = 12.
MARGIN_RATIOS = [14, 20, 12, 19, 13, 18, 15, 17, 16, 20, 14]
MARGIN_STAGE_CYCLES = 4
TOP_SETTING = Setting(3, 31, 1023)

DECK = """\
* WANDL divider bench at {corner}
.include {header}
.include {netlist}
.option method=trap rshunt=1e12 klu

vdd vdd 0 {vdd}

* ring at 0.6 V swing below VDD, 1 kOhm source impedance
vringp ringp_src 0 sin({vmid} 0.3 {fin} 0 0 0)
vringn ringn_src 0 sin({vmid} -0.3 {fin} 0 0 0)
rringp ringp_src ringp 1k
rringn ringn_src ringn 1k

* reset from the start, and a first load of the ratio registers
vrst rst_src 0 pwl(0 {vdd} {release}n {vdd} {release_edge}n 0)
xrst rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
vload load_src 0 pwl(0 0 0.3n 0 0.4n {vdd} {release}n {vdd} {release_edge}n 0)
xload load_src 0 0 vdd vdd load sky130_fd_sc_hd__buf_1

* converter, prescaler and counters
{converter}
xpre ckdiv mc prescaled vdd 0 prescaler
xcnt prescaled p0 p1 p2 p3 s rst mc div vdd 0 counters
cw_ckdiv ckdiv 0 5f
cw_div div 0 8f

* divider loads: detector data input and the logic's buffer
vref_lo ref_lo 0 0
xrefb ref_lo 0 0 vdd vdd clk_ref sky130_fd_sc_hd__buf_2
xstby ref_lo 0 0 vdd vdd stby sky130_fd_sc_hd__buf_1
xpd clk_ref div stby early late vdd 0 bbpd
xdivl div 0 0 vdd vdd div_l sky130_fd_sc_hd__buf_2

* staging clock
* Delay the divided clock by whole ring cycles in an event-driven shift
* register, so that every write lands at the same point of the count at any N.
vtick tick 0 pulse(0 {vdd} {tick_at}n 0.1n 0.1n {tick_high}n {tin}n)
atick [tick div_l] [tick_d div_d] adc
{shift}
astage [stage_d] [stage] dac
xstage stage load 0 0 vdd vdd stage_clk sky130_fd_sc_hd__or2_1
.model adc adc_bridge(in_low={vlow} in_high={vhigh} rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p)
.model shift d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)

* ratio registers
{registers}
.control
set num_threads=1
echo "div: transient at {corner}, {counts} counts to {stop} ns"
save v(ringp) v(ringn) v(div) v(p0) v(p1) v(p2) v(p3) v(s)
tran {step}p {stop}n 0 {step}p
wrdata {waves} v(ringp) v(ringn) v(div) v(p0) v(p1) v(p2) v(p3) v(s)
echo "div: waveforms written"
quit
.endc
.end
"""

REGISTER = """\
vd{name} d{name}_src 0 pwl({pwl})
xd{name} d{name}_src 0 0 vdd vdd d{name} sky130_fd_sc_hd__buf_1
xr{name} stage_clk d{name} 0 0 vdd vdd {name} sky130_fd_sc_hd__dfxtp_1
"""

BITS = ("p0", "p1", "p2", "p3", "s")


def level(ratio, name, vdd):
    """Logic level of one register bit for N = 2P + S."""
    value = ratio >> 1 if name != "s" else ratio & 1
    shift = int(name[1]) if name != "s" else 0
    return vdd * ((value >> shift) & 1)


def data_changes(sequence, tin_ns, stage_cycles):
    """Times at which the register inputs move to the next ratio.

    The change for count k + 1 sits midway between the staging edges of
    counts k - 1 and k, so a slip of a few ring cycles at the first rise
    does not matter.
    """
    first_rise = (RELEASE_CYCLES + FIRST_RISE_CYCLES) * tin_ns
    rises = first_rise + tin_ns * np.concatenate(([0], np.cumsum(sequence)))
    times = [(RELEASE_CYCLES + 0.5) * tin_ns]
    for k in range(1, len(sequence) - 1):
        times.append(rises[k] + (stage_cycles - 0.5 * sequence[k - 1]) * tin_ns)
    return times, rises[-1]


def registers(sequence, vdd, tin_ns, stage_cycles):
    times, _ = data_changes(sequence, tin_ns, stage_cycles)
    text = []
    for name in BITS:
        points = [(0.0, level(sequence[0], name, vdd))]
        for when, ratio in zip(times, sequence[1:]):
            points.append((when, points[-1][1]))
            points.append((when + 0.1, level(ratio, name, vdd)))
        pwl = " ".join(f"{t:.3f}n {v:g}" for t, v in points)
        text.append(REGISTER.format(name=name, pwl=pwl))
    return "\n".join(text)


def shift_register(stage_cycles):
    """One d_dff stage a ring cycle from div_d to stage_d."""
    nodes = ["div_d"] + [f"stage_d{k}" for k in range(1, stage_cycles)] + ["stage_d"]
    return "\n".join(f"ashift{k} {a} tick_d NULL NULL {b} NULL shift"
                     for k, (a, b) in enumerate(zip(nodes, nodes[1:])))


def read_waves(path):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: no waveforms to read ({error})") from None
    if data.ndim != 2 or data.shape[1] != 16:
        raise BenchError(f"{path}: expected 8 vectors, found {data.shape}")
    t = data[:, 0]
    ringp, ringn, div, *bits = (data[:, 2 * i + 1] for i in range(8))
    return t, ringp - ringn, div, bits


def write_times(t, div, bits, vdd):
    """Delay from each divided rise to the first move of a ratio bit that follows it."""
    rises = crossings(t, div, 0.5 * vdd)
    moves = np.sort(np.concatenate([np.concatenate((crossings(t, b, 0.5 * vdd),
                                                    crossings(t, b, 0.5 * vdd, rising=False)))
                                    for b in bits]))
    delays = []
    for start, stop in zip(rises, rises[1:]):
        inside = moves[(moves > start) & (moves < stop)]
        if len(inside):
            delays.append(inside[0] - start)
    return delays


def write_sequence(env, name, fin, sequence, stage_cycles, converter=D2S):
    """Write the deck of one transient through a ratio sequence; return the deck and its log."""
    vdd = env["vdd"]
    tin_ns = 1e9 / fin
    _, last_rise = data_changes(sequence, tin_ns, stage_cycles)
    stop = last_rise + TAIL_CYCLES * tin_ns
    deck = env["dir"] / f"{name}.sp"
    deck.write_text(DECK.format(
        corner=env["corner"], header=env["header"], netlist=env["netlist"], vdd=vdd,
        vmid=vdd - 0.3, fin=f"{fin:g}", release=RELEASE_CYCLES * tin_ns,
        release_edge=RELEASE_CYCLES * tin_ns + 0.1, vlow=0.5 * vdd, vhigh=0.5 * vdd,
        tin=tin_ns, tick_at=tin_ns - 0.05, tick_high=0.5 * tin_ns - 0.1,
        converter=converter.format(vdd=vdd, start=0.5 * tin_ns, high=0.5 * tin_ns - 0.02,
                                   tin=tin_ns),
        shift=shift_register(stage_cycles), registers=registers(sequence, vdd, tin_ns, stage_cycles),
        counts=len(sequence), step=f"{1e3 * tin_ns / POINTS_PER_CYCLE:g}", stop=f"{stop:.1f}",
        waves=f"{name}_waves.txt"))
    note(f"{name}: {len(sequence)} counts at {fin / 1e6:.0f} MHz, {env['corner']}")
    return deck, env["dir"] / f"{name}.log"


def judge_sequence(env, name, sequence):
    """Count the ring edges of one finished run; return the check and the write delays."""
    vdd = env["vdd"]
    note(f"{name}: counting ring edges")
    t, ring, div, bits = read_waves(env["dir"] / f"{name}_waves.txt")
    result = check(t, ring, div, bits, vdd, sequence)
    for start, ratio, counted in result["wrong"]:
        note(f"  rise at {start * 1e9:8.3f} ns: N {ratio}, counted {counted}")
    for start in result["runts"]:
        note(f"  runt rise at {start * 1e9:8.3f} ns")
    if result["missing"]:
        note(f"  {result['missing']} counts missing")
    if result["off_plan"]:
        note(f"  {result['off_plan']} counts ran another N than planned")
    delays = write_times(t, div, bits, vdd)
    if not delays:
        raise BenchError("no ratio write seen after a divided rise")
    return result, delays


def run_sequence(env, name, fin, sequence, stage_cycles, converter=D2S):
    """One transient through a ratio sequence; return the check, write delays and CPU time."""
    deck, log = write_sequence(env, name, fin, sequence, stage_cycles, converter)
    cpu = run_ngspice(deck, log)
    result, delays = judge_sequence(env, name, sequence)
    return result, delays, cpu


def run_points(env, points, sequence, stage_cycles):
    """Run (name, fin) points side by side; return each one's outcome and their CPU time.

    An outcome is (check, write delays), or the NoDivisionError of a divider
    that stopped.
    """
    jobs = [write_sequence(env, name, fin, sequence, stage_cycles) for name, fin in points]
    cpu = run_parallel(jobs)
    outcomes = []
    for name, _ in points:
        try:
            outcomes.append(judge_sequence(env, name, sequence))
        except NoDivisionError as error:
            outcomes.append(error)
    return outcomes, cpu


def ring_top(env):
    """The ring's highest frequency at this corner in MHz, and the CPU seconds of its run."""
    runner = Runner(env)
    try:
        runner.run({TOP_SETTING: FIRST_HIGH_PERIOD_NS}, EXTREME_SETTLE_NS)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    mhz = runner.freq.get(TOP_SETTING, 0.0)
    if not mhz > 0:
        raise BenchError(f"the ring gave no frequency at {runner.tag(TOP_SETTING)}")
    if runner.unsettled:
        raise BenchError(f"the ring's top frequency still drifts {runner.drift[TOP_SETTING]:+.3f}%")
    note(f"div: ring top {mhz:.2f} MHz at {env['corner']} ({runner.tag(TOP_SETTING)})")
    return mhz, runner.cpu


def speed(env):
    """Counters from a kit buffer at the row's point above the ring's top frequency."""
    if os.environ.get("DIV_SPEED_MHZ"):
        top_cpu = 0.0
        fin = 1e6 * float(os.environ["DIV_SPEED_MHZ"])
    else:
        top_mhz, top_cpu = ring_top(env)
        fin = 1e6 * SPEED_OVER_TOP * top_mhz
        print(f"speed_top_mhz = {top_mhz:.2f}")
    result, _, cpu = run_sequence(env, "div_speed", fin, SPEED_RATIOS, SPEED_STAGE_CYCLES, KIT_CLOCK)
    print(f"speed_mhz = {fin / 1e6:.0f}")
    print(f"speed_errors = {result['errors']}")
    print(f"speed_cpu_s = {cpu + top_cpu:.1f}")


def judged(name, outcome):
    """The check and write delays of one point, refused unless both are whole."""
    try:
        result, delays = outcome
        errors, pairs = result["errors"], result["pairs"]
    except (TypeError, ValueError, KeyError):
        raise BenchError(f"{name}: no count check in {outcome!r}") from None
    if not (isinstance(errors, int) and errors >= 0 and isinstance(pairs, int)):
        raise BenchError(f"{name}: {errors!r} errors and {pairs!r} pairs")
    if len(delays) == 0:
        raise BenchError(f"{name}: no ratio write seen")
    return result, delays


def point_name(ratio):
    return f"{round(1000 * ratio):04d}"


def margin(env):
    """Bisect the divider's clock between the ring's top frequency and its first miscount."""
    top_mhz, cpu = ring_top(env)
    print(f"top_mhz = {top_mhz:.2f}")
    moves = []

    def step(ratios):
        nonlocal cpu
        points = [(f"div_margin_{point_name(ratio)}", 1e6 * ratio * top_mhz) for ratio in ratios]
        outcomes, step_cpu = run_points(env, points, MARGIN_RATIOS, MARGIN_STAGE_CYCLES)
        cpu += step_cpu
        if len(outcomes) != len(points):
            raise BenchError(f"{len(outcomes)} outcomes for {len(points)} points")
        passed = {}
        for ratio, (name, fin), outcome in zip(ratios, points, outcomes):

            # A divider that stops fails its point, with every count missing
            if isinstance(outcome, NoDivisionError):
                note(f"{name}: {fin / 1e6:.1f} MHz, {outcome}")
                print(f"errors_{point_name(ratio)} = {len(MARGIN_RATIOS)}")
                passed[ratio] = False
                continue
            result, delays = judged(name, outcome)
            cycles = [fin * d for d in delays]
            moves.extend(cycles)
            note(f"{name}: {fin / 1e6:.1f} MHz, {result['errors']} errors, {result['pairs']} of "
                 f"{len(MARGIN_RATIOS) - 1} steps right, P and S moved {min(cycles):.1f} to "
                 f"{max(cycles):.1f} ring cycles after a divided rise")
            print(f"errors_{point_name(ratio)} = {result['errors']}")
            passed[ratio] = result["errors"] == 0
        note(f"div: {', '.join(name for name, _ in points)} took {step_cpu:.1f} s CPU")
        return passed

    results = search(step)
    good, bad = bracket(results)

    # A miscount at the row's own point ends the search there
    if good is None:
        print(f"fail_mhz = {bad * top_mhz:.1f}")
        print(f"fail_pct = {100.0 * (bad - 1.0):.1f}")
        print(f"margin_points = {len(results)}")
        print(f"div_cpu_s = {cpu:.1f}")
        raise BenchError(f"the divider miscounts at {100.0 * (bad - 1.0):.0f}% above the ring's top "
                         f"frequency ({bad * top_mhz:.1f} MHz), the row's own point")

    if not moves:
        raise BenchError("no ratio write seen at any point of the search")
    print(f"write_min_cycles = {min(moves):.2f}")
    print(f"write_max_cycles = {max(moves):.2f}")
    print(f"margin_pct = {margin_pct(results):.1f}")
    print(f"fail_mhz = {bad * top_mhz:.1f}")
    print(f"fail_pct = {100.0 * (bad - 1.0):.1f}")
    print(f"margin_points = {len(results)}")
    print(f"div_cpu_s = {cpu:.1f}")


def main():
    env = environment()

    # speed check or margin sweep, on request
    if "--speed" in sys.argv[1:]:
        speed(env)
        return
    if "--margin" in sys.argv[1:]:
        margin(env)
        return

    sequence = eulerian_sequence(RATIOS)
    result, delays, cpu = run_sequence(env, "div", FIN, sequence, STAGE_CYCLES)
    print(f"count_errors = {result['errors']}")
    print(f"pairs = {result['pairs']}")
    print(f"counts = {len(result['counts'])}")
    print(f"write_min_ns = {1e9 * min(delays):.3f}")
    print(f"write_max_ns = {1e9 * max(delays):.3f}")
    print(f"div_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, CountError) as error:
        print(f"div: {error}", file=sys.stderr)
        sys.exit(1)
