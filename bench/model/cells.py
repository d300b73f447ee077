"""Cell instances of the model bench."""

# Ring nodes that the bench probes or holds
RING_OUTPUTS = ("op0", "op1", "op2", "on0", "on1", "on2")
RING_INNER = {"nref": "xring.nref", "fref": "xring.fref"}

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


def band_levels(band):
    """Band bits, with the coarse range at its default."""
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} out of range")
    levels = {f"band{i}": (band >> i) & 1 for i in range(5)}
    levels.update({f"range{i}": (RANGE >> i) & 1 for i in range(2)})
    return levels


def bias(enable, standby, dac, replica, prop):
    return f"xbias {enable} {standby} {dac} {replica} {prop} vdd 0 bias"


def idac(enable, wake, ibias, out):
    codes = " ".join(dac_levels(0))
    return f"xdac {codes} {enable} {wake} {ibias} {out} vdd 0 idac"


def ring_core(itail, fast, vbp, run):
    bands = " ".join(band_levels(0))
    outputs = " ".join(RING_OUTPUTS)
    return f"xring {itail} {fast} {vbp} {bands} {run} {outputs} vdd 0 ring_core"


def replica_bias(itail, enable, ibias, vbp):
    return f"xrep {itail} {enable} range0 range1 {ibias} {vbp} vdd 0 replica_bias"


def prop_path(early, late, kp0, kp1, ibias, fast):
    return f"xprop {early} {late} {kp0} {kp1} {ibias} {fast} vdd 0 prop_path"


def d2s(name, out, run="run"):
    return f"x{name} op2 on2 {run} {out} vdd 0 d2s"


def ref_buffer(inp, standby, out, name="ref"):
    return f"x{name} {inp} {standby} {out} vdd 0 ref_buffer"


def bbpd(clock, data, early, late, name="pd", standby="low"):
    return f"x{name} {clock} {data} {standby} {early} {late} vdd 0 bbpd"


def kit_buffer(name, inp, out, size=1):
    return f"x{name} {inp} 0 0 vdd vdd {out} sky130_fd_sc_hd__buf_{size}"
