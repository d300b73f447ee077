#!/usr/bin/env python3
"""DAC benches: DNL at the carries, update charge, output noise and standby."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))
from common.loopdeck import replica_nodesets, ring_nodesets  # noqa: E402
from common.spice import BenchError, environment, note, read_values, run_ngspice  # noqa: E402
import dac_measure  # noqa: E402
from measure import MeasureError, read_waveform  # noqa: E402

UNITS = 15
BITS = 6
FULL = 1023
MID = 512

HEAD = """\
* WANDL DAC {what} at {corner}
.include {header}
.include {netlist}
.option method=trap rshunt=1e12 reltol=1e-5

* supply, bias and enables through kit buffers
vdd vdd 0 {vdd}
vbias_en sbias_en 0 {bias_en}
vstby sstby 0 {stby}
ven sen 0 {en}
vwake swake 0 {wake}
xben sbias_en 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbsb sstby 0 0 vdd vdd stby sky130_fd_sc_hd__buf_1
xbdn sen 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbwk swake 0 0 vdd vdd wake sky130_fd_sc_hd__buf_1
xbias bias_en stby ibias_dac ibias_rep ibias_prop vdd 0 bias
xload_rep ibias_rep ibias_rep 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_prop ibias_prop ibias_prop 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* code bits from the logic's flops through buf_1
{bits}
xdac {ports} en wake ibias_dac itail vdd 0 idac

* ring input as ring_core draws it: lvt diode XMPI, tail mirror XMPIM into XMNI, and the wire
vsense tail itail 0
xmpi tail tail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 nrd=0.00604 nrs=0.00604
xmpim nref tail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 nrd=0.00604 nrs=0.00604
xmni nref nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 mult=6 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
cw_nref nref 0 5f
cw_itail itail 0 20f

* guide the operating point at the hot corner, where a plain start does not converge
.nodeset v(itail)=0.95 v(xdac.dump)=0.95 v(xdac.vnf)=0.85 v(ibias_dac)=0.85 v(xdac.vsplit)=1.2 v(xdac.vspl)=1.13 v(xdac.ncopy)=0.5
.nodeset v(xbias.vp)=0.55 v(xbias.vpf)=0.55 v(xbias.vn)=0.65
"""

PORTS = " ".join([f"t{k}" for k in range(UNITS)] + [f"b{j}" for j in range(BITS)])


def levels(code):
    """Thermometer and binary levels of a 10-bit code, as the logic decodes them."""
    upper, lower = code >> BITS, code & ((1 << BITS) - 1)
    return [upper > k for k in range(UNITS)] + [bool((lower >> j) & 1) for j in range(BITS)]


def static_bits(code, vdd):
    lines = []
    for name, high in zip(PORTS.split(), levels(code)):
        lines.append(f"v{name} s{name} 0 {vdd if high else 0}")
        lines.append(f"xb{name} s{name} 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_1")
    return "\n".join(lines)


def set_code(code, vdd):
    return "\n".join(f"alter v{name} dc = {vdd if high else 0}" for name, high in zip(PORTS.split(), levels(code)))


def deck(env, what, bits, body, bias_en=None, stby=0, en=None, wake=0):
    vdd = env["vdd"]
    head = HEAD.format(what=what, corner=env["corner"], header=env["header"], netlist=env["netlist"], vdd=vdd,
                       bias_en=vdd if bias_en is None else bias_en, stby=stby, en=vdd if en is None else en,
                       wake=wake, bits=bits, ports=PORTS)
    return head + "\n.control\nset num_threads=1\n" + body + "\n.endc\n.end\n"


def run(env, name, text):
    path = env["dir"] / f"{name}.sp"
    path.write_text(text)
    log = env["dir"] / f"{name}.log"
    cpu = run_ngspice(path, log)
    note(f"{name}: {cpu:.1f} s of CPU")
    return log, cpu


# echo prints six digits, so each current goes out less a fixed 250 uA to resolve 0.1 nA
OFFSET = 250e-6


def read_currents(log):
    """Currents by code from the static deck's echoes, the offset added back."""
    values = read_values(log, "dac_current")
    if not values:
        raise BenchError(f"no current in {log}")
    return {int(code): value + OFFSET for (code,), value in values.items()}


