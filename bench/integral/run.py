#!/usr/bin/env python3
"""Integral path bench"""

import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))
from common.loopdeck import (BIAS_GATE_V, DEFAULT_KP, DEFAULT_RANGE, FINE_BITS, FIRST_REF_NS, TREF_NS,  # noqa: E402
                             UNITS, IntegralCheck, LoopDeck, WrongIntegralMove, bridges, preset_outputs, pwl,
                             reference)
from common.spice import BenchError, environment, note, run_ngspice  # noqa: E402
from measure import MeasureError, pick, read_waveform  # noqa: E402

# ki 0 moves the accumulator by a whole DAC code at every decision, so each
# decision is one LSB of itail
PRESET = {"n": 20, "range": DEFAULT_RANGE, "band": 16, "code": 512, "kp": DEFAULT_KP, "ki": 0, "lms": 0}
FRACTION_BITS = 6

# Written decisions, one a reference edge from the release on. The logic
# holds the integral path for the first four edges, so the first run is four
# longer. The crossing hands the DAC a new code about every fifth edge, and
# each code carries every decision since the last one, so decisions come in
# runs of ten: each run then holds at least one update of one sign. The last
# run goes on until its decisions have reached the DAC.
RUNS = (("early", 14), ("late", 10), ("early", 10), ("late", 16))
OFFSET_PS = 100

# A new code reaches the DAC just after a reference edge. Trapezoidal
# integration then rings on itail from one time point to the next, several
# uA peak, until the breakpoint of the reference's falling edge 10 ns later,
# so itail and the DAC inputs are read from 1 ns after that edge.
WINDOW_NS = (11.0, 19.0)
SETTLED_LSB = 0.25
MAX_STEP_PS = 200

# Judging limits
LEAST_JUDGED = 8
LOGIC_LEVEL = (0.2, 0.8)

# Logic outputs that reach this deck; band, range, ratio and clock controls
# stay digital, since no block here reads them
USED_OUTPUTS = ({f"unit{i}" for i in range(UNITS)} | {f"fine{i}" for i in range(FINE_BITS)}
                | {"kp0", "kp1", "kp2", "bias_en", "analog_en", "stby", "wake"})
DAC_INPUTS = [f"dunit{i}" for i in range(UNITS)] + [f"dfine{i}" for i in range(FINE_BITS)]

DECK = """\
* WANDL integral path at {corner}
.include {header}
.include {netlist}
.option method=trap rshunt=1e12 klu trtol=1

vdd vdd 0 {vdd}

* reference and divided clocks, 50 ohm sources with 200 ps edges
vref refsrc 0 {ref}
rref refsrc ref_clk 50
vdiv divsrc 0 {div}
rdiv divsrc div_in 50

* reference buffer and detector as in wandl_control; the divided pin
* through a second reference buffer
xref ref_clk dstby clk_ref vdd 0 ref_buffer
xdivbuf div_in dstby div_clk vdd 0 ref_buffer
xpd clk_ref div_clk dstby early late vdd 0 bbpd
xlr clk_ref 0 0 vdd vdd clk_ref_l sky130_fd_sc_hd__buf_2
xld div_clk 0 0 vdd vdd div_clk_l sky130_fd_sc_hd__buf_2
xle early 0 0 vdd vdd early_l sky130_fd_sc_hd__buf_1
cw_ref clk_ref 0 8f
cw_div div_clk 0 8f
cw_early early 0 5f
cw_late late 0 5f

* proportional path on the detector, into the fast port's diode as the bbpd bench loads it
xprop early late dkp0 dkp1 dkp2 ibias_prop fast vdd 0 prop_path
xfast fast fast vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1
cw_fast fast 0 10f

* logic outputs into the blocks, each through its kit cell
{buffers}
* bias and DAC; the replica's bias into a diode as the idac bench loads it
xbias dbias_en dstby ibias_dac ibias_rep ibias_prop vdd 0 bias
xload_rep ibias_rep ibias_rep 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac {dac_inputs} den dwake ibias_dac itail vdd 0 idac

* ring input as ring_core draws it: lvt diode XMPI, tail mirror XMPIM into XMNI, and the wire
vsense tail itail 0
xmpi tail tail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 nrd=0.00604 nrs=0.00604
xmpim nref tail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 nrd=0.00604 nrs=0.00604
xmni nref nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 mult=6 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
cw_nref nref 0 5f
cw_itail itail 0 20f

* keep Newton off the bias's false operating points, as the loop decks do
.nodeset v(xbias.vp)={bias_gate} v(xbias.vpf)={bias_gate}

* logic in Icarus through threshold bridges
abridge [clk_ref_l div_clk_l early_l] [lclk_ref ldiv_clk learly] threshold
{cosim}{bridges}.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model drive_inverted dac_bridge(out_low={vdd} out_high=0 t_rise=50p t_fall=50p)

.control
set num_threads=1
save {saved}
tran 50p {stop}n 0 {max_step}p
set wr_singlescale
set wr_vecnames
wrdata {wave} {saved}
.endc
.end
"""

