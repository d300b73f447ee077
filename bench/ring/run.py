#!/usr/bin/env python3
"""Ring core benches on the real bias, DAC, replica and d2s loads"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "bench" / "ring"))
from common.loopdeck import replica_nodesets, ring_nodesets  # noqa: E402
from common.spice import BenchError, environment, note, read_values, run_parallel  # noqa: E402
import waves  # noqa: E402

LSB_FRACTION = 7e-5
RUN_AT_NS = 1.0
SETTLE_NS = 7.0
PERIODS = 5
STEP_PS = 10
POINTS_PER_PERIOD = 60
PROCESSES = 2

BODY = """\
.include {header}
.include {netlist}
.option method=trap rshunt=1e12 klu

* supplies and static controls through kit buffers
vdd vdd 0 {vdd}
{band_sources}{range_sources}vcodelo scodelo 0 0
vcodehi scodehi 0 0
ven sen 0 {vdd}
vlow slow 0 0
{run_source}
xbb0 sb0 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_1
xbb1 sb1 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_1
xbb2 sb2 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_1
xbb3 sb3 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_1
xbb4 sb4 0 0 vdd vdd band4 sky130_fd_sc_hd__buf_1
xbr0 sr0 0 0 vdd vdd range0 sky130_fd_sc_hd__buf_1
xbr1 sr1 0 0 vdd vdd range1 sky130_fd_sc_hd__buf_1
xbclo scodelo 0 0 vdd vdd codelo sky130_fd_sc_hd__buf_4
xbchi scodehi 0 0 vdd vdd codehi sky130_fd_sc_hd__buf_1
xben sen 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xblo slow 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
xbhi sen 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xbrun srun 0 0 vdd vdd run sky130_fd_sc_hd__buf_1

* ring with its bias, DAC, replica and proportional path
xbias en low ibias_dac ibias_rep ibias_prop vdd 0 bias
* thermometer units 0 to 7 make bit 9, and units 8 to 14 with the fine bits
* make bits 0 to 8, so the two levels give codes 0, 511, 512 and 1023
xdac codehi codehi codehi codehi codehi codehi codehi codehi
+ codelo codelo codelo codelo codelo codelo codelo
+ codelo codelo codelo codelo codelo codelo en low ibias_dac itail_dac vdd 0 idac
vitail itail_dac itail 0
xring itail fast vbp band0 band1 band2 band3 band4 range0 range1 run op0 op1 op2 on0 on1 on2 vdd 0 ring_core
xrep {replica_short} {replica_enable} range0 range1 ibias_rep vbp vdd 0 replica_bias
xprop high low low low low ibias_prop fast vdd 0 prop_path