def static(env):
    """DC currents at code 0, full scale and both sides of every carry."""
    codes = sorted({0, FULL} | {c for pair in dac_measure.carries(UNITS, BITS, MID >> BITS) for c in pair})
    body, report = [], []
    for code in codes:
        body += [set_code(code, env["vdd"]), "op", f"let current = i(vsense) - {OFFSET}", f"set current_{code} = $&current"]
        report.append(f"echo dac_current {code} $current_{code}")
        if code in HEADROOM_CODES:
            probes, echoes = headroom_probes(code)
            body += probes
            report += echoes
    # echo only after the last op, so that no solver note lands inside a printed line
    body += report
    note(f"idac: {len(codes)} codes at {env['corner']}")
    log, cpu = run(env, "idac_dnl", deck(env, "static currents", static_bits(0, env["vdd"]), "\n".join(body)))
    currents = read_currents(log)
    margins, drops = headroom(log)
    step = dac_measure.lsb(currents, FULL)
    table = dac_measure.dnl(currents, dac_measure.carries(UNITS, BITS, MID >> BITS), FULL)
    for (low, high), value in table.items():
        note(f"  {low:4d} -> {high:4d}: DNL {value:+.3f} LSB")
    (low, high), least = dac_measure.worst(table)
    note(f"idac: worst carry {low} -> {high}")
    print(f"base_ua = {currents[0] * 1e6:.3f}")
    print(f"lsb_na = {step * 1e9:.3f}")
    print(f"span_ua = {(currents[FULL] - currents[0]) * 1e6:.3f}")
    print(f"mid_ua = {currents[MID] * 1e6:.3f}")
    print(f"dnl_lsb = {least:.4f}")
    print(f"headroom_mv = {min(margins.values()) * 1e3:.2f}")
    print(f"switch_drop_mv = {max(drops.values()) * 1e3:.2f}")
    print(f"cpu_s = {cpu:.1f}")


# unit 0 is dumped at code 0 and steered to itail from code 64
HEADROOM_CODES = (0, MID, FULL)
# the lower device of each series pair runs in triode by design, so the upper one stands for the pair
HEADROOM_DEVICES = ("xmnu0", "xmnuc0", "xmnucopy", "xmnspl5", "xmnbase")
HEADROOM_NODES = ("itail", "xdac.dump", "xdac.tcas0", "xdac.tsrc0", "xdac.ncopy", "xdac.vsplit", "xdac.vspl", "xdac.vnf")


def headroom_probes(code):
    """Control lines that keep Vds - Vdsat of the current sources, the drop of unit 0's switch and the
    main nodes at one code, and the lines that echo them later."""
    probes, echoes = [], []
    for device in HEADROOM_DEVICES:
        model = f"@m.xdac.{device}.msky130_fd_pr__nfet_01v8"
        probes += [f"let margin = {model}[vds] - {model}[vdsat]", f"set margin_{code}_{device} = $&margin"]
        echoes.append(f"echo dac_margin {code} {device} $margin_{code}_{device}")
    far = "itail" if levels(code)[0] else "xdac.dump"
    probes += [f"let drop = v({far}) - v(xdac.tcas0)", f"set drop_{code} = $&drop"]
    echoes.append(f"echo dac_drop {code} $drop_{code}")
    for node in HEADROOM_NODES:
        label = node.replace(".", "_")
        probes += [f"let level = v({node})", f"set node_{code}_{label} = $&level"]
        echoes.append(f"echo dac_node {code} {node} $node_{code}_{label}")
    return probes, echoes


def headroom(log):
    """Margins by (code, device) and switch drops by code, every probe present."""
    margins = {(int(code), device): value for (code, device), value in read_values(log, "dac_margin").items()}
    drops = {int(code): value for (code,), value in read_values(log, "dac_drop").items()}
    for code in HEADROOM_CODES:
        missing = [device for device in HEADROOM_DEVICES if (code, device) not in margins]
        if missing or code not in drops:
            raise BenchError(f"no headroom probe of {' '.join(missing) or 'the switch'} at code {code} in {log}")
    for (code, device), value in sorted(margins.items()):
        note(f"  code {code:4d} {device:9s} Vds - Vdsat {value * 1e3:7.1f} mV")
    for code, value in sorted(drops.items()):
        note(f"  code {code:4d} switch drop of unit 0 {value * 1e3:6.2f} mV")
    for (code, node), value in sorted(read_values(log, "dac_node").items()):
        note(f"  code {code:>4s} {node:11s} {value:.4f} V")
    return margins, drops