# Kit cell of each logic output, as wandl_control buffers it
BUFFERS = {"analog_en": ("den", "sky130_fd_sc_hd__buf_2"), "bias_en": ("dbias_en", "sky130_fd_sc_hd__buf_1"),
           "stby": ("dstby", "sky130_fd_sc_hd__buf_1"), "wake": ("dwake", "sky130_fd_sc_hd__buf_1")}


class Decision(NamedTuple):
    time_ns: float
    early: bool
    after: int


class Cycle(NamedTuple):
    time_ns: float
    code: int
    itail: float


class Judgement(NamedTuple):
    wrong: int
    judged: int
    early: int
    late: int
    unjudged_updates: int


def written_decisions():
    """The decision placed at each reference edge, True for early."""
    return [side == "early" for side, count in RUNS for _ in range(count)]


def edges_ns(decisions):
    """Rising edges of the reference and of the divided clock, in ns."""
    ref = [FIRST_REF_NS + k * TREF_NS for k in range(len(decisions))]
    div = [edge + (-OFFSET_PS if early else OFFSET_PS) / 1e3 for edge, early in zip(ref, decisions)]
    return ref, div


def buffer_lines():
    lines = []
    for name in sorted(USED_OUTPUTS):
        driven, cell = BUFFERS.get(name, (f"d{name}", "sky130_fd_sc_hd__buf_1"))
        lines.append(f"xl{name} {name} 0 0 vdd vdd {driven} {cell}")
    return "\n".join(lines) + "\n"


def write_deck(env, decisions):
    vdd = env["vdd"]
    ref, div = edges_ns(decisions)
    stop = ref[-1] + TREF_NS
    wave = env["dir"] / "integral.txt"
    saved = ["i(vsense)", "v(clk_ref)", "v(div_clk)", "v(early)"] + [f"v({name})" for name in DAC_INPUTS]
    outputs = [output for output in preset_outputs(PRESET) if output[1] in USED_OUTPUTS]
    text = DECK.format(corner=env["corner"], header=env["header"], netlist=env["netlist"], vdd=vdd,
                       ref=pwl(reference(ref, stop), vdd), div=pwl(reference(div, stop), vdd),
                       buffers=buffer_lines(), dac_inputs=" ".join(DAC_INPUTS), bias_gate=BIAS_GATE_V,
                       cosim=LoopDeck(env, processes=1).cosim(PRESET), bridges=bridges(outputs),
                       saved=" ".join(saved), stop=f"{stop:.3f}", max_step=MAX_STEP_PS, wave=wave)
    path = env["dir"] / "integral.sp"
    path.write_text(text)
    return path, wave, ref


class CountedCheck(IntegralCheck):
    """The loop bench's accumulator check, counting every wrong move rather than stopping."""

    def judge(self, before, after):
        try:
            super().judge(before, after)
        except WrongIntegralMove:
            pass


