"""Closed-loop decks: the analog blocks with the logic in Icarus through d_cosim."""

import math
from pathlib import Path

import numpy as np

from common.spice import BenchError, note, read_values, run_parallel, run_watched

ROOT = Path(__file__).resolve().parents[2]
VVP = ROOT / "build" / "logic" / "wandl_cosim.vvp"
FREF = 50e6
TREF_NS = 1e9 / FREF
REF_EDGE_NS = 0.2
FIRST_REF_NS = 5.0
SEARCH_FROM_NS = 26
BAND_PERIODS = 4
BAND_RATIO = 1.03
DAC_STEP_GUESS_HZ = 66e3

# One step control for every run whose frequency or phase is compared: 100
# points a period at 1000 MHz. The fit and the loop share it, so its small
# pull on the simulated frequency is in both. The band search only picks a
# band, whose DAC span covers about twice a band step, so it runs at twice
# the step
MAX_STEP_PS = 10
SEARCH_STEP_PS = 20

# Clock-to-output of a logic flop plus its output buffer, so a code changes
# this long after the clock edge that the logic saw
LOGIC_DELAY_NS = 0.4

# Fit runs hold the filter shorts closed throughout, as the loop runs hold
# them until they open, and measure the ring a cycle after release. Their two
# codes lie far enough apart that the fitted code falls between them from the
# band search's guess, so one fit serves. A deck started with the shorts open
# runs the ring about 0.6% faster than one whose shorts have just opened, so
# the fit never mixes the two.
SHORTS_CLOSED = 255
FIT_FROM_NS = 25
FIT_PERIODS = 20
FIT_HALF_SPAN = 48

# DAC inputs: 15 thermometer units of 64 LSB, then the six fine bits
UNITS = 15
FINE_BITS = 6
DAC_PORTS = " ".join([f"unit{i}" for i in range(UNITS)] + [f"fine{i}" for i in range(FINE_BITS)])

# Coarse tail-current range and proportional trim that the logic resets to
DEFAULT_RANGE = 1
DEFAULT_KP = 1
KP_BITS = 3

LOGIC_PORTS = ("ref_clk clk_ref_l div_clk_l early_l " + DAC_PORTS + " "
               "band0 band1 band2 band3 band4 range0 range1 p0 p1 p2 p3 s kp0 kp1 kp2 "
               "bias_en analog_en stby wake run div_rst oe")
LINKS = ("itail fast vbp dband0 dband1 dband2 dband3 dband4 drange0 drange1 drun "
         "dp0 dp1 dp2 dp3 ds ddiv_rst doe")

# XSPICE lowers trtol to 1 in every deck with the logic, while a deck without
# it keeps 7, which ran the ring 19 ppm slower. Every loop deck form sets 1
# itself, so the search, fit and loop decks simulate one ring.
COMMON = """\
* WANDL {title} at {corner}
.include {header}
.include {netlist}
.include {root}/analog/wandl_analog.spice
.option method=trap rshunt=1e12 klu trtol=1

vdd vdd 0 {vdd}
vref refsrc 0 {ref}
rref refsrc ref_clk 50
"""

# The resistor model of res_xhigh_po lets Newton land on false operating
# points: hundreds of volts inside d2s, which loads the ring unevenly, and,
# with the codes preset from time zero, the bias's filtered gate vpf near
# 4e8 V with vp below ground, which runs the DAC at three times its current
# (ss_hot, detector held early). The converters' inputs start at their
# stopped level, and vp and vpf at a level inside their range at every corner.
BIAS_GATE_V = 0.6


def nodesets(control, clock, vdd, ring=None, replica=None):
    nodes = [f"v({clock}.{copy}.{node})={vdd}" for copy in ("xd2sdiv", "xd2sout") for node in ("gn", "rn")]
    nodes += [f"v({control}.xbias.{node})={BIAS_GATE_V}" for node in ("vp", "vpf")]
    return (".nodeset " + " ".join(nodes) + "\n" + ring_nodesets(ring or f"{clock}.xring", vdd)
            + replica_nodesets(replica or f"{control}.xrep", vdd))


# The replica's filter is six xhigh_po units in series, and in range 0 at ss,
# 1.71 V, 125 C Newton settled with vbp at -0.69 V behind it, every load fully
# on and the ring stopped. The filter's nodes start at mid-supply.
REPLICA_FILTER_NODES = ("vamp", "vf1", "vf2", "vf3", "vf4", "vf5")


def replica_nodesets(replica, vdd):
    nodes = [f"v({replica}.{node})={vdd / 2:g}" for node in REPLICA_FILTER_NODES]
    return ".nodeset " + " ".join(nodes) + "\n"


# The same resistor model holds the ring's open band plates: each plate is
# pulled to its bit's hold level hbN through xhigh_po, and at ss, 1.71 V,
# 125 C Newton settled with a plate near 190 to 270 V and hbN near -10 V,
# where the open bit's last capacitor runs 2.4% fast. Every plate and hold
# node starts at mid-supply, which is near both of its levels.
RING_STAGE_NODES = ("op0", "on0", "op1", "on1", "op2", "on2")
RING_BAND_BITS = 5