GLITCH_CODES = (511, 512, 511, 543, 544, 543)
GLITCH_EDGES = (1, 2, 4, 5)
SEGMENT_NS = 30
EDGE_PS = 50
STEP_PS = 20


def stepped_bits(codes, vdd):
    """Bit sources that step through the codes, one segment each, with the logic's real edges."""
    lines = []
    for index, name in enumerate(PORTS.split()):
        points = [(0.0, vdd * levels(codes[0])[index])]
        for segment in range(1, len(codes)):
            edge = segment * SEGMENT_NS * 1e-9
            points += [(edge, points[-1][1]), (edge + EDGE_PS * 1e-12, vdd * levels(codes[segment])[index])]
        pwl = " ".join(f"{time:.6g} {level:.4g}" for time, level in points)
        lines.append(f"v{name} s{name} 0 pwl({pwl})")
        lines.append(f"xb{name} s{name} 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_1")
    return "\n".join(lines)


def glitch(env):
    """Charge into itail at a major and a minor carry, both ways."""
    stop = SEGMENT_NS * len(GLITCH_CODES)
    wave = env["dir"] / "idac_glitch.dat"
    body = f"save i(vsense)\ntran {STEP_PS}p {stop}n 0 {STEP_PS}p\nwrdata {wave} i(vsense)"
    note(f"idac_glitch: codes {' '.join(map(str, GLITCH_CODES))}, {SEGMENT_NS} ns each, at {env['corner']}")
    log, cpu = run(env, "idac_glitch", deck(env, "update charge", stepped_bits(GLITCH_CODES, env["vdd"]), body))
    if not wave.exists():
        raise BenchError(f"no waveform from {log}")
    data = np.loadtxt(wave)
    time, current = data[:, 0], data[:, 1]
    charges = []
    for segment in GLITCH_EDGES:
        edge = segment * SEGMENT_NS * 1e-9
        before = (edge - 10e-9, edge - 1e-9)
        after = (edge + (SEGMENT_NS - 11) * 1e-9, edge + (SEGMENT_NS - 1) * 1e-9)
        charge = dac_measure.update_charge(time, current, edge, before, after)
        charges.append(charge)
        note(f"  {GLITCH_CODES[segment - 1]:4d} -> {GLITCH_CODES[segment]:4d}: {charge * 1e15:+.3f} fC")
    print(f"glitch_fc = {max(abs(charge) for charge in charges) * 1e15:.4f}")
    print(f"cpu_s = {cpu:.1f}")


NOISE_POINTS = (1e4, 1e5, 1e6, 1e7)
NOISE_BAND = (1e4, 25e6)


def noise(env):
    """Noise of the current into the ring diode at mid code, bias included."""
    spectrum = env["dir"] / "idac_noise.dat"
    body = "\n".join([
        "op",
        "let current = i(vsense)",
        "echo dac_current mid $&current",
        "noise v(sense_out) vdd dec 20 1k 100Meg",
        "setplot noise1",
        f"wrdata {spectrum} onoise_spectrum",
    ])
    # the H source only turns the sensed current into a voltage for .noise
    sense = "hsense sense_out 0 vsense 1\nrsense sense_out 0 1e9\n"
    text = deck(env, "output noise", static_bits(MID, env["vdd"]), body).replace(".control", sense + ".control", 1)
    text = text.replace(" klu", "").replace(f"vdd vdd 0 {env['vdd']}\n", f"vdd vdd 0 dc {env['vdd']} ac 1\n", 1)
    note(f"idac_noise: code {MID} at {env['corner']}, sparse solver")
    log, cpu = run(env, "idac_noise", text)
    current = read_values(log, "dac_current")[("mid",)]
    if not spectrum.exists():
        raise BenchError(f"no spectrum from {log}")
    data = np.loadtxt(spectrum)
    frequency, density = data[:, 0], data[:, 1]
    for point in NOISE_POINTS:
        label = {1e4: "10k", 1e5: "100k", 1e6: "1m", 1e7: "10m"}[point]
        print(f"noise_{label}_pa = {dac_measure.at(frequency, density, point) * 1e12:.3f}")
    total = dac_measure.band_rms(frequency, density, *NOISE_BAND)
    print(f"current_ua = {current * 1e6:.3f}")
    print(f"noise_rms_na = {total * 1e9:.4f}")
    print(f"noise_rel_ppm = {total / abs(current) * 1e6:.3f}")
    print(f"cpu_s = {cpu:.1f}")