def read_log(log):
    """Every accumulator report of the run, and the cross-check's count of wrong moves."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"cannot read {log}: {error.strerror}") from error
    check = CountedCheck(log)
    for line in text.splitlines():
        check.read(line)
    if len(check.reports) < 2:
        raise BenchError(f"{log}: {len(check.reports)} accumulator reports, the logic reported no moves")
    return check


def decisions_from(reports, log):
    """The integral path's decisions, each with the code that it left in the accumulator."""
    decisions = []
    for before, after in zip(reports, reports[1:]):
        if before["enable"] and not before["load"]:
            decisions.append(Decision(before["time_ns"], bool(before["early"]), after["acc"] >> FRACTION_BITS))
    if not decisions:
        raise BenchError(f"{log}: the integral path took no decision")
    return decisions


def check_pattern(decisions, written, log):
    """Every decision the logic took must be the one written for its edge."""
    for decision in decisions:
        edge = round((decision.time_ns - FIRST_REF_NS - TREF_NS / 2) / TREF_NS)
        if not 0 <= edge < len(written):
            raise BenchError(f"{log}: a decision at {decision.time_ns:.1f} ns lies outside the written edges")
        if decision.early != written[edge]:
            raise BenchError(f"{log}: the detector decided {'early' if decision.early else 'late'} at edge "
                             f"{edge}, against the written {'early' if written[edge] else 'late'}")


def window_mean(time, values):
    """Mean over time of a sampled signal."""
    return float(np.sum(np.diff(time) * (values[1:] + values[:-1])) / (2 * (time[-1] - time[0])))


def read_cycles(wave, ref_ns, vdd):
    """The DAC code on the DAC's inputs and itail, settled, in every reference cycle."""
    try:
        time, columns = read_waveform(wave)
        current = pick(columns, "i(vsense)", wave)
        bits = [pick(columns, f"v({name})", wave) for name in DAC_INPUTS]
    except MeasureError as error:
        raise BenchError(str(error)) from error
    cycles, worst = [], 0.0
    for edge in ref_ns:
        start, stop = (edge + WINDOW_NS[0]) * 1e-9, (edge + WINDOW_NS[1]) * 1e-9
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 4:
            raise BenchError(f"{wave}: {np.count_nonzero(inside)} points from {start * 1e9:.1f} ns "
                             f"to {stop * 1e9:.1f} ns")

        # Code from the DAC's inputs
        levels = [float(np.mean(bit[inside])) / vdd for bit in bits]
        if any(LOGIC_LEVEL[0] < level < LOGIC_LEVEL[1] for level in levels):
            raise BenchError(f"{wave}: a DAC input is between levels after the edge at {edge:.1f} ns")
        high = [level > LOGIC_LEVEL[1] for level in levels]
        units = sum(high[:UNITS])
        if high[:UNITS] != [True] * units + [False] * (UNITS - units):
            raise BenchError(f"{wave}: the DAC's units are not a thermometer code after {edge:.1f} ns")
        code = units * 64 + sum(1 << bit for bit in range(FINE_BITS) if high[UNITS + bit])

        # itail, and its drift between the window's halves
        times, values = time[inside], current[inside]
        half = times <= 0.5 * (start + stop)
        worst = max(worst, abs(window_mean(times[half], values[half]) - window_mean(times[~half], values[~half])))
        cycles.append(Cycle(edge, code, window_mean(times, values)))
    return cycles, worst


def lsb_current(cycles):
    """itail per DAC code over every code change of the run, in A."""
    moved = [(later.itail - earlier.itail, later.code - earlier.code)
             for earlier, later in zip(cycles, cycles[1:]) if later.code != earlier.code]
    if not moved:
        raise BenchError("the DAC code never changed, so no LSB could be measured")
    lsb = sum(abs(current) for current, _ in moved) / sum(abs(codes) for _, codes in moved)
    if not lsb > 0:
        raise BenchError("itail did not move at any change of the DAC code")
    return lsb


