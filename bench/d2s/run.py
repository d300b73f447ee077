#!/usr/bin/env python3
"""d2s bench: small and full ring swing, and the stopped state."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from common.spice import BenchError, environment, note, run_parallel  # noqa: E402
import figures  # noqa: E402

SOURCE_OHMS = 1000
TOP_DROP = 0.05
CLAMP_SPLIT = 0.3
STEPS_PER_CYCLE = 100
CYCLES = 40
SETTLE_CYCLES = 20
STOP_CYCLES = 20
STOPPED_NS = 1000
WAKE_CYCLES = 30
HOLD_FROM_NS = 5
CURRENT_FROM_NS = 500
BAND = 0.05
PROCESSES = 2

# frequency in MHz and differential peak swing in V
CASES = [(1000, 0.15), (1000, 0.6), (1500, 0.15), (600, 0.15)]
STOPPED = (1000, 0.6)

DECK = """\
* d2s bench {name} at {corner}
.include {header}
.include {netlist}
.include {assembly}
.option method=trap klu

* supplies, d2s on its own for the current
vdd vdd 0 {vdd}
vdd_d2s vdd_d2s vdd 0

* ring outputs through the ring's output resistance
* The ring restarts when the assembly's clamp delay releases it after the
* wake, so its phase is counted in cycles from that edge.
.param stop={stop} wake={wake}
bphase 0 phase i = {freq} * u(time - wake) * u(v(ring_run) - {half_vdd})
cphase phase 0 1
rphase phase 0 1e12
.func running(t) {{(t < stop) * sin(6.283185307 * {freq} * t) - u(v(phase) - 1u) * cos(6.283185307 * v(phase))}}
.func clamped(t) {{(1 - u(v(phase) - 1u)) * min(1, max(0, (t - stop) / 500p))}}
bp sp 0 v = {top} - {half} + {half} * running(time) - {clamp} * clamped(time)
bn sn 0 v = {top} - {half} - {half} * running(time) + {clamp} * clamped(time)
rp sp inp {ohms}
rn sn inn {ohms}

* run and the prescaler's modulus control from the logic
vrun srun 0 pwl(0 {vdd} {stop} {vdd} {stop_edge} 0 {wake} 0 {wake_edge} {vdd})
vlow slow 0 0
xbrun srun 0 0 vdd vdd run sky130_fd_sc_hd__buf_1
xblow slow 0 0 vdd vdd low sky130_fd_sc_hd__buf_1

xdut inp inn run out vdd_d2s 0 d2s
xclamp run ring_run vdd 0 clamp_delay

* prescaler and wire as the load
xpre out low prescaled vdd 0 prescaler
cwire out 0 5f
cnext prescaled 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step} {tstop} 0 {step}
wrdata {wave} v(inp) v(inn) v(out) v(run) v(ring_run) i(vdd_d2s)
.endc
.end
"""


def build(env, name, freq_mhz, swing, stopped):
    period = 1e-6 / freq_mhz
    if stopped:
        stop = STOP_CYCLES * period
        wake = stop + STOPPED_NS * 1e-9
        tstop = wake + WAKE_CYCLES * period
    else:
        stop = wake = 1.0
        tstop = CYCLES * period
    deck = env["dir"] / f"d2s_{name}.sp"
    deck.write_text(DECK.format(
        name=name, corner=env["corner"], header=env["header"], netlist=env["netlist"],
        assembly=env["root"] / "analog" / "wandl_analog.spice", vdd=env["vdd"], half_vdd=env["vdd"] / 2,
        top=env["vdd"] - TOP_DROP, half=swing / 2, freq=freq_mhz * 1e6, stop=stop, stop_edge=stop + 50e-12, wake=wake, wake_edge=wake + 50e-12,
        clamp=CLAMP_SPLIT / 2 if stopped else 0, ohms=SOURCE_OHMS, step=period / STEPS_PER_CYCLE,
        tstop=tstop, wave=f"d2s_{name}.txt"))
    return deck, env["dir"] / f"d2s_{name}.log", env["dir"] / f"d2s_{name}.txt", period, stop, wake


def load(path):
    time, columns = figures.read_waveform(str(path))
    names = ["v(inp)", "v(inn)", "v(out)", "v(run)", "v(ring_run)", "i(vdd_d2s)"]
    return time, [figures.pick(columns, name, str(path)) for name in names]


def main():
    env = environment()
    vdd = env["vdd"]
    runs = []
    for freq_mhz, swing in CASES:
        runs.append((f"{freq_mhz}mhz_{int(round(swing * 1000))}mv", freq_mhz, swing, False))
    runs.append(("stopped", *STOPPED, True))

    # Simulate two decks at a time
    built = {name: build(env, name, freq, swing, stopped) for name, freq, swing, stopped in runs}
    cpu = 0.0
    names = list(built)
    for first in range(0, len(names), PROCESSES):
        batch = names[first:first + PROCESSES]
        note(f"d2s: simulating {', '.join(batch)} at {env['corner']}")
        cpu += run_parallel([built[name][:2] for name in batch])

    # Measure the running cases
    failed = []
    for name, freq_mhz, swing, stopped in runs:
        _, _, wave, period, _, _ = built[name]
        time, (inp, inn, out, run, ring_run, current) = load(wave)
        vdiff = inp - inn
        if stopped:
            continue
        start = SETTLE_CYCLES * period
        missed = figures.missed_edges(time, vdiff, out, vdd, start, BAND * swing / 0.15)
        print(f"missed_edges_{name} = {missed}")
        if missed != 0:
            failed.append(name)
            note(f"d2s: {name} misses {missed} edges")
            continue
        duty = figures.duty_pct(time, out, vdd, start, CYCLES - SETTLE_CYCLES - 2)
        delay = figures.delay_s(time, vdiff, out, vdd, start, BAND * swing / 0.15)
        power = -vdd * figures.mean_value(time, current, start)
        print(f"duty_{name}_pct = {duty:.2f}")
        print(f"delay_{name}_ps = {delay * 1e12:.1f}")
        print(f"power_{name}_uw = {power * 1e6:.1f}")
        if freq_mhz == 1000:
            print(f"duty_pct = {duty:.2f}")

    # Measure the stopped state
    _, _, wave, period, stop, wake = built["stopped"]
    time, (inp, inn, out, run, ring_run, current) = load(wave)
    stopped_current = -figures.mean_value(time, current, stop + CURRENT_FROM_NS * 1e-9, wake)
    deviation = figures.worst_deviation(time, out, 0.0, stop + HOLD_FROM_NS * 1e-9, wake)
    print(f"stopped_current_ua = {stopped_current * 1e6:.4f}")
    print(f"stopped_deviation_v = {deviation:.6f}")

    # Count ring edges lost after the wake
    hold_release, clamp_release = figures.release_times(time, run, ring_run, vdd, wake)
    lost, early = figures.lost_edges(time, inp - inn, out, vdd, hold_release, clamp_release,
                                     BAND * STOPPED[1] / 0.15)
    print(f"wake_lead_ns = {(clamp_release - hold_release) * 1e9:.2f}")
    print(f"wake_early_edges = {early}")
    print(f"wake_lost_edges = {lost}")
    print(f"d2s_cpu_s = {cpu:.1f}")
    if failed:
        raise BenchError("no clean clock at " + ", ".join(failed))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, figures.MeasureError) as error:
        print(f"d2s: {error}", file=sys.stderr)
        sys.exit(1)
