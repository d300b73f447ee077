"""Leaf-cell netlists against the port lists that the assembly wires."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
ASSEMBLY = ROOT / "analog" / "wandl_analog.spice"
NETLISTS = ROOT / "build" / "netlist"

PORTS = {
    "bias": "en stby ibias_dac ibias_rep ibias_prop vdd vss",
    "idac": "t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 b4 b5 en wake ibias itail vdd vss",
    "ring_core": ("itail fast vbp band0 band1 band2 band3 band4 range0 range1 run "
                  "op0 op1 op2 on0 on1 on2 vdd vss"),
    "replica_bias": "short en range0 range1 ibias vbp vdd vss",
    "prop_path": "early late kp0 kp1 kp2 ibias fast vdd vss",
    "d2s": "inp inn run out vdd vss",
    "prescaler": "clk mc out vdd vss",
    "counters": "clk p0 p1 p2 p3 s rst mc div vdd vss",
    "bbpd": "clk d stby early late vdd vss",
    "ref_buffer": "in stby out vdd vss",
    "out_buffer": "in oe run out vdd vss",
}


def subckt_ports(text, name):
    """Port list of one .subckt, joining continuation lines."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", joined, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise AssertionError(f"no .subckt {name}")
    return match.group(1).split()


def instances(text, cell):
    """Node lists of every instance of a cell in the assembly."""
    joined = re.sub(r"\n\+", " ", text)
    found = []
    for line in joined.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] == cell:
            found.append(fields[1:-1])
    return found


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_leaf_ports(cell):
    print(f"checking {cell}")
    netlist = NETLISTS / f"{cell}.spice"
    assert netlist.exists(), f"{netlist} is not built"
    assert subckt_ports(netlist.read_text(), cell) == PORTS[cell].split()


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_assembly_wires_every_port(cell):
    placed = instances(ASSEMBLY.read_text(), cell)
    assert placed, f"the assembly does not place {cell}"
    for nodes in placed:
        assert len(nodes) == len(PORTS[cell].split())


def test_port_reader_rejects_missing_cell():
    with pytest.raises(AssertionError):
        subckt_ports(".subckt other a b\n.ends\n", "bias")


@pytest.mark.parametrize("half", ["wandl_control", "wandl_clock"])
def test_assembly_halves_wired(half):
    text = ASSEMBLY.read_text()
    ports = subckt_ports(text, half)
    placed = instances(text, half)
    assert len(placed) == 1, f"wandl_analog places {half} {len(placed)} times"
    assert len(placed[0]) == len(ports)
    assert len(set(ports)) == len(ports), f"{half} repeats a port"


def test_standby_wiring():
    """The bias runs from its own enable, and the output flop is reset by the ring's clamp."""
    text = re.sub(r"\n\+", " ", ASSEMBLY.read_text())
    bias, = instances(text, "bias")
    assert bias[:2] == ["dbias_en", "dstby"]
    buffer, = instances(text, "out_buffer")
    assert buffer[:3] == ["ckout", "doe", "ring_run"]
    clamp, = instances(text, "clamp_delay")
    ring, = instances(text, "ring_core")
    assert clamp[1] == ring[PORTS["ring_core"].split().index("run")] == "ring_run"