def judge(decisions, cycles, lsb):
    """Count the decisions that the DAC current did not follow.

    Each change of the DAC code carries the decisions taken since the last
    change, up to the one after which the accumulator held the new code.
    Where they are all of one sign, itail must move that way by one LSB for
    each of them, to the nearest LSB, and every decision short of that or
    beyond it is a wrong move. Changes that carry both signs are left
    unjudged.
    """
    if len(cycles) < 2 or not decisions:
        raise BenchError(f"{len(cycles)} cycles and {len(decisions)} decisions are too few to judge")
    for earlier, later in zip(decisions, decisions[1:]):
        if later.time_ns <= earlier.time_ns:
            raise BenchError(f"decisions out of time order at {later.time_ns:.1f} ns")

    wrong = judged = early = late = unjudged = 0
    carried_to = -1
    for earlier, later in zip(cycles, cycles[1:]):
        if later.code == earlier.code:
            continue
        staged = [k for k in range(carried_to + 1, len(decisions))
                  if decisions[k].time_ns < later.time_ns and decisions[k].after == later.code]
        if not staged:
            raise BenchError(f"the DAC took code {later.code} at {later.time_ns:.1f} ns, which no decision "
                             f"before it left in the accumulator")
        carried = decisions[carried_to + 1:staged[-1] + 1]
        carried_to = staged[-1]
        sides = {decision.early for decision in carried}
        if len(sides) != 1:
            unjudged += 1
            continue

        # One LSB of itail a decision, down after early ones
        side_early = sides.pop()
        steps = (later.itail - earlier.itail) / lsb * (-1 if side_early else 1)
        wrong += min(len(carried), abs(len(carried) - math.floor(steps + 0.5)))
        judged += len(carried)
        if side_early:
            early += len(carried)
        else:
            late += len(carried)
    return Judgement(wrong, judged, early, late, unjudged)


def main():
    env = environment()
    written = written_decisions()
    deck, wave, ref_ns = write_deck(env, written)
    log = deck.with_suffix(".log")
    note(f"integral: {len(written)} reference edges at {env['corner']}, decisions "
         + ", ".join(f"{count} {side}" for side, count in RUNS) + f", {OFFSET_PS} ps off")
    cpu = run_ngspice(deck, log)
    note(f"integral: {cpu:.1f} s of CPU")

    # Decisions from the log, currents from the wave
    check = read_log(log)
    decisions = decisions_from(check.reports, log)
    check_pattern(decisions, written, log)
    cycles, unsettled = read_cycles(wave, ref_ns, env["vdd"])
    lsb = lsb_current(cycles)
    for cycle in cycles:
        note(f"  {cycle.time_ns:7.1f} ns  code {cycle.code:4d}  itail {cycle.itail * 1e6:9.3f} uA")
    if unsettled > SETTLED_LSB * lsb:
        raise BenchError(f"itail moved by {unsettled * 1e9:.2f} nA inside a reading window, more than "
                         f"{SETTLED_LSB} LSB of {lsb * 1e9:.2f} nA")

    # Judge, then compare with the accumulator reports
    result = judge(decisions, cycles, lsb)
    note(f"integral: {result.judged} decisions judged ({result.early} early, {result.late} late), "
         f"{result.unjudged_updates} code changes of both signs left unjudged")
    if result.judged < LEAST_JUDGED or not result.early or not result.late:
        raise BenchError(f"only {result.early} early and {result.late} late decisions could be judged")
    acc_wrong = len(check.wrong)
    if (acc_wrong == 0) != (result.wrong == 0):
        raise BenchError(f"itail shows {result.wrong} wrong moves and the accumulator reports {acc_wrong}")
    print(f"integral_wrong_moves = {result.wrong}")
    print(f"decisions_judged = {result.judged}")
    print(f"early_judged = {result.early}")
    print(f"late_judged = {result.late}")
    print(f"acc_wrong_moves = {acc_wrong}")
    print(f"lsb_na = {lsb * 1e9:.3f}")
    print(f"settle_na = {unsettled * 1e9:.3f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"integral: {error}", file=sys.stderr)
        sys.exit(1)
