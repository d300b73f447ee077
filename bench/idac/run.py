#!/usr/bin/env python3
"""DAC benches: DNL at the carries, update charge, output noise and standby."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))
from common.spice import BenchError, environment, note, read_values, run_ngspice  # noqa: E402
import dac_measure  # noqa: E402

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


STANDBY_NODES = ("xbias.vp", "xbias.vpf", "xbias.vn", "xdac.vnf", "itail")


def standby(env):
    """Bias and DAC through standby and wake, with the filtered gates before and after."""
    vdd = env["vdd"]
    body = [f"tran 1n 150u 0 20n"]
    for name in STANDBY_NODES:
        body.append(f"meas tran {name.replace('.', '_')}_active avg v({name}) from=35u to=40u")
        body.append(f"meas tran {name.replace('.', '_')}_standby avg v({name}) from=95u to=100u")
        body.append(f"meas tran {name.replace('.', '_')}_back avg v({name}) from=145u to=150u")
    body += ["meas tran itail_active avg i(vsense) from=35u to=40u",
             "meas tran itail_back avg i(vsense) from=145u to=150u",
             "meas tran itail_wake avg i(vsense) from=101.5u to=102u",
             "meas tran supply_standby avg i(vdd) from=95u to=100u",
             "meas tran core_standby avg i(vcore) from=95u to=100u",
             "meas tran core_active avg i(vcore) from=35u to=40u"]
    text = deck(env, "standby and wake", static_bits(MID, vdd), "\n".join(body), stby="pwl(0 0 50u 0 50.05u {v} 100u {v} 100.05u 0)".format(v=vdd),
                en="pwl(0 {v} 50.2u {v} 50.25u 0 100u 0 100.05u {v})".format(v=vdd),
                wake="pwl(0 0 100u 0 100.05u {v} 101u {v} 101.05u 0)".format(v=vdd))
    text = text.replace("xbias bias_en stby ibias_dac ibias_rep ibias_prop vdd 0 bias",
                        "vcore vdd vdd_core 0\nxbias bias_en stby ibias_dac ibias_rep ibias_prop vdd_core 0 bias")
    note(f"idac_standby: active to 50 us, standby to 100 us, wake for 1 us, at {env['corner']}")
    log, cpu = run(env, "idac_standby", text)
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        fields = line.replace("=", " = ").split()
        if len(fields) >= 3 and fields[1] == "=":
            try:
                values[fields[0]] = float(fields[2])
            except ValueError:
                pass
    for name in STANDBY_NODES:
        key = name.replace(".", "_")
        for phase in ("active", "standby", "back"):
            if f"{key}_{phase}" not in values:
                raise BenchError(f"no {key}_{phase} in {log}")
        print(f"{key}_standby_mv = {(values[key + '_standby'] - values[key + '_active']) * 1e3:.3f}")
        print(f"{key}_back_mv = {(values[key + '_back'] - values[key + '_active']) * 1e3:.3f}")
    for name in ("itail_active", "itail_back", "itail_wake", "supply_standby", "core_standby", "core_active"):
        if name not in values:
            raise BenchError(f"no {name} in {log}")
    print(f"itail_active_ua = {values['itail_active'] * 1e6:.3f}")
    print(f"itail_wake_ua = {values['itail_wake'] * 1e6:.3f}")
    print(f"itail_back_ua = {values['itail_back'] * 1e6:.3f}")
    print(f"core_standby_uw = {abs(values['core_standby']) * vdd * 1e6:.3f}")
    print(f"core_active_uw = {abs(values['core_active']) * vdd * 1e6:.3f}")
    print(f"cpu_s = {cpu:.1f}")


def main():
    env = environment()
    modes = {"static": static, "glitch": glitch, "noise": noise, "standby": standby}
    if len(sys.argv) != 2 or sys.argv[1] not in modes:
        raise BenchError("usage: run.py " + "|".join(modes))
    modes[sys.argv[1]](env)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, dac_measure.MeasureError) as error:
        print(f"idac bench: {error}", file=sys.stderr)
        sys.exit(1)
