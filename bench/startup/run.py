#!/usr/bin/env python3
"""Start-up bench from supply ramps"""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))
from common.loopdeck import DEFAULT_KP, DEFAULT_RANGE, KP_BITS, LINKS, LOGIC_PORTS, dac_levels, nodesets  # noqa: E402
from common.spice import BenchError, environment, note, read_values, run_parallel  # noqa: E402
import jitter  # noqa: E402
import measure  # noqa: E402

CODE = 616
BAND = 16
RAMPS_US = (1, 100)
PROCESSES = 2

# The bias filter (1000 squares of xhigh_po on a 50 um MIM square) settles
# from a fast ramp with about 15 us, so ten of them pass before the levels
# are read
SETTLE_US = 150

# Open the filter shorts (wake) a reference cycle after the release and read
# the ring a few ns later. The logic holds them 128 cycles from its enable;
# this deck opens them early to read the open filters within a short run.
RELEASE_NS = 32
WAKE_AFTER_NS = 20
MEASURE_AFTER_NS = 24
NODESET_RELEASE_NS = 50

# One reference pulse before the release sets the detector, whose latches
# hold no unique state without a clock edge; the proportional path then
# carries the same decision in every deck
PULSE_BEFORE_NS = 40
PULSE_NS = 10

# The settling takes long steps. From the release on, the run source has a
# vertex every 25 ps, so every deck resolves the ring's periods alike.
STEP_PS = 25
MAX_STEP_NS = 50
EDGE_NS = 0.1

# How far a level after a ramp may lie from the operating point
TOLERANCES = {
    "itail": ("rel", 0.02),
    "fast": ("rel", 0.02),
    "vbp": ("abs", 0.010),
    "vpf": ("abs", 0.010),
    "vp": ("abs", 0.010),
    "freq": ("rel", 0.01),
}
UNITS = {"itail": ("uA", 1e6), "fast": ("uA", 1e6), "vbp": ("V", 1), "vpf": ("V", 1), "vp": ("V", 1),
         "freq": ("MHz", 1e-6)}

PROBES = {
    "itail": "i(vsense_itail)",
    "fast": "i(vsense_fast)",
    "vbp": "v(vbp)",
    "vpf": "v(xcontrol.xbias.vpf)",
    "vp": "v(xcontrol.xbias.vp)",
}
RING = ("v(xclock.op0)", "v(xclock.on0)")
DECISION = "v(xcontrol.early)"

HEADER = """\
* WANDL start-up: {title} at {corner}
.include {header}
.include {netlist}
.include {root}/analog/wandl_analog.spice
.option method=trap rshunt=1e12 klu

vdd vdd 0 {supply}
vref refsrc 0 {reference}
rref refsrc ref_clk 50
"""

# The assembly's two halves with the ring's ports sensed; the divider is
# held and the output buffer disabled, as before a release
CIRCUIT = """\
xcontrol {logic} itail fast {links} div_clk vdd 0 wandl_control
xclock itail_ring fast_ring {links} div_clk clk_out vdd 0 wandl_clock
vsense_itail itail_ring itail 0
vsense_fast fast_ring fast 0
cload clk_out 0 150f
"""


def levels():
    """Logic level of every input of the control half, run apart."""
    values = dac_levels(CODE)
    values.update({f"band{i}": (BAND >> i) & 1 for i in range(5)})
    values.update({f"range{i}": (DEFAULT_RANGE >> i) & 1 for i in range(2)})
    values.update({f"kp{i}": (DEFAULT_KP >> i) & 1 for i in range(KP_BITS)})
    values.update({"p0": 0, "p1": 1, "p2": 0, "p3": 1, "s": 0,
                   "bias_en": 1, "analog_en": 1, "stby": 0, "div_rst": 1, "oe": 0})
    check_driven(values)
    return values


# Ports of the control half that are its outputs, or that have sources of their own
CONTROL_OUTPUTS = ("clk_ref_l", "div_clk_l", "early_l")
OWN_SOURCES = ("ref_clk", "run", "wake")


def check_driven(values):
    """Every logic input of the control half needs a level: a floating kit buffer
    input drifted high in a supply ramp and set kp2 there alone."""
    missing = [port for port in LOGIC_PORTS.split()
               if port not in values and port not in CONTROL_OUTPUTS + OWN_SOURCES]
    if missing:
        raise BenchError(f"no level for the logic input{'s' if len(missing) > 1 else ''} {', '.join(missing)}")