# ring core, replica and proportional path as the DAC's load, clamped until run rises
RING_LOAD = """\
* ring core as the DAC's load, with its replica and proportional path
vsense tail itail 0
vband0 sband0 0 0
vband1 sband1 0 0
vband2 sband2 0 0
vband3 sband3 0 0
vband4 sband4 0 {vdd}
vrange0 srange0 0 {vdd}
vrange1 srange1 0 0
vlow slow 0 0
vhigh shigh 0 {vdd}
vrun srun 0 {run}
xbband0 sband0 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_1
xbband1 sband1 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_1
xbband2 sband2 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_1
xbband3 sband3 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_1
xbband4 sband4 0 0 vdd vdd band4 sky130_fd_sc_hd__buf_1
xbrange0 srange0 0 0 vdd vdd range0 sky130_fd_sc_hd__buf_1
xbrange1 srange1 0 0 vdd vdd range1 sky130_fd_sc_hd__buf_1
xblow slow 0 0 vdd vdd low sky130_fd_sc_hd__buf_1
xbhigh shigh 0 0 vdd vdd high sky130_fd_sc_hd__buf_1
xbrun srun 0 0 vdd vdd run sky130_fd_sc_hd__buf_1
xring tail fast vbp band0 band1 band2 band3 band4 range0 range1 run op0 op1 op2 on0 on1 on2 vdd 0 ring_core
xrep wake en range0 range1 ibias_rep vbp vdd 0 replica_bias
xprop high low low low low ibias_prop fast vdd 0 prop_path
cw_itail itail 0 20f
.nodeset v(tail)={half} v(vbp)={half} v(xring.nref)={half}
{ring_nodes}"""

# standby and wake as the logic drives them: stby first, en one reference cycle later; at the wake
# stby falls, en and the short rise one cycle later and the ring is released one cycle after that
ENTRY_US = 5.0
CYCLE_NS = 20.0
EDGE_NS = 0.05
HELD_WINDOW_US = (4.0, 4.9)
AFTER_RELEASE_NS = 20.0
WAKE_WINDOW_NS = 5.0
STANDBY_US = (50.0, 1000.0)
STANDBY_STEP_NS = 100
STANDBY_WAVES = ("i(vsense)", "v(xdac.vnf)", "v(xbias.vpf)", "v(ibias_dac)", "v(xdac.vsplit)", "v(xdac.vspl)")


def pulse(vdd, rise_ns, fall_ns, high_first=False):
    """PWL of a level that changes at rise_ns and back at fall_ns, with the logic's edges."""
    low, high = (vdd, 0) if high_first else (0, vdd)
    points = [(0, low), (rise_ns, low), (rise_ns + EDGE_NS, high), (fall_ns, high), (fall_ns + EDGE_NS, low)]
    return "pwl(" + " ".join(f"{time:.12g}n {level:.4g}" for time, level in points) + ")"


