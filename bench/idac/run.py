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
.option method=trap rshunt=1e12 reltol=1e-6 abstol=1e-14 klu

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

* ring input: its lvt diode XMPI, the replica's mirror XMRM and the wire
vsense tail itail 0
xmpi tail tail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmrm rref tail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrd rref rref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_itail itail 0 20f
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


def static(env):
    """DC currents at code 0, full scale and both sides of every carry."""
    codes = sorted({0, FULL} | {c for pair in dac_measure.carries(UNITS, BITS, MID >> BITS) for c in pair})
    body = []
    for code in codes:
        body += [set_code(code, env["vdd"]), "op", "let current = i(vsense)", f"echo dac_current {code} $&current"]
    note(f"idac: {len(codes)} codes at {env['corner']}")
    log, cpu = run(env, "idac_dnl", deck(env, "static currents", static_bits(0, env["vdd"]), "\n".join(body)))
    values = read_values(log, "dac_current")
    currents = {int(key[0]): value for key, value in values.items()}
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
    print(f"cpu_s = {cpu:.1f}")


def main():
    env = environment()
    modes = {"static": static}
    if len(sys.argv) != 2 or sys.argv[1] not in modes:
        raise BenchError("usage: run.py " + "|".join(modes))
    modes[sys.argv[1]](env)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, dac_measure.MeasureError) as error:
        print(f"idac bench: {error}", file=sys.stderr)
        sys.exit(1)