def release_sources(release_ns, vdd, ramp_us=None):
    """Run rising at release_ns, with a vertex every step to its end, and wake falling a cycle later.

    Wake is a logic high until then, so it follows the supply ramp where there is one.
    """
    high = release_ns + EDGE_NS
    steps = round((RELEASE_NS - EDGE_NS) * 1e3 / STEP_PS)
    run = [f"0 0 {release_ns:.4f}n 0"] + [f"{high + 1e-3 * STEP_PS * k:.4f}n {vdd}" for k in range(steps + 1)]
    rows = [" ".join(run[start:start + 16]) for start in range(0, len(run), 16)]
    fall = release_ns + WAKE_AFTER_NS
    rise = f"0 0 {ramp_us}u {vdd}" if ramp_us else f"0 {vdd}"
    return ["vrun run 0 pwl(" + "\n+ ".join(rows) + ")",
            f"vwake wake 0 pwl({rise} {fall:.4f}n {vdd} {fall + EDGE_NS:.4f}n 0)"]


def deck_text(env, title, release_ns, ramp_us=None, extra=""):
    """One deck: the supply and logic highs ramped over ramp_us, or steady, and run rising at release_ns."""
    vdd = env["vdd"]
    supply = f"pwl(0 0 {ramp_us}u {vdd})" if ramp_us else f"{vdd}"
    rise = release_ns - PULSE_BEFORE_NS
    reference = (f"pwl(0 0 {rise:.4f}n 0 {rise + 0.2:.4f}n {vdd} {rise + PULSE_NS:.4f}n {vdd} "
                 f"{rise + PULSE_NS + 0.2:.4f}n 0)")
    lines = [HEADER.format(title=title, corner=env["corner"], header=env["header"], netlist=env["netlist"],
                           root=ROOT, supply=supply, reference=reference)]
    for net, level in levels().items():
        lines.append(f"v{net} {net} 0 {supply if level else 0}")
    lines += release_sources(release_ns, vdd, ramp_us)
    lines.append(extra)
    lines.append(CIRCUIT.format(logic=LOGIC_PORTS, links=LINKS.split(None, 2)[2]))
    return "\n".join(lines)


def control(wave, stop_ns, before=""):
    saved = " ".join(list(PROBES.values()) + list(RING) + [DECISION])
    return f"""\
.control
set num_threads=1
{before}save {saved}
tran {STEP_PS}p {stop_ns:.4f}n 0 {MAX_STEP_NS}n
set wr_singlescale
set wr_vecnames
wrdata {wave} {saved}
rusage totiter accept
.endc
.end
"""


def ramp_deck(env, ramp_us):
    """Supply and logic highs ramped from zero with no nodeset, the ring released after settling."""
    release_ns = (ramp_us + SETTLE_US) * 1e3
    name = f"ramp_{ramp_us}us"
    wave = env["dir"] / f"{name}.txt"
    text = deck_text(env, f"{ramp_us} us supply ramp", release_ns, ramp_us)
    path = env["dir"] / f"{name}.sp"
    path.write_text(text + control(wave, release_ns + RELEASE_NS))
    return path, wave, release_ns


def nodeset_deck(env):
    """The same circuit from its operating point with the loop decks' nodeset, then released."""
    vdd = env["vdd"]
    wave = env["dir"] / "nodeset.txt"
    # Print the operating point, then run the same pulse and release from it
    lines = ["op"]
    for key, probe in PROBES.items():
        lines += [f"let op_{key} = {probe}", f'echo "op {key} $&op_{key}"']
    text = deck_text(env, "operating point with nodeset", NODESET_RELEASE_NS,
                     extra=nodesets("xcontrol", "xclock", vdd))
    path = env["dir"] / "nodeset.sp"
    path.write_text(text + control(wave, NODESET_RELEASE_NS + RELEASE_NS, "\n".join(lines) + "\n"))
    return path, wave


def released_frequency(time, columns, wave, release_s):
    """Mean ring frequency over whole periods from MEASURE_AFTER_NS after release."""
    difference = measure.pick(columns, RING[0], wave) - measure.pick(columns, RING[1], wave)
    freq, _, _ = jitter.frequency_after(time, difference, release_s + MEASURE_AFTER_NS * 1e-9)
    return freq


def levels_before(time, columns, wave, at_s):
    """Every probed level at a time before release, interpolated."""
    if not time[0] <= at_s <= time[-1]:
        raise BenchError(f"{wave.name}: {at_s * 1e6:.3f} us lies outside the run")
    return {key: float(np.interp(at_s, time, measure.pick(columns, probe, wave))) for key, probe in PROBES.items()}