* both d2s copies on the last stage
xd2sdiv op2 on2 run ckdiv vdd 0 d2s
xd2sout op2 on2 run ckout vdd 0 d2s
cdiv ckdiv 0 5f
cout ckout 0 5f
{extra}
* Guide the operating point: at ff, 1.71 V, 125 C it can otherwise end with the
* DAC's filter node near 2 kV and its output near 1.3 V, and the transient stalls.
.nodeset v(itail)={half} v(vbp)={half} v(xring.nref)={half} v(xdac.vnf)=0.85 v(xdac.dump)=0.95
* and keep the converters at their stopped level, away from a false operating point
.nodeset v(xd2sdiv.gn)={vdd} v(xd2sdiv.rn)={vdd} v(xd2sout.gn)={vdd} v(xd2sout.rn)={vdd}
* and the open band plates, their hold levels and the replica's filter at mid-supply
{ring_nodes}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{runs}
.endc
.end
"""

RUN_EDGE = "vrun srun 0 pwl(0 0 {at}n 0 {edge}n {vdd})"
RUN_HIGH = "vrun srun 0 {vdd}"
RUN_LOW = "vrun srun 0 0"


def deck_text(env, title, runs, run_source, extra="", band_sources=None, replica_enable="en", range_sources=None,
              replica_short="low"):
    if band_sources is None:
        band_sources = "".join(f"vband{i} sb{i} 0 0\n" for i in range(5))
    if range_sources is None:
        range_sources = f"vrange0 sr0 0 {env['vdd']}\nvrange1 sr1 0 0\n"
    return f"* {title} at {env['corner']}\n" + BODY.format(
        header=env["header"], netlist=env["netlist"], vdd=env["vdd"], half=env["vdd"] / 2, run_source=run_source,
        extra=extra, runs=runs, band_sources=band_sources, replica_enable=replica_enable,
        replica_short=replica_short, range_sources=range_sources,
        ring_nodes=ring_nodesets("xring", env["vdd"]) + replica_nodesets("xrep", env["vdd"]))


def setting_lines(vdd, range_code, band, code):
    lines = [f"alter vband{i} dc = {vdd * ((band >> i) & 1)}" for i in range(5)]
    return "\n".join(lines) + "\n" + control_lines(vdd, range_code, code)


def control_lines(vdd, range_code, code):
    lines = []
    lines.append(f"alter vrange0 dc = {vdd * (range_code & 1)}")
    lines.append(f"alter vrange1 dc = {vdd * ((range_code >> 1) & 1)}")
    lines.append(f"alter vcodelo dc = {vdd * (code & 1)}")
    lines.append(f"alter vcodehi dc = {vdd * ((code >> 9) & 1)}")
    return "\n".join(lines)


def code_levels(code):
    if code not in (0, 512, 1023):
        raise BenchError(f"code {code}: the bench drives only 0, 512 and 1023")
    return code


def name_of(setting):
    range_code, band, code = setting
    return f"r{range_code}_b{band:02d}_c{code:04d}"


def slow_period_ns(band):
    """A period that most corners beat, to size the first run of a setting."""
    return 1e3 / (330 * 1.035 ** band)


def step_ps(band):
    """Largest step that keeps 60 points in a period at the fastest corner and range."""
    fastest_period_ps = 1e6 / (2300 / 2.2 ** ((31 - band) / 31))
    return max(5, min(25, int(fastest_period_ps / POINTS_PER_PERIOD)))


def transient(setting, vdd, stop_ns, wave):
    range_code, band, code = setting
    code_levels(code)
    step = step_ps(band)
    return "\n".join([
        setting_lines(vdd, range_code, band, code),
        f"tran {step}p {stop_ns:.3f}n 0 {step}p",
        f"meas tran itail avg i(vitail) from={SETTLE_NS}n to={stop_ns:.3f}n",
        f"echo \"itail_value {name_of(setting)} $&itail\"",
        f"wrdata {wave} v(op2) v(on2) v(op0) v(on0)",
        "destroy all",
    ])


def run_settings(env, tag, settings, stop_ns):
    """Run each setting to its stop time in two decks; return itail and wave paths."""
    jobs = []
    waves_by_setting = {}
    for part in range(PROCESSES):
        chunk = settings[part::PROCESSES]
        if not chunk:
            continue
        runs = []
        for setting in chunk:
            wave = env["dir"] / f"{tag}_{name_of(setting)}.txt"
            waves_by_setting[setting] = wave
            runs.append(transient(setting, env["vdd"], stop_ns[setting], wave))
        deck = env["dir"] / f"{tag}{part}.sp"
        deck.write_text(deck_text(env, "WANDL ring span", "\n".join(runs), RUN_EDGE.format(
            at=RUN_AT_NS, edge=RUN_AT_NS + 0.1, vdd=env["vdd"])))
        jobs.append((deck, env["dir"] / f"{tag}{part}.log"))
    cpu = run_parallel(jobs)
    currents = {}
    for _, log in jobs:
        currents.update({key[0]: value for key, value in read_values(log, "itail_value").items()})
    return cpu, currents, waves_by_setting


def measure_settings(env, settings):
    """Frequency and swing of every setting, each run sized from its own measured period."""
    stops = {setting: SETTLE_NS + (PERIODS + 1.5) * slow_period_ns(setting[1]) for setting in settings}
    cpu, currents, paths = run_settings(env, "span", settings, stops)
    results = {}
    retry = {}
    for setting in settings:
        time, (op2, on2, op0, on0) = waves.load(paths[setting], ["v(op2)", "v(on2)", "v(op0)", "v(on0)"])
        rises = waves.differential_rises(time, op2, on2)
        rises = rises[rises >= SETTLE_NS * 1e-9]
        if rises.size >= PERIODS + 1:
            results[setting] = (time, op2, on2, op0, on0)
        elif rises.size >= 2:
            estimate = (rises[-1] - rises[0]) / (rises.size - 1)
            retry[setting] = SETTLE_NS + (PERIODS + 2) * estimate * 1e9
        else:
            raise BenchError(f"{name_of(setting)}: the ring does not run ({rises.size} rises after settling)")
    if retry:
        note(f"ring: {len(retry)} slow settings run again, sized from their measured periods")
        more_cpu, more_currents, more_paths = run_settings(env, "slow", list(retry), retry)
        cpu += more_cpu
        currents.update(more_currents)
        for setting in retry:
            time, columns = waves.load(more_paths[setting], ["v(op2)", "v(on2)", "v(op0)", "v(on0)"])
            results[setting] = (time, *columns)

    missing = [name_of(setting) for setting in settings if name_of(setting) not in currents]
    if missing:
        raise BenchError("no itail for " + ", ".join(missing))
    figures = {}
    for setting, (time, op2, on2, op0, on0) in results.items():
        period = waves.period(time, op2, on2, SETTLE_NS * 1e-9, PERIODS)
        start = time[-1] - PERIODS * period
        points = period / (step_ps(setting[1]) * 1e-12)
        if points < 50:
            raise BenchError(f"{name_of(setting)}: {points:.0f} time steps a period, 50 needed")
        figures[setting] = {
            "freq_mhz": 1e-6 / period,
            "swing_v": waves.swing(time, op2, start, time[-1]),
            "low_v": waves.low_level(time, op2, start, time[-1]),
            "itail_ua": -1e6 * currents[name_of(setting)],
        }
    return cpu, figures


GAIN_RUN = """\
alter iinjp dc = {i}
alter iinjn dc = {minus}
op
let d0 = v(op0) - v(on0)
let d1 = v(op1) - v(on1)
let d2 = v(op2) - v(on2)
echo "gain_d {tag} $&d0 $&d1 $&d2"
let vbp = v(vbp)
let rout = v(xrep.rout)
let common = v(op1)
echo "gain_bias {tag} $&vbp $&rout $&common"
"""


def gain(env):
    """Stage gain at the balanced point from a small differential current into stage 0."""
    runs = []
    for range_code in range(4):
        runs.append(setting_lines(env["vdd"], range_code, 31, 1023))
        for sign, tag in ((1, "p"), (-1, "n")):
            runs.append(GAIN_RUN.format(i=f"{sign * 2}u", minus=f"{-sign * 2}u", tag=f"{range_code}{tag}"))
    extra = "iinjp 0 op0 0\niinjn 0 on0 0\n"
    deck = env["dir"] / "gain.sp"
    deck.write_text(deck_text(env, "WANDL ring stage gain", "\n".join(runs), RUN_HIGH.format(vdd=env["vdd"]),
                              extra))
    log = env["dir"] / "gain.log"
    cpu = run_parallel([(deck, log)])
    gains = {}
    for range_code in range(4):
        values = []
        for tag in ("p", "n"):
            found = [line.split()[2:] for line in log.read_text().splitlines()
                     if line.startswith(f"gain_d {range_code}{tag} ")]
            if not found:
                raise BenchError(f"gain: no operating point for range {range_code}")
            values.append([float(v) for v in found[-1]])
        biases = []
        for tag in ("p", "n"):
            found = [line.split()[2:] for line in log.read_text().splitlines()
                     if line.startswith(f"gain_bias {range_code}{tag} ")]
            if not found:
                raise BenchError(f"gain: no bias point for range {range_code}")
            biases.append([float(v) for v in found[-1]])
        if abs(biases[0][0] - biases[1][0]) > 5e-3 or biases[0][0] > env["vdd"] - 0.3:
            raise BenchError(f"gain: unsound operating point at range {range_code} "
                             f"(vbp {biases[0][0]:.3f} and {biases[1][0]:.3f} V)")
        d0, d1, d2 = (values[0][i] - values[1][i] for i in range(3))
        if abs(d0) < 1e-6 or abs(d1) < 1e-6:
            raise BenchError(f"gain: no differential response at range {range_code}")
        gains[range_code] = min(d1 / d0, d2 / d1)
    return cpu, gains


def span():
    env = environment()
    settings = []
    for range_code in range(4):
        settings += [(range_code, 0, 0), (range_code, 31, 1023)]
    for band in (15, 16, 30, 31):
        for code in (0, 1023):
            if (1, band, code) not in settings:
                settings.append((1, band, code))
    note(f"ring: {len(settings)} settings at {env['corner']}, {PROCESSES} processes")
    cpu, figures = measure_settings(env, settings)
    for setting in settings:
        f = figures[setting]
        note(f"{name_of(setting)}: {f['freq_mhz']:8.2f} MHz, swing {f['swing_v']:.3f} V, "
             f"low {f['low_v']:.3f} V, itail {f['itail_ua']:.1f} uA")

    for range_code in range(4):
        low = figures[(range_code, 0, 0)]
        high = figures[(range_code, 31, 1023)]
        print(f"fmin_r{range_code}_mhz = {low['freq_mhz']:.2f}")
        print(f"fmax_r{range_code}_mhz = {high['freq_mhz']:.2f}")
        print(f"swing_top_r{range_code}_v = {high['swing_v']:.3f}")
        print(f"swing_bottom_r{range_code}_v = {low['swing_v']:.3f}")
    print(f"itail_code0_ua = {figures[(1, 0, 0)]['itail_ua']:.2f}")
    print(f"itail_code1023_ua = {figures[(1, 31, 1023)]['itail_ua']:.2f}")

    # Band step and overlap in range 1
    ends = {band: (figures[(1, band, 0)]['freq_mhz'], figures[(1, band, 1023)]['freq_mhz'])
            for band in (15, 16, 30, 31)}
    steps, overlaps = [], []
    for band in (15, 30):
        low_a, high_a = ends[band]
        low_b, high_b = ends[band + 1]
        steps.append(100 * (low_b - low_a) / low_a)
        overlaps.append(100 * (high_a - low_b) / min(high_a - low_a, high_b - low_b))
    print(f"band_step_max_pct = {max(steps):.3f}")
    print(f"band_step_min_pct = {min(steps):.3f}")
    print(f"overlap_min_pct = {min(overlaps):.3f}")
    print(f"dac_span_min_pct = {min(100 * (h - l) / l for l, h in ends.values()):.3f}")

    # Reach of 600 and 1000 MHz over the ranges
    print(f"fmin_mhz = {min(figures[(r, 0, 0)]['freq_mhz'] for r in range(4)):.2f}")
    print(f"fmax_mhz = {max(figures[(r, 31, 1023)]['freq_mhz'] for r in range(4)):.2f}")

    print(f"ring_span_cpu_s = {cpu:.1f}")


def stage_gain():
    env = environment()
    cpu, gains = gain(env)
    for range_code, value in gains.items():
        print(f"gain_r{range_code} = {value:.3f}")
    print(f"gain_min = {min(gains.values()):.3f}")
    print(f"ring_gain_cpu_s = {cpu:.1f}")


KICK_FC = 5
KICK_START_NS = 3.0
KICK_SPACING_NS = 1.0
CLAMP_WAIT_NS = 10.0
CLAMP_WINDOW_NS = 2.0
NODES = ["op0", "on0", "op1", "on1", "op2", "on2"]


def kick_sources():
    """One current pulse into every node, each against its stopped level."""
    lines = []
    width = 0.1
    amplitude = KICK_FC * 1e-15 / (width * 1e-9)
    for index, node in enumerate(NODES):
        start = KICK_START_NS + index * KICK_SPACING_NS
        sign = 1 if node.startswith("op") else -1
        level = sign * amplitude
        lines.append(f"ikick{node} 0 {node} pwl(0 0 {start}n 0 {start + 0.02:.2f}n {level:.4g} "
                     f"{start + width:.2f}n {level:.4g} {start + width + 0.02:.2f}n 0)")
    return "\n".join(lines) + "\n"


def clamp():
    env = environment()
    last = KICK_START_NS + (len(NODES) - 1) * KICK_SPACING_NS
    start = last + CLAMP_WAIT_NS
    stop = start + CLAMP_WINDOW_NS
    wave = env["dir"] / "clamp.txt"
    figures = {}
    runs = []
    for range_code in (0, 3):
        wave = env["dir"] / f"clamp_r{range_code}.txt"
        runs.append("\n".join([
            setting_lines(env["vdd"], range_code, 16, 512),
            f"tran {STEP_PS}p {stop}n 0 {STEP_PS}p",
            f"wrdata {wave} " + " ".join(f"v({node})" for node in NODES),
            "destroy all"]))
    deck = env["dir"] / "clamp.sp"
    deck.write_text(deck_text(env, "WANDL ring clamp", "\n".join(runs), RUN_LOW, kick_sources()))
    note(f"ring_clamp: run low, {KICK_FC} fC into every node, ranges 0 and 3 at {env['corner']}")
    cpu = run_parallel([(deck, env["dir"] / "clamp.log")])
    left, state, moved, kicked = [], [], [], []
    for range_code in (0, 3):
        time, columns = waves.load(env["dir"] / f"clamp_r{range_code}.txt", [f"v({node})" for node in NODES])
        values = dict(zip(NODES, columns))
        for node in NODES:
            left.append(waves.swing(time, values[node], start * 1e-9, stop * 1e-9))
            before = waves.level_at(time, values[node], KICK_START_NS * 1e-9 - 0.1e-9)
            moved.append(abs(waves.level_at(time, values[node], stop * 1e-9) - before))
            kicked.append(waves.swing(time, values[node], KICK_START_NS * 1e-9, last * 1e-9 + 1e-9))
        for stage in range(3):
            plus, minus = values[f"op{stage}"], values[f"on{stage}"]
            state.append(abs(waves.level_at(time, plus, stop * 1e-9) - waves.level_at(time, minus, stop * 1e-9)))
            state.append(abs(waves.level_at(time, plus, KICK_START_NS * 1e-9 - 0.1e-9)
                             - waves.level_at(time, minus, KICK_START_NS * 1e-9 - 0.1e-9)))
        note(f"range {range_code}: " + ", ".join(f"{n} {waves.level_at(time, values[n], stop * 1e-9):.3f} V"
                                                for n in NODES))
    if min(kicked) < 1e-3:
        raise BenchError(f"a kick moved its node by only {1e3 * min(kicked):.3f} mV")
    print(f"kick_peak_min_mv = {1e3 * min(kicked):.1f}")
    print(f"swing_left_mv = {1e3 * max(left):.3f}")
    print(f"level_shift_mv = {1e3 * max(moved):.3f}")
    print(f"stopped_diff_mv = {1e3 * min(state):.1f}")
    print(f"ring_clamp_cpu_s = {cpu:.1f}")


ORDER_BAND = 21
ORDER_FROM = 10
ORDER_SWITCH_NS = 3.0
ORDER_MEASURE_NS = 25.0
ORDER_PERIODS = 12


def band_order():
    """Frequency with the band set before the operating point, and switched in after it."""
    env = environment()
    vdd = env["vdd"]
    decks = []
    for case in ("before", "after"):
        sources = []
        for bit in range(5):
            final = vdd * ((ORDER_BAND >> bit) & 1)
            if case == "before":
                sources.append(f"vband{bit} sb{bit} 0 {final}")
            else:
                first = vdd * ((ORDER_FROM >> bit) & 1)
                sources.append(f"vband{bit} sb{bit} 0 pwl(0 {first} {ORDER_SWITCH_NS}n {first} "
                               f"{ORDER_SWITCH_NS + 0.1:.1f}n {final})")
        stop = ORDER_MEASURE_NS + (ORDER_PERIODS + 2) * 1.6
        wave = env["dir"] / f"order_{case}.txt"
        runs = "\n".join([control_lines(vdd, 1, 512),
            f"tran {STEP_PS}p {stop:.2f}n 0 {STEP_PS}p",
            f"wrdata {wave} v(op2) v(on2)"])
        deck = env["dir"] / f"order_{case}.sp"
        deck.write_text(deck_text(env, f"WANDL ring band order, band set {case}", runs,
                                  RUN_EDGE.format(at=RUN_AT_NS, edge=RUN_AT_NS + 0.1, vdd=vdd),
                                  band_sources="\n".join(sources) + "\n"))
        decks.append((deck, env["dir"] / f"order_{case}.log"))
    note(f"band_order: band {ORDER_BAND} from the start, and from band {ORDER_FROM} at {ORDER_SWITCH_NS} ns")
    cpu = run_parallel(decks)
    freq = {}
    for case in ("before", "after"):
        time, (op2, on2) = waves.load(env["dir"] / f"order_{case}.txt", ["v(op2)", "v(on2)"])
        freq[case] = 1e-6 / waves.period(time, op2, on2, ORDER_MEASURE_NS * 1e-9, ORDER_PERIODS)
        note(f"band set {case}: {freq[case]:.4f} MHz")
    codes = abs(freq["after"] - freq["before"]) / freq["before"] / LSB_FRACTION
    print(f"freq_before_mhz = {freq['before']:.4f}")
    print(f"freq_after_mhz = {freq['after']:.4f}")
    print(f"band_order_codes = {codes:.3f}")
    print(f"band_order_cpu_s = {cpu:.1f}")


REPLICA_ENABLE_NS = 2.0
REPLICA_STOP_NS = 30.0
REPLICA_TOLERANCE = 0.01


def replica_settling():
    """vbp after the replica's own enable, with the ring clamped as in a wake."""
    env = environment()
    vdd = env["vdd"]
    extra = (f"venrep senrep 0 pwl(0 0 {REPLICA_ENABLE_NS}n 0 {REPLICA_ENABLE_NS + 0.1:.1f}n {vdd})\n"
             "xbenrep senrep 0 0 vdd vdd enrep sky130_fd_sc_hd__buf_2\n")
    runs = []
    for range_code in (1, 3):
        runs.append("\n".join([
            setting_lines(vdd, range_code, 16, 1023),
            f"tran {STEP_PS}p {REPLICA_STOP_NS}n 0 {STEP_PS}p",
            f"wrdata {env['dir'] / f'replica_r{range_code}.txt'} v(vbp) v(enrep) v(xrep.rout) v(xrep.vamp)",
            "destroy all"]))
    deck = env["dir"] / "replica.sp"
    deck.write_text(deck_text(env, "WANDL replica settling", "\n".join(runs), RUN_LOW, extra,
                              replica_enable="enrep", replica_short="enrep"))
    cpu = run_parallel([(deck, env["dir"] / "replica.log")])
    worst = 0.0
    for range_code in (1, 3):
        time, (vbp, enable, low) = waves.load(env["dir"] / f"replica_r{range_code}.txt",
                                              ["v(vbp)", "v(enrep)", "v(xrep.rout)"])
        settle = waves.settling_time(time, enable, vbp, vdd / 2, REPLICA_TOLERANCE, 5e-9)
        final = waves.level_at(time, vbp, time[-1])
        print(f"replica_settle_r{range_code}_ns = {settle * 1e9:.3f}")
        print(f"vbp_r{range_code}_v = {final:.3f}")
        print(f"replica_low_r{range_code}_v = {waves.level_at(time, low, time[-1]):.3f}")
        worst = max(worst, settle)
    print(f"replica_settle_ns = {worst * 1e9:.3f}")
    print(f"ring_replica_cpu_s = {cpu:.1f}")


