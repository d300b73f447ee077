"""Cell instances of the model bench."""

# Ring nodes that the bench probes or holds
RING_OUTPUTS = ("op0", "op1", "op2", "on0", "on1", "on2")
RING_INNER = {"nref": "xring.nref", "fref": "xring.fref"}

# The bias and both converters sit one level down, under the assembly's
# instance names, so that the loop decks' nodeset names reach them
CONTROL = "xcontrol"
CLOCK = "xclock"
# The ring sits at the top, where the bench holds and probes its nodes
RING = "xring"

# Nodes where the resistor model's false operating points show
START_NODES = (f"{CLOCK}.xd2sdiv.gn", f"{CLOCK}.xd2sout.gn", f"{CONTROL}.xbias.vp", f"{CONTROL}.xbias.vpf")

DAC_BITS = 10
UNITS = 15
FINE_BITS = 6
BANDS = 32
RANGE = 1


def dac_levels(code):
    """Logic level of every DAC input for one code: thermometer units, then fine bits."""
    if not 0 <= code < 1 << DAC_BITS:
        raise ValueError(f"DAC code {code} out of range")
    levels = {f"t{i}": int((code >> FINE_BITS) > i) for i in range(UNITS)}
    levels.update({f"b{i}": (code >> i) & 1 for i in range(FINE_BITS)})
    return levels


def band_levels(band, range_code=RANGE):
    """Band bits and the coarse range, by default range 1."""
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} out of range")
    if not 0 <= range_code < 4:
        raise ValueError(f"range {range_code} out of range")
    levels = {f"band{i}": (band >> i) & 1 for i in range(5)}
    levels.update({f"range{i}": (range_code >> i) & 1 for i in range(2)})
    return levels


def bias(enable, standby, dac, replica, prop):
    return "\n".join([
        ".subckt bench_control en stby ibias_dac ibias_rep ibias_prop vdd vss",
        "xbias en stby ibias_dac ibias_rep ibias_prop vdd vss bias",
        ".ends bench_control",
        f"{CONTROL} {enable} {standby} {dac} {replica} {prop} vdd 0 bench_control"])


def idac(enable, wake, ibias, out):
    codes = " ".join(dac_levels(0))
    return f"xdac {codes} {enable} {wake} {ibias} {out} vdd 0 idac"


def ring_core(itail, fast, vbp, run):
    bands = " ".join(band_levels(0))
    outputs = " ".join(RING_OUTPUTS)
    return f"{RING} {itail} {fast} {vbp} {bands} {run} {outputs} vdd 0 ring_core"


def replica_bias(short, enable, ibias, vbp):
    return f"xrep {short} {enable} range0 range1 {ibias} {vbp} vdd 0 replica_bias"


def prop_path(early, late, kp0, kp1, kp2, ibias, fast):
    return f"xprop {early} {late} {kp0} {kp1} {kp2} {ibias} {fast} vdd 0 prop_path"


def converters(div_out, clock_out, run="run"):
    """Both d2s copies on op2/on2, the divider's and the output buffer's."""
    return "\n".join([
        ".subckt bench_clock op2 on2 run ckdiv ckout vdd vss",
        "xd2sdiv op2 on2 run ckdiv vdd vss d2s",
        "xd2sout op2 on2 run ckout vdd vss d2s",
        ".ends bench_clock",
        f"{CLOCK} op2 on2 {run} {div_out} {clock_out} vdd 0 bench_clock"])


def ref_buffer(inp, standby, out, name="ref"):
    return f"x{name} {inp} {standby} {out} vdd 0 ref_buffer"


def bbpd(clock, data, early, late, name="pd", standby="low"):
    return f"x{name} {clock} {data} {standby} {early} {late} vdd 0 bbpd"


def kit_buffer(name, inp, out, size=1):
    return f"x{name} {inp} 0 0 vdd vdd {out} sky130_fd_sc_hd__buf_{size}"