def run_figures(wave, release_ns, vdd):
    """Levels 1 ns before release, the detector's decision, the largest |vpf| before it and the frequency."""
    time, columns = measure.read_waveform(wave)
    release = release_ns * 1e-9
    figures = levels_before(time, columns, wave, release - 1e-9)
    figures["early"] = float(np.interp(release - 1e-9, time, measure.pick(columns, DECISION, wave))) > vdd / 2
    figures["freq"] = released_frequency(time, columns, wave, release)
    ramp = time < release
    figures["vpf_peak"] = float(np.max(np.abs(measure.pick(columns, PROBES["vpf"], wave)[ramp])))
    return figures


def operating_point(log):
    values = read_values(log, "op")
    figures = {}
    for key in PROBES:
        if (key,) not in values:
            raise BenchError(f"{log}: no operating-point value of {key}")
        figures[key] = values[(key,)]
    return figures


def compare(ramp, reference, tolerances=TOLERANCES):
    """(key, ramp value, operating point, deviation, limit, met) for every tolerance."""
    rows = []
    for key, (kind, limit) in tolerances.items():
        if key not in ramp or key not in reference:
            raise BenchError(f"no value of {key} to compare")
        value, target = ramp[key], reference[key]
        if not (math.isfinite(value) and math.isfinite(target)):
            raise BenchError(f"{key}: {value} against {target} is not a number")
        if kind == "rel":
            if target == 0:
                raise BenchError(f"{key}: the operating point is zero, so no relative deviation")
            deviation = abs(value - target) / abs(target)
        elif kind == "abs":
            deviation = abs(value - target)
        else:
            raise BenchError(f"{key}: unknown tolerance kind {kind}")
        rows.append((key, value, target, deviation, limit, deviation <= limit))
    return rows


def spread(key, deviation, limit):
    if TOLERANCES[key][0] == "rel":
        return f"{100 * deviation:.3f}% off (limit {100 * limit:g}%)"
    return f"{1e3 * deviation:.2f} mV off (limit {1e3 * limit:g} mV)"


def main():
    env = environment()
    note(f"startup: bias, DAC, replica and ring at {env['corner']}, code {CODE}, band {BAND}, "
         f"range {DEFAULT_RANGE}, from the assembly {ROOT / 'analog' / 'wandl_analog.spice'} "
         f"on the schematic netlists in {env['netlist']}")

    # Both ramps side by side, then the operating point
    ramps = {ramp: ramp_deck(env, ramp) for ramp in RAMPS_US}
    cpu = 0.0
    decks = [(path, path.with_suffix(".log")) for path, _, _ in ramps.values()]
    note(f"startup: ramps of {' and '.join(f'{r} us' for r in RAMPS_US)}, {SETTLE_US} us to settle, "
         f"no nodeset")
    for start in range(0, len(decks), PROCESSES):
        cpu += run_parallel(decks[start:start + PROCESSES])
    note("startup: operating point with the loop decks' nodeset, then the same pulse and release")
    path, wave = nodeset_deck(env)
    cpu += run_parallel([(path, path.with_suffix(".log"))])
    op = operating_point(path.with_suffix(".log"))
    nodeset = run_figures(wave, NODESET_RELEASE_NS, env["vdd"])

    # Every ramp against the nodeset run, read at the same time before release
    failures = []
    for ramp, (_, ramp_wave, release_ns) in ramps.items():
        figures = run_figures(ramp_wave, release_ns, env["vdd"])
        note(f"startup: {ramp} us ramp, {SETTLE_US} us later, against the nodeset run "
             f"(detector {'early' if figures['early'] else 'late'} against "
             f"{'early' if nodeset['early'] else 'late'})")
        for key, value, target, deviation, limit, met in compare(figures, nodeset):
            unit, scale = UNITS[key]
            text = (f"{key} {value * scale:.5g} {unit} against {target * scale:.5g} {unit}, "
                    f"{spread(key, deviation, limit)}")
            note(f"startup:   {text}{'' if met else ', FAILED'}")
            print(f"ramp_{ramp}us_{key}_{unit.lower()} = {value * scale:.6g}")
            if not met:
                failures.append(f"{ramp} us ramp: {text}")
        print(f"ramp_{ramp}us_vpf_peak_v = {figures['vpf_peak']:.6g}")
    for key in TOLERANCES:
        unit, scale = UNITS[key]
        print(f"nodeset_{key}_{unit.lower()} = {nodeset[key] * scale:.6g}")
    for key, value in op.items():
        unit, scale = UNITS[key]
        print(f"op_{key}_{unit.lower()} = {value * scale:.6g}")
    print(f"startup_cpu_s = {cpu:.1f}")
    if failures:
        raise BenchError("the start-up differs from the operating point: " + "; ".join(failures))
    note("startup: every ramp settles on the operating point")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, jitter.JitterError, measure.MeasureError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