def ring_nodesets(ring, vdd):
    nodes = [f"v({ring}.hb{bit})={vdd / 2:g}" for bit in range(RING_BAND_BITS)]
    nodes += [f"v({ring}.b{stage}_{bit})={vdd / 2:g}" for bit in range(RING_BAND_BITS) for stage in RING_STAGE_NODES]
    return ".nodeset " + " ".join(nodes) + "\n"


# Whole transistor loop: the assembly as it is
TRANSISTORS = """\
xana ref_clk clk_out {logic_rest} vdd 0 wandl_analog
cload clk_out 0 150f
"""

# The two halves of the assembly with the ring's ports sensed, and the
# detector fed a fixed level, so the proportional path holds one state
FIT = """\
xcontrol {logic} itail fast {links_rest} divin vdd 0 wandl_control
xclock itail_ring fast_ring {links_rest} div_clk clk_out vdd 0 wandl_clock
vsense_itail itail_ring itail 0
vsense_fast fast_ring fast 0
vdivlevel divlevel 0 {div_level}
xdivlevel divlevel 0 0 vdd vdd divin sky130_fd_sc_hd__buf_2
* detector input of the divider's output, with its wire
cdivload div_clk 0 12f
"""

# Static logic levels for the band search: the ring runs, the divider is held,
# and the DAC filter opens 20 ns after the release, as the logic does. The
# converters take about 12 ns after the release to settle. One deck runs its
# bands one after another, each from its own operating point.
SEARCH = """\
xana ref_clk clk_out {logic_rest} vdd 0 wandl_analog
cload clk_out 0 150f
{sources}
vwake wake 0 pwl(0 {vdd} 22n {vdd} 22.1n 0)
vrun run 0 pwl(0 0 2n 0 2.1n {vdd})

.control
set num_threads=1
{runs}.endc
.end
"""

SEARCH_RUN = """\
{alters}tran {max_step}p {stop}n 0 {max_step}p
meas tran tfirst when v(clk_out)={half} rise=1 td={measure_from}n
meas tran tlast when v(clk_out)={half} rise={last} td={measure_from}n
let freq = {periods} / (tlast - tfirst)
echo "search_freq {band} $&freq"
destroy all
"""

# The logic in Icarus, fed through threshold bridges
COSIM = """\
.model threshold adc_bridge(in_low={half} in_high={half} rise_delay=1p fall_delay=1p)
alogic [lclk_ref ldiv_clk learly]
+ [{logic_dac} lb4 lb3 lb2 lb1 lb0 lr1 lr0 lp3 lp2 lp1 lp0 ls lk2 lk1 lk0
+  lbias len lstby lwake lrun ldivrst loe] wandl
.model wandl d_cosim(simulation="ivlng" delay={logic_delay}n sim_args=[{args}])
"""

LOGIC = """\
abridge [clk_ref_l div_clk_l early_l] [lclk_ref ldiv_clk learly] threshold
{cosim}* Logic outputs as changes from their preset levels: a bit that is high
* in the preset goes through an inverted bridge
{bridges}.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model drive_inverted dac_bridge(out_low={vdd} out_high=0 t_rise=50p t_fall=50p)
.control
set num_threads=1
save {saved}
tran {max_step}p {stop}n 0 {max_step}p
set wr_singlescale
set wr_vecnames
wrdata {wave} {saved}
rusage totiter accept
.endc
.end
"""

# The logic alone on the reference, to learn when it releases the divider
LOGIC_ONLY = """\
* WANDL logic release at {corner}
vref ref_clk 0 {ref}
vlow low 0 0
abridge [ref_clk low low] [lclk_ref ldiv_clk learly] threshold
{cosim}.control
set num_threads=1
tran 100p {stop}n
.endc
.end
"""


class Probes:
    """Node names of one deck form, as wrdata writes them."""

    def __init__(self, control, div, out=None, early=None):
        self.ref = f"v({control}.clk_ref)"
        self.div = f"v({div})"
        self.out = f"v({out})" if out else None
        self.early = f"v({control}.early)" if early is None else early


TRANSISTOR_PROBES = Probes("xana.xcontrol", "xana.div_clk", "clk_out")
FIT_PROBES = Probes("xcontrol", "div_clk", "clk_out")


def reference(edges_ns, stop_ns):
    """Points of the 50 MHz reference with 200 ps edges, rising at the given times.

    Each pulse is high for half a period, or for half the gap to the next
    rising edge where a moved edge comes sooner, so that no edge is lost.
    """
    gaps = [later - earlier for earlier, later in zip(edges_ns, edges_ns[1:])]
    if any(gap < 4 * REF_EDGE_NS for gap in gaps):
        raise BenchError(f"reference edges {min(gaps):.3f} ns apart, too close for {REF_EDGE_NS} ns edges")
    points = [(0.0, 0.0)]
    for k, rise in enumerate(edges_ns):
        high = TREF_NS / 2 if k == len(gaps) else min(TREF_NS, gaps[k]) / 2
        fall = rise + high
        for time, level in ((rise, 0.0), (rise + REF_EDGE_NS, 1.0), (fall, 1.0),
                            (fall + REF_EDGE_NS, 0.0)):
            if time < stop_ns:
                if time <= points[-1][0]:
                    raise BenchError(f"reference point at {time:.3f} ns is not after {points[-1][0]:.3f} ns")
                points.append((time, level))
    return points