def standby_deck(env, standby_us):
    """Deck of one standby of the given length, with the ring as the load."""
    vdd = env["vdd"]
    entry = ENTRY_US * 1e3
    wake = entry + standby_us * 1e3
    release = wake + 2 * CYCLE_NS
    stop = release + AFTER_RELEASE_NS + WAKE_WINDOW_NS
    sources = {
        "stby": pulse(vdd, entry, wake),
        "en": pulse(vdd, entry + CYCLE_NS, wake + CYCLE_NS, high_first=True),
        "wake": pulse(vdd, wake + CYCLE_NS, stop + 10),
        "run": pulse(vdd, release, stop + 10),
    }
    waves = env["dir"] / f"standby_{standby_us:g}us.txt"
    body = "\n".join([
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1n {stop:.12g}n 0 {STANDBY_STEP_NS}n",
        f"wrdata {waves} {' '.join(STANDBY_WAVES)} i(vcore) i(vdac)",
    ])
    text = deck(env, f"standby of {standby_us:g} us and wake", static_bits(MID, vdd), body,
                stby=sources["stby"], en=sources["en"], wake=sources["wake"])
    # Raise rshunt here, because 1 TOhm to ground would drain the filter nodes that standby isolates
    # by about 1 pA, more than the kit's junctions leak at tt; the ring's open nodes still need one.
    text = text.replace(" rshunt=1e12", " rshunt=1e15", 1)
    ring = RING_LOAD.format(vdd=vdd, half=vdd / 2, run=sources["run"], ring_nodes=ring_nodesets("xring", vdd) + replica_nodesets("xrep", vdd))
    head, tail = text.split("* ring input as ring_core draws it", 1)
    tail = tail[tail.index("cw_itail itail 0 20f\n") + len("cw_itail itail 0 20f\n"):]
    text = head + ring + tail
    for line in ("xload_rep ibias_rep", "xload_prop ibias_prop"):
        text = "\n".join(row for row in text.split("\n") if not row.startswith(line))
    text = text.replace("xbias bias_en stby ibias_dac ibias_rep ibias_prop vdd 0 bias",
                        "vcore vdd vdd_core 0\nxbias bias_en stby ibias_dac ibias_rep ibias_prop vdd_core 0 bias")
    text = text.replace(" en wake ibias_dac itail vdd 0 idac", " en wake ibias_dac itail vdd_dac 0 idac\nvdac vdd vdd_dac 0")
    return text, waves, {"entry": entry * 1e-9, "wake": wake * 1e-9, "release": release * 1e-9}


def standby(env):
    """itail 20 ns after the ring's release, against its level before a standby of 50 us and of 1 ms."""
    vdd = env["vdd"]
    errors, cpu_total = {}, 0.0
    for standby_us in STANDBY_US:
        name = f"idac_standby_{standby_us:g}us"
        text, waves, times = standby_deck(env, standby_us)
        note(f"{name}: active to {ENTRY_US:g} us, standby for {standby_us:g} us, release two cycles after, "
             f"at {env['corner']}")
        log, cpu = run(env, name, text)
        cpu_total += cpu
        time, columns = read_waveform(waves)
        held = tuple(value * 1e-6 for value in HELD_WINDOW_US)
        middle = times["release"] + AFTER_RELEASE_NS * 1e-9
        window = (middle - WAKE_WINDOW_NS * 0.5e-9, middle + WAKE_WINDOW_NS * 0.5e-9)
        before, after, error = dac_measure.hold_error(time, columns["i(vsense)"], held, window)
        tag = f"{standby_us:g}us"
        errors[tag] = error
        print(f"itail_held_{tag}_ua = {before * 1e6:.3f}")
        print(f"itail_wake_{tag}_ua = {after * 1e6:.3f}")
        print(f"wake_error_{tag}_ua = {error * 1e6:.3f}")
        late = (times["wake"] - 2e-6, times["wake"] - 0.2e-6)
        for node in STANDBY_WAVES[1:]:
            label = node[2:-1].replace(".", "_")
            start = dac_measure.window_mean(time, columns[node], *held)
            print(f"{label}_standby_{tag}_mv = {(dac_measure.window_mean(time, columns[node], *late) - start) * 1e3:.3f}")
            print(f"{label}_wake_{tag}_mv = {(dac_measure.window_mean(time, columns[node], *window) - start) * 1e3:.3f}")
        for supply, label in (("i(vcore)", "core"), ("i(vdac)", "dac")):
            print(f"{label}_standby_{tag}_uw = {abs(dac_measure.window_mean(time, columns[supply], *late)) * vdd * 1e6:.3f}")
            print(f"{label}_active_{tag}_uw = {abs(dac_measure.window_mean(time, columns[supply], *held)) * vdd * 1e6:.3f}")
        print(f"cpu_{tag}_s = {cpu:.1f}")
    worst, value = dac_measure.largest(errors)
    note(f"idac_standby: largest error after the {worst} standby")
    print(f"wake_error_ua = {abs(value) * 1e6:.3f}")
    print(f"cpu_s = {cpu_total:.1f}")


def main():
    env = environment()
    modes = {"static": static, "glitch": glitch, "noise": noise, "standby": standby}
    if len(sys.argv) != 2 or sys.argv[1] not in modes:
        raise BenchError("usage: run.py " + "|".join(modes))
    modes[sys.argv[1]](env)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, dac_measure.MeasureError, MeasureError) as error:
        print(f"idac bench: {error}", file=sys.stderr)
        sys.exit(1)