RANGE_UP_NS = 16.0
RANGE_BACK_NS = 28.0
RANGE_MEASURE_NS = 36.0
RANGE_STOP_NS = 48.0


def range_toggle():
    """Range 1 to 2 and back while running, against a run that stays in range 1."""
    env = environment()
    vdd = env["vdd"]
    edge = 0.1
    jobs = []
    for case in ("steady", "toggle"):
        sources = None
        if case == "toggle":
            sources = (f"vrange0 sr0 0 pwl(0 {vdd} {RANGE_UP_NS}n {vdd} {RANGE_UP_NS + edge}n 0 "
                       f"{RANGE_BACK_NS}n 0 {RANGE_BACK_NS + edge}n {vdd})\n"
                       f"vrange1 sr1 0 pwl(0 0 {RANGE_UP_NS}n 0 {RANGE_UP_NS + edge}n {vdd} "
                       f"{RANGE_BACK_NS}n {vdd} {RANGE_BACK_NS + edge}n 0)\n")
        runs = "\n".join([
            "\n".join(f"alter vband{i} dc = {vdd * ((16 >> i) & 1)}" for i in range(5)),
            f"alter vcodehi dc = {vdd}",
            f"tran {STEP_PS}p {RANGE_STOP_NS}n 0 {STEP_PS}p",
            f"wrdata {env['dir'] / f'range_{case}.txt'} v(op2) v(on2) v(xring.nref) i(vitail)"])
        deck = env["dir"] / f"range_{case}.sp"
        deck.write_text(deck_text(env, f"WANDL ring range, {case}", runs,
                                  RUN_EDGE.format(at=RUN_AT_NS, edge=RUN_AT_NS + 0.1, vdd=vdd),
                                  range_sources=sources, replica_short="high"))
        jobs.append((deck, env["dir"] / f"range_{case}.log"))
    note(f"ring_range: range 1 to 2 at {RANGE_UP_NS} ns and back at {RANGE_BACK_NS} ns, band 16, code 512")
    cpu = run_parallel(jobs)

    data = {}
    for case in ("steady", "toggle"):
        data[case] = waves.load(env["dir"] / f"range_{case}.txt", ["v(op2)", "v(on2)", "v(xring.nref)", "i(vitail)"])
    time, (op2, on2, nref, itail) = data["toggle"]
    steady_time, (steady_op2, steady_on2, steady_nref, steady_itail) = data["steady"]
    after = time >= RANGE_UP_NS * 1e-9
    nref_move = np.max(np.abs(nref[after] - np.interp(time[after], steady_time, steady_nref)))
    itail_move = np.max(np.abs(itail[after] - np.interp(time[after], steady_time, steady_itail)))
    itail_move /= abs(waves.level_at(steady_time, steady_itail, RANGE_UP_NS * 1e-9))
    periods = 4
    steady = waves.period(steady_time, steady_op2, steady_on2, RANGE_MEASURE_NS * 1e-9, periods)
    returned = waves.period(time, op2, on2, RANGE_MEASURE_NS * 1e-9, periods)
    keep = (time >= (RANGE_UP_NS + 4) * 1e-9) & (time <= RANGE_BACK_NS * 1e-9)
    high = waves.period(time[keep], op2[keep], on2[keep], (RANGE_UP_NS + 4) * 1e-9, periods)
    print(f"freq_r1_mhz = {1e-6 / steady:.3f}")
    print(f"freq_r2_mhz = {1e-6 / high:.3f}")
    print(f"range_return_codes = {abs(returned / steady - 1) / LSB_FRACTION:.3f}")
    print(f"nref_move_mv = {1e3 * nref_move:.3f}")
    print(f"itail_move_ppm = {1e6 * itail_move:.1f}")
    print(f"ring_range_cpu_s = {cpu:.1f}")


def main():
    modes = {"span": span, "gain": stage_gain, "clamp": clamp, "order": band_order, "replica": replica_settling, "range": range_toggle}
    if len(sys.argv) != 2 or sys.argv[1] not in modes:
        raise BenchError("usage: run.py " + "|".join(modes))
    modes[sys.argv[1]]()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waves.MeasureError) as error:
        print(f"ring: {error}", file=sys.stderr)
        sys.exit(1)