def dac_levels(code):
    """Logic levels of the DAC inputs for a 10-bit code."""
    if not 0 <= code <= 1023:
        raise BenchError(f"DAC code {code} is outside 0 to 1023")
    levels = {f"unit{i}": int((code >> FINE_BITS) > i) for i in range(UNITS)}
    levels.update({f"fine{i}": (code >> i) & 1 for i in range(FINE_BITS)})
    return levels


def logic_vector(prefix, count):
    """Bridge nodes of one output vector, most significant first, as d_cosim orders them."""
    return " ".join(f"{prefix}{i}" for i in reversed(range(count)))


# The wrapper's DAC outputs, units then fine bits, each most significant first
LOGIC_DAC = logic_vector("lu", UNITS) + " " + logic_vector("lf", FINE_BITS)


def preset_outputs(preset):
    """(logic node, analog node, level) of every logic output in the preset, in the wrapper's order.

    The preset is the state one edge after a wake: codes applied, the
    filters shorted, the clamp on and the divider held. With shorts_open the
    filters are open from the operating point on, as long after a wake.
    """
    code, n = preset["code"], preset["n"]
    levels = dac_levels(code)
    outputs = [(f"lu{i}", f"unit{i}", levels[f"unit{i}"]) for i in reversed(range(UNITS))]
    outputs += [(f"lf{i}", f"fine{i}", levels[f"fine{i}"]) for i in reversed(range(FINE_BITS))]
    outputs += [(f"lb{i}", f"band{i}", (preset["band"] >> i) & 1) for i in reversed(range(5))]
    outputs += [(f"lr{i}", f"range{i}", (preset["range"] >> i) & 1) for i in reversed(range(2))]
    outputs += [(f"lp{i}", f"p{i}", ((n >> 1) >> i) & 1) for i in reversed(range(4))]
    outputs += [("ls", "s", n & 1)]
    outputs += [(f"lk{i}", f"kp{i}", (preset["kp"] >> i) & 1) for i in reversed(range(KP_BITS))]
    shorts = 0 if preset.get("shorts_open") else 1
    outputs += [("lbias", "bias_en", 1), ("len", "analog_en", 1), ("lstby", "stby", 0), ("lwake", "wake", shorts),
                ("lrun", "run", 0), ("ldivrst", "div_rst", 1), ("loe", "oe", 0)]
    return outputs


def bridges(outputs):
    """Two bridge lines: the bits low in the preset, then the inverted ones high in it."""
    lines = ""
    for name, level in (("adrive", 0), ("adrive_inverted", 1)):
        chosen = [(digital, analog) for digital, analog, high in outputs if high == level]
        if chosen:
            lines += (f"{name} [{' '.join(d for d, _ in chosen)}]\n"
                      f"+ [{' '.join(a for _, a in chosen)}] {'drive_inverted' if level else 'drive'}\n")
    return lines


def pwl(points, vdd):
    return "pwl(" + " ".join(f"{t:.4f}n {level * vdd:g}" for t, level in points) + ")"


def first_divided_offset_ps(ref_edges, div_edges, first):
    """Time from reference edge `first` to the first divided edge after it, in ps.

    The first divided edge after the release may land more than half a
    reference period after that edge (at ss_hot the ring starts late), so it
    is taken as the first one from half a period before the edge on, within
    one period after it.
    """
    if len(ref_edges) <= first:
        raise BenchError(f"the placement run has {len(ref_edges)} reference edges, none at edge {first}")
    edge = ref_edges[first]
    period = TREF_NS * 1e-9
    later = [time for time in div_edges if time > edge - 0.5 * period]
    if not later or later[0] - edge >= period:
        raise BenchError(f"no divided edge within half a period before or one period after reference edge {first}")
    return (later[0] - edge) * 1e12


def release_ns(log):
    """When the logic released the divider, in ns."""
    for line in Path(log).read_text(errors="replace").splitlines():
        if "divider released at" in line:
            return float(line.split("divider released at")[1].split()[0]) / 1e3
    raise BenchError(f"{log}: the logic never released the divider")


def release_edge(log):
    """Index of the first reference edge after the logic released the divider."""
    return int((release_ns(log) - FIRST_REF_NS) // TREF_NS) + 1


def last_code(log):
    """The DAC code and band that the logic held at its last falling reference edge."""
    found = None
    for line in Path(log).read_text(errors="replace").splitlines():
        if line.startswith("wandl_cosim: code "):
            fields = line.split()
            try:
                found = (int(fields[2]), int(fields[4]))
            except (IndexError, ValueError) as error:
                raise BenchError(f"{log}: unreadable code line '{line}'") from error
    if found is None:
        raise BenchError(f"{log}: the logic reported no code")
    return found


class WrongIntegralMove(BenchError):
    """The integral path moved the accumulator against the decision taken."""


class IntegralCheck:
    """Accumulator moves against the decisions that the logic took.

    The logic reports its accumulator at every falling reference edge with
    the decision that it takes there, so the next report shows where that
    decision moved it: down after an early decision, up after a late one.
    """

    PREFIX = "wandl_cosim: acc "

    def __init__(self, log):
        self.log = log
        self.reports = []
        self.right = 0
        self.wrong = []

    def read(self, line):
        """Take one log line; raise at the first move of the wrong sign."""
        if not line.startswith(self.PREFIX):
            return
        fields = line.split()
        try:
            report = {key: int(fields[fields.index(key) + 1]) for key in ("acc", "early", "enable", "load")}
            report["time_ns"] = float(fields[fields.index("at") + 1]) / 1e3
        except (ValueError, IndexError) as error:
            raise BenchError(f"{self.log}: unreadable accumulator line '{line.strip()}'") from error
        if self.reports:
            self.judge(self.reports[-1], report["acc"])
        self.reports.append(report)

    def judge(self, before, after):
        if not before["enable"] or before["load"]:
            return
        move = after - before["acc"]
        wanted = -1 if before["early"] else 1
        at_end = before["acc"] in (0, 0xFFFF) and move == 0
        if move * wanted > 0 or at_end:
            self.right += 1
            return
        decision = "an early" if before["early"] else "a late"
        self.wrong.append(before["time_ns"])
        raise WrongIntegralMove(f"{self.log}: the integral path moved the accumulator by {move:+d} after "
                                f"{decision} decision at {before['time_ns']:.1f} ns")

    def close(self):
        """Moves judged, and the net move in DAC codes; fail where none was judged."""
        if self.right == 0:
            raise BenchError(f"{self.log}: the integral path made no move that could be judged")
        first = next(r for r in self.reports if r["enable"])
        return self.right, (self.reports[-1]["acc"] - first["acc"]) / 64.0


def data_rows(log):
    for line in Path(log).read_text(errors="replace").splitlines():
        if line.startswith("No. of Data Rows"):
            return int(line.split(":")[1])
    raise BenchError(f"{log}: ngspice reported no data rows")


def bracket(points, target_hz):
    """Settings measured below the target and above it."""
    below = [key for key, freq in points.items() if freq <= target_hz]
    above = [key for key, freq in points.items() if freq > target_hz]
    return below, above


def adjacent(points, target_hz, what):
    """The nearest setting, once two adjacent settings bracket the target."""
    below, above = bracket(points, target_hz)
    if not below or not above or min(above) - max(below) != 1:
        raise BenchError(f"{what} did not end on adjacent settings around "
                         f"{target_hz / 1e6:.0f} MHz: {points}")
    return min((max(below), min(above)), key=lambda key: abs(points[key] - target_hz))


class RingFit:
    """Ring frequency as a straight line in the tail and fast-port currents.

    Two runs at one decision and two codes give the slope in the tail current,
    and a third run at the other decision gives the fast port's weight.
    """

    def __init__(self, low, high, other):
        self.runs = (low, high, other)
        d_tail = high["itail_ua"] - low["itail_ua"]
        if abs(d_tail) < 1e-3:
            raise BenchError("fit: the two codes gave the same tail current")
        self.slope = (high["freq_hz"] - low["freq_hz"]) / d_tail
        d_fast = other["ifast_ua"] - high["ifast_ua"]
        if abs(d_fast) < 1e-4:
            raise BenchError("fit: the two decisions gave the same fast-port current")
        self.fast_weight = (other["freq_hz"] - high["freq_hz"]) / (self.slope * d_fast)
        self.reference = high
        self.code_slope = d_tail / (high["code"] - low["code"])
        if self.slope <= 0 or self.code_slope <= 0:
            raise BenchError(f"fit: the ring does not speed up with the DAC code "
                             f"({self.slope:.4g} Hz/uA, {self.code_slope:.4g} uA/LSB)")

    def moved(self, run):
        """This fit carried to another band by one early run there.

        At one tail current the ring's gain in Hz/uA scales with its
        frequency, while the DAC's current a code and the fast port's weight
        stay as they are.
        """
        if run.get("decision") != "early":
            raise BenchError("fit: a moved fit needs an early run")
        slope = self.slope * run["freq_hz"] / self.reference["freq_hz"]
        span = self.runs[1]["code"] - self.runs[0]["code"]
        d_tail = self.code_slope * span
        d_fast = self.runs[2]["ifast_ua"] - self.runs[1]["ifast_ua"]
        high = dict(run, code=run["code"] + span, itail_ua=run["itail_ua"] + d_tail,
                    freq_hz=run["freq_hz"] + slope * d_tail)
        other = dict(high, decision="late", ifast_ua=high["ifast_ua"] + d_fast,
                     freq_hz=high["freq_hz"] + slope * self.fast_weight * d_fast)
        return RingFit(run, high, other)

    def control(self, run):
        return run["itail_ua"] + self.fast_weight * run["ifast_ua"]

    def frequency(self, control):
        return self.reference["freq_hz"] + self.slope * (control - self.control(self.reference))

    def code_for(self, target_hz):
        """The code whose frequency, halfway between the two decisions, is the target."""
        fast = 0.5 * (self.runs[1]["ifast_ua"] + self.runs[2]["ifast_ua"])
        control = self.control(self.reference) + (target_hz - self.reference["freq_hz"]) / self.slope
        tail = control - self.fast_weight * fast
        return self.reference["code"] + (tail - self.reference["itail_ua"]) / self.code_slope

    def first_edge_ns(self, code):
        """First divided edge after release at this code, between the two codes' runs."""
        low, high = self.runs[0], self.runs[1]
        share = (code - low["code"]) / (high["code"] - low["code"])
        return low["first_div_ns"] + share * (high["first_div_ns"] - low["first_div_ns"])

    def compared_edge_ns(self, code, index):
        """The divided edge nearest reference edge `index`, with the ring at the
        target from its first divided edge on."""
        first = self.first_edge_ns(code)
        periods = round((self.ref_edge_ns(index) - first) / TREF_NS)
        if periods < 0:
            raise BenchError(f"fit: the first divided edge comes after reference edge {index}")
        return first + periods * TREF_NS

    def ref_edge_ns(self, index):
        """A rising edge of clk_ref in the fit runs, whose reference was not moved."""
        edges = self.reference["ref_edges_ns"]
        if not 0 <= index < len(edges):
            raise BenchError(f"fit: the runs have no reference edge {index}")
        return edges[index]


class LoopDeck:
    def __init__(self, env, processes=3, max_step_ps=MAX_STEP_PS):
        if not VVP.exists():
            raise BenchError(f"{VVP} is missing: run make first")
        self.env = env
        self.cpu = 0.0
        self.processes = processes
        self.max_step_ps = max_step_ps
        self.measured = {}
        self.release_ns = None

    def deck(self, name, title, ref_edges, stop_ns, body):
        env = self.env
        text = COMMON.format(title=title, corner=env["corner"], header=env["header"],
                             netlist=env["netlist"], root=ROOT, vdd=env["vdd"],
                             ref=pwl(reference(ref_edges, stop_ns), env["vdd"]))
        path = env["dir"] / f"{name}.sp"
        path.write_text(text + body)
        return path

    def run(self, paths):
        """Run decks side by side, a few at a time; return their logs."""
        logs = []
        for start in range(0, len(paths), self.processes):
            batch = [(path, path.with_suffix(".log")) for path in paths[start:start + self.processes]]
            self.cpu += run_parallel(batch)
            logs += [log for _, log in batch]
        return logs

    # Band search on static levels

    def search_deck(self, bands, code, periods=BAND_PERIODS, longest_period_ns=2.3):
        """One deck that runs each band in turn at one code."""
        vdd = self.env["vdd"]
        levels = dac_levels(code)
        levels.update({f"band{i}": (bands[0] >> i) & 1 for i in range(5)})
        levels.update({f"range{i}": (DEFAULT_RANGE >> i) & 1 for i in range(2)})
        levels.update({f"kp{i}": (DEFAULT_KP >> i) & 1 for i in range(KP_BITS)})
        levels.update({"p0": 0, "p1": 1, "p2": 0, "p3": 1, "s": 0,
                       "bias_en": 1, "analog_en": 1, "stby": 0, "div_rst": 1, "oe": 1})
        sources = "\n".join(f"v{net} {net} 0 {vdd * level:g}" for net, level in levels.items())
        stop = SEARCH_FROM_NS + longest_period_ns * (periods + 2)
        runs = ""
        for band in bands:
            alters = "".join(f"alter vband{i} dc={vdd * ((band >> i) & 1):g}\n" for i in range(5))
            runs += SEARCH_RUN.format(alters=alters, max_step=SEARCH_STEP_PS, stop=f"{stop:.1f}",
                                      measure_from=SEARCH_FROM_NS, half=vdd / 2, periods=periods,
                                      last=periods + 1, band=band)
        body = nodesets("xana.xcontrol", "xana.xclock", vdd) + SEARCH.format(
            logic_rest=LOGIC_PORTS.split(None, 1)[1], sources=sources, vdd=vdd, runs=runs)
        edges = [FIRST_REF_NS + k * TREF_NS for k in range(3)]
        name = "search_" + "_".join(f"b{band:02d}" for band in bands) + f"_c{code:04d}"
        return self.deck(name, "band search", edges, stop, body)

    def band_frequencies(self, bands):
        """Mid-code frequency of each band, measured once a deck."""
        wanted = [band for band in bands if band not in self.measured]
        if wanted:
            self.measured.update(self.measure_bands(wanted))
        return {band: self.measured[band] for band in bands}

    def measure_bands(self, bands):
        """Bands shared among the processes, each deck running its share in turn."""
        shares = [bands[k::self.processes] for k in range(min(self.processes, len(bands)))]
        logs = self.run([self.search_deck(share, 512) for share in shares])
        found = {}
        for share, log in zip(shares, logs):
            values = read_values(log, "search_freq")
            for band in share:
                if (str(band),) not in values:
                    raise BenchError(f"no frequency of band {band} in {log}")
                found[band] = values[(str(band),)]
                note(f"search: band {band:2d} at mid-code: {found[band] / 1e6:.3f} MHz")
        return found

    def search_band(self, target_hz):
        """Band whose mid-code frequency is nearest the target, bracketed by its neighbour."""
        return self.search_bands([target_hz])[0]

    def search_bands(self, targets_hz):
        """search_band for several targets, whose rounds share their runs.

        Band frequencies grow roughly geometrically with the band code, so the
        second round measures the band that three spread bands point to and
        its neighbour on the target's side. The first three sit in the upper
        half, where the benches' targets lie at every corner.
        """
        measured = dict(self.measured)
        measured.update(self.band_frequencies([16, 24, 30]))
        for _ in range(4):
            wanted = set()
            for target_hz in targets_hz:
                below, above = bracket(measured, target_hz)
                if below and above and min(above) - max(below) == 1:
                    continue
                if below and above:
                    low, high = max(below), min(above)
                else:
                    low, high = (max(below), max(below)) if below else (min(above), min(above))
                if low != high:
                    ratio = (measured[high] / measured[low]) ** (1 / (high - low))
                else:
                    ratio = BAND_RATIO
                exact = low + math.log(target_hz / measured[low]) / math.log(ratio)
                guess = round(exact)
                side = guess + 1 if exact > guess else guess - 1
                more = [b for b in (guess, side) if 0 <= b <= 31 and b not in measured]
                if not more:
                    raise BenchError(f"no band reaches {target_hz / 1e6:.0f} MHz: {measured}")
                wanted.update(more)
            if not wanted:
                break
            measured.update(self.band_frequencies(sorted(wanted)))
        found = []
        for target_hz in targets_hz:
            band = adjacent(measured, target_hz, "band search")
            found.append((band, measured[band]))
        return found

    # Closed-loop decks with the logic

    def cosim(self, plusargs):
        levels = "".join(str(level) for _, _, level in preset_outputs(plusargs))
        items = [str(VVP)] + [f"+{k}={v}" for k, v in plusargs.items()] + [f"+levels={levels}"]
        args = " ".join(f'"{item}"' for item in items)
        return COSIM.format(half=self.env["vdd"] / 2, logic_delay=LOGIC_DELAY_NS, args=args,
                            logic_dac=LOGIC_DAC)

    def release_time(self, plusargs, stop_ns=400):
        """When the logic releases the divider, in ns, from the logic alone."""
        path = self.env["dir"] / "release.sp"
        path.write_text(LOGIC_ONLY.format(
            corner=self.env["corner"], cosim=self.cosim(plusargs), stop=stop_ns,
            ref=pwl(reference(self.ref_edges(stop_ns), stop_ns), self.env["vdd"])))
        log, = self.run([path])
        return release_ns(log)

    def logic_body(self, plusargs, stop_ns, saved, wave, max_step_ps):
        return LOGIC.format(vdd=self.env["vdd"], cosim=self.cosim(plusargs), saved=" ".join(saved),
                            bridges=bridges(preset_outputs(plusargs)),
                            stop=f"{stop_ns:.3f}", max_step=max_step_ps, wave=wave)

    def ref_edges(self, stop_ns, shift_from=None, offset_ns=0.0):
        edges = []
        for k in range(int(stop_ns / TREF_NS) + 2):
            moved = shift_from is not None and k >= shift_from
            edges.append(FIRST_REF_NS + k * TREF_NS + (offset_ns if moved else 0.0))
        return edges

    def fit_deck(self, name, preset, decision, stop_ns):
        """Transistor ring and divider with the logic, the detector held at one decision."""
        level = self.env["vdd"] if decision == "early" else 0
        wave = self.env["dir"] / f"{name}.txt"
        saved = [FIT_PROBES.ref, FIT_PROBES.div, FIT_PROBES.out, FIT_PROBES.early,
                 "v(div_rst)", "i(vsense_itail)", "i(vsense_fast)"]
        body = nodesets("xcontrol", "xclock", self.env["vdd"])
        body += FIT.format(logic=LOGIC_PORTS, links_rest=LINKS.split(None, 2)[2], div_level=level)
        body += "cload clk_out 0 150f\n"
        body += self.logic_body(preset, stop_ns, saved, wave, self.max_step_ps)
        return self.deck(name, "ring fit", self.ref_edges(stop_ns), stop_ns, body), wave

    def fit(self, band, codes, release_guess_ns):
        """Transistor runs at two codes early and one late, measured after release."""
        return self.fits([(band, codes)], release_guess_ns)[0]

    def fits(self, settings, release_guess_ns):
        """fit() of several (band, codes), whose runs go side by side.

        A setting with one code gets one early run, returned alone for
        RingFit.moved.
        """
        stop = release_guess_ns + FIT_FROM_NS + (FIT_PERIODS + 4) * 1.05
        jobs = []
        for band, codes in settings:
            if len(codes) == 1:
                jobs.append((band, codes[0], "early"))
            else:
                jobs += [(band, codes[0], "early"), (band, codes[1], "early"), (band, codes[1], "late")]
        decks = []
        for band, code, decision in jobs:
            preset = {"n": 20, "range": DEFAULT_RANGE, "band": band, "code": code, "kp": DEFAULT_KP, "ki": 5,
                      "lms": 0, "short_hold": SHORTS_CLOSED}
            decks.append(self.fit_deck(f"fit_b{band:02d}_c{code:04d}_{decision}", preset, decision, stop))
        logs = self.run([deck for deck, _ in decks])
        runs = []
        for (band, code, decision), (_, wave), log in zip(jobs, decks, logs):
            run = fit_figures(wave, log, self.env["vdd"])
            run.update(code=code, decision=decision, log=log)
            note(f"fit: band {band} code {code} {decision}: {run['freq_hz'] / 1e6:.4f} MHz, "
                 f"itail {run['itail_ua']:.3f} uA, fast {run['ifast_ua']:.4f} uA, "
                 f"detector early {run['early']:.2f}, first divided edge {run['first_div_ns']:.4f} ns")
            if (run["early"] > 0.5) != (decision == "early"):
                raise BenchError(f"fit: the detector did not hold '{decision}' in {log}")
            runs.append(run)
        found = []
        for _, codes in settings:
            if len(codes) == 1:
                found.append(runs.pop(0))
            else:
                found.append(RingFit(*runs[:3]))
                del runs[:3]
        return found

    def preset(self, target_hz, n_div):
        """Band, code and ring fit for the target, from transistor runs at this corner."""
        (preset, fit), = self.presets([target_hz], n_div)
        return preset, fit

    def presets(self, targets_hz, n_div):
        """preset() for several targets, whose searches and fits share their rounds.

        Each preset takes N = n_div; a later target's preset gives the band and
        code that calibration would write for its own N.
        """
        found = self.search_bands(targets_hz)
        base = {"n": n_div, "range": DEFAULT_RANGE, "band": found[0][0], "code": 512, "kp": DEFAULT_KP, "ki": 5,
                "lms": 0}
        self.release_ns = self.release_time(base)
        guesses = []
        for target_hz, (band, mid_hz) in zip(targets_hz, found):
            guess = 512 + round((target_hz - mid_hz) / DAC_STEP_GUESS_HZ)
            guesses.append(min(max(guess, FIT_HALF_SPAN), 1023 - FIT_HALF_SPAN))
        # Fit the first target in full; carry that fit to the others' bands by one run each
        settings = [(found[0][0], (guesses[0] - FIT_HALF_SPAN, guesses[0] + FIT_HALF_SPAN))]
        settings += [(band, (guess,)) for (band, _), guess in zip(found[1:], guesses[1:])]
        fits = self.fits(settings, self.release_ns)
        fits = fits[:1] + [fits[0].moved(run) for run in fits[1:]]
        presets = []
        for target_hz, (band, _), guess, fit in zip(targets_hz, found, guesses, fits):
            code = round(fit.code_for(target_hz))
            note(f"fit: {fit.slope / 1e3:.2f} kHz/uA, fast-port weight {fit.fast_weight:.4f}, "
                 f"{fit.code_slope * 1e3:.2f} nA/LSB, {target_hz / 1e6:.0f} MHz at code {code}")
            if abs(code - guess) > 2 * FIT_HALF_SPAN:
                raise BenchError(f"the fitted code {code} lies beyond twice the fitted span around {guess}")
            if not 0 <= code <= 1023:
                raise BenchError(f"band {band} does not reach {target_hz / 1e6:.0f} MHz within the DAC")
            presets.append((dict(base, band=band, code=code), fit))
        return presets

    def transistor_deck(self, name, plusargs, stop_ns, shift_from=None, offset_ns=0.0):
        """The whole transistor loop, one step control throughout."""
        wave = self.env["dir"] / f"{name}.txt"
        probes = TRANSISTOR_PROBES
        saved = [probes.ref, probes.div, probes.out, probes.early]
        body = nodesets("xana.xcontrol", "xana.xclock", self.env["vdd"])
        body += TRANSISTORS.format(logic_rest=LOGIC_PORTS.split(None, 1)[1])
        body += self.logic_body(plusargs, stop_ns, saved, wave, self.max_step_ps)
        path = self.deck(name, "transistor loop", self.ref_edges(stop_ns, shift_from, offset_ns),
                         stop_ns, body)
        return path, wave

    def place(self, preset, fit, start_ps):
        """First compared reference edge, and how far to move the reference from it on.

        A short run of the same preset goes as far as the first compared edge
        and shows where the divided edge lands there. The fit runs cannot tell
        it: the ring's start from the clamp can take one ring period more at
        one code than at another.
        """
        first = int((fit.reference["release_ns"] - FIRST_REF_NS) // TREF_NS) + 2
        stop_ns = FIRST_REF_NS + (first + 1.5) * TREF_NS
        log, wave, _, _ = self.transistor_loop("place", preset, stop_ns)
        if release_edge(log) + 1 != first:
            raise BenchError(f"{log}: the divider was released at another edge than in the fit runs")
        probes = TRANSISTOR_PROBES
        import measure
        ref_edges, div_edges = measure.edges(measure.load(wave, [probes.ref, probes.div]), self.env["vdd"])[:2]
        offset_ps = first_divided_offset_ps(ref_edges, div_edges, first)
        shift_ns = (offset_ps - start_ps) / 1e3
        note(f"place: divided edge {offset_ps:.1f} ps from reference edge {first}, "
             f"reference moved by {shift_ns:.3f} ns from there")
        return first, shift_ns

    def transistor_loop(self, *args, **kwargs):
        """The whole transistor loop, stopped as soon as the integral path moves the wrong way."""
        path, wave = self.transistor_deck(*args, **kwargs)
        log = path.with_suffix(".log")
        check = IntegralCheck(log)
        cpu = run_watched(path, log, check.read)
        self.cpu += cpu
        return log, wave, cpu, check

    def place_runs(self, jobs):
        """place() of several (name, preset, start_ps), whose runs go side by side.

        Returns (first, shift_ns, log) for each job.
        """
        first = self.first_compared()
        stop_ns = FIRST_REF_NS + (first + 1.5) * TREF_NS
        decks = [self.transistor_deck(name, preset, stop_ns) for name, preset, _ in jobs]
        logs = self.run_side_by_side([path for path, _ in decks])
        import measure
        placed = []
        probes = TRANSISTOR_PROBES
        for (name, _, start_ps), (_, wave), log in zip(jobs, decks, logs):
            if release_edge(log) + 1 != first:
                raise BenchError(f"{log}: the divider was released at another edge than the logic alone showed")
            ref_edges, div_edges = measure.edges(measure.load(wave, [probes.ref, probes.div]),
                                                 self.env["vdd"])[:2]
            offset_ps = first_divided_offset_ps(ref_edges, div_edges, first)
            shift_ns = (offset_ps - start_ps) / 1e3
            note(f"{name}: divided edge {offset_ps:.1f} ps from reference edge {first}, "
                 f"reference moved by {shift_ns:.3f} ns from there")
            placed.append((first, shift_ns, log))
        return placed

    def first_compared(self):
        """The reference edge after the first divided edge: the first one compared."""
        if self.release_ns is None:
            raise BenchError("the logic's release time is not known yet")
        return int((self.release_ns - FIRST_REF_NS) // TREF_NS) + 2

    def run_side_by_side(self, paths):
        """Run decks all at once, one ngspice each; return their logs."""
        batch = [(path, path.with_suffix(".log")) for path in paths]
        self.cpu += run_parallel(batch)
        return [log for _, log in batch]


def integral_moves(log):
    """Judge every accumulator move of a finished run; raise at a wrong one."""
    check = IntegralCheck(log)
    for line in Path(log).read_text(errors="replace").splitlines():
        check.read(line)
    return check


def fit_figures(wave, log, vdd):
    """Frequency, mean port currents and first divided edge of one fit run."""
    import measure

    time, columns = measure.read_waveform(wave)
    release = release_ns(log) * 1e-9
    ref = measure.crossings(time, measure.pick(columns, FIT_PROBES.ref, wave), vdd)
    out = measure.crossings(time, measure.pick(columns, FIT_PROBES.out, wave), vdd)
    div = measure.crossings(time, measure.pick(columns, FIT_PROBES.div, wave), vdd)
    start = release + FIT_FROM_NS * 1e-9
    edges = out[out >= start]
    if edges.size < FIT_PERIODS + 1:
        raise BenchError(f"{wave}: {edges.size} output edges after {start * 1e9:.1f} ns, "
                         f"need {FIT_PERIODS + 1}")
    edges = edges[:FIT_PERIODS + 1]
    after = div[div > release]
    if after.size == 0:
        raise BenchError(f"{wave}: no divided edge after release")

    # Currents averaged over the same whole periods
    inside = (time >= edges[0]) & (time <= edges[-1])
    span = time[inside][-1] - time[inside][0]

    def mean(name):
        values = measure.pick(columns, name, wave)[inside]
        steps = np.diff(time[inside])
        return float(np.sum(steps * 0.5 * (values[1:] + values[:-1])) / span)

    early = measure.pick(columns, FIT_PROBES.early, wave)[inside]
    return {
        "freq_hz": FIT_PERIODS / (edges[-1] - edges[0]),
        "itail_ua": 1e6 * mean("i(vsense_itail)"),
        "ifast_ua": 1e6 * mean("i(vsense_fast)"),
        "early": float(np.mean(early > vdd / 2)),
        "first_div_ns": float(after[0] * 1e9),
        "release_ns": release * 1e9,
        "ref_edges_ns": [float(edge * 1e9) for edge in ref],
    }
