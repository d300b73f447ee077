"""Closed-loop decks: the analog assembly with the logic in Icarus through d_cosim."""

import math
from pathlib import Path

from common.spice import BenchError, note, read_values, run_ngspice

ROOT = Path(__file__).resolve().parents[2]
VVP = ROOT / "build" / "logic" / "wandl_cosim.vvp"
FREF = 50e6
TREF_NS = 1e9 / FREF
REF_EDGE_NS = 0.2
FIRST_REF_NS = 5.0
SEARCH_FROM_NS = 34
BAND_PERIODS = 6
BAND_RATIO = 1.03
DAC_STEP_GUESS_HZ = 80e3

PORTS = ("ref_clk clk_out clk_ref_l div_clk_l early_l "
         "code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 "
         "band0 band1 band2 band3 band4 p0 p1 p2 p3 s kp0 kp1 "
         "analog_en stby wake run div_rst oe vdd 0")

COMMON = """\
* WANDL {title} at {corner}
.include {header}
.include {netlist}
.include {root}/analog/wandl_analog.spice
.option method=trap rshunt=1e12 klu

vdd vdd 0 {vdd}
vref refsrc 0 {ref}
rref refsrc ref_clk 50
xana {ports} wandl_analog
cload clk_out 0 150f
"""

# Static logic levels for the search: the ring runs, the divider is held,
# and the DAC filter opens 20 ns after the release, as the logic does
SEARCH = """\
{sources}
vwake wake 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
vrun run 0 pwl(0 0 10n 0 10.1n {vdd})

.control
set num_threads=1
tran 10p {stop}n 0 10p
meas tran tfirst when v(clk_out)={half} rise=1 td={measure_from}n
meas tran tlast when v(clk_out)={half} rise={last} td={measure_from}n
let freq = {periods} / (tlast - tfirst)
echo "search_freq $&freq"
.endc
.end
"""

LOGIC = """\
abridge [clk_ref_l div_clk_l early_l] [lclk_ref ldiv_clk learly] threshold
.model threshold adc_bridge(in_low={half} in_high={half} rise_delay=1p fall_delay=1p)
alogic [lclk_ref ldiv_clk learly]
+ [lc9 lc8 lc7 lc6 lc5 lc4 lc3 lc2 lc1 lc0 lb4 lb3 lb2 lb1 lb0 lp3 lp2 lp1 lp0 ls lk1 lk0
+  len lstby lwake lrun ldivrst loe] wandl
.model wandl d_cosim simulation="ivlng" sim_args=[{args}]
* Bias, DAC and replica run from the start, as preset voltages: the bench
* holds the analog enable on and the logic's own enable is ORed in
vpreset preset 0 {vdd}
apreset [preset] [lpreset] threshold
aenable [len lpreset] lenable enable_or
.model enable_or d_or(rise_delay=1p fall_delay=1p)
adrive [lc9 lc8 lc7 lc6 lc5 lc4 lc3 lc2 lc1 lc0 lb4 lb3 lb2 lb1 lb0 lp3 lp2 lp1 lp0 ls lk1 lk0
+  lenable lstby lwake lrun ldivrst loe]
+ [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 band4 band3 band2 band1 band0
+  p3 p2 p1 p0 s kp1 kp0 analog_en stby wake run div_rst oe] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* Breakpoints every 20 ps in the measured window: ngspice restarts at a tenth
* of the interval after each one, which gives 200 or more points a ring period
vfine fine 0 pulse(0 1 {fine_from}n 20p 20p 20p 80p)
rfine fine 0 1k

.control
set num_threads=1
save v(xana.clk_ref) v(xana.div_clk) v(clk_out) v(xana.early)
tran 20p {stop}n 0 {max_step}p
set wr_singlescale
set wr_vecnames
wrdata {wave} v(xana.clk_ref) v(xana.div_clk) v(clk_out) v(xana.early)
rusage totiter accept
.endc
.end
"""


def reference(edges_ns, stop_ns):
    """Points of the 50 MHz reference with 200 ps edges, rising at the given times."""
    points = [(0.0, 0.0)]
    for rise in edges_ns:
        fall = rise + TREF_NS / 2
        for time, level in ((rise, 0.0), (rise + REF_EDGE_NS, 1.0), (fall, 1.0),
                            (fall + REF_EDGE_NS, 0.0)):
            if points[-1][0] < time < stop_ns:
                points.append((time, level))
    return points


def pwl(points, vdd):
    return "pwl(" + " ".join(f"{t:.4f}n {level * vdd:g}" for t, level in points) + ")"


def release_edge(log):
    """Index of the first reference edge after the logic released the divider."""
    for line in Path(log).read_text(errors="replace").splitlines():
        if "divider released at" in line:
            picoseconds = float(line.split("divider released at")[1].split()[0])
            return int((picoseconds / 1e3 - FIRST_REF_NS) // TREF_NS) + 1
    raise BenchError(f"{log}: the logic never released the divider")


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


class LoopDeck:
    def __init__(self, env):
        if not VVP.exists():
            raise BenchError(f"{VVP} is missing: run make first")
        self.env = env
        self.cpu = 0.0

    def deck(self, name, title, ref_edges, stop_ns, body):
        env = self.env
        text = COMMON.format(title=title, corner=env["corner"], header=env["header"],
                             netlist=env["netlist"], root=ROOT, vdd=env["vdd"],
                             ref=pwl(reference(ref_edges, stop_ns), env["vdd"]), ports=PORTS)
        path = env["dir"] / f"{name}.sp"
        path.write_text(text + body)
        return path

    def run(self, path):
        log = path.with_suffix(".log")
        cpu = run_ngspice(path, log)
        self.cpu += cpu
        return log, cpu

    def frequency(self, band, code, periods=16, longest_period_ns=1.3):
        """clk_out with static codes, the divider held and the reference running."""
        vdd = self.env["vdd"]
        levels = {f"code{i}": (code >> i) & 1 for i in range(10)}
        levels.update({f"band{i}": (band >> i) & 1 for i in range(5)})
        levels.update({"p0": 0, "p1": 1, "p2": 0, "p3": 1, "s": 0, "kp0": 0, "kp1": 0,
                       "analog_en": 1, "stby": 0, "div_rst": 1, "oe": 1})
        sources = "\n".join(f"v{net} {net} 0 {vdd * level:g}" for net, level in levels.items())
        stop = SEARCH_FROM_NS + longest_period_ns * (periods + 2)
        body = SEARCH.format(sources=sources, vdd=vdd, half=vdd / 2, stop=f"{stop:.1f}",
                             measure_from=SEARCH_FROM_NS, periods=periods, last=periods + 1)
        edges = [FIRST_REF_NS + k * TREF_NS for k in range(3)]
        name = f"search_b{band:02d}_c{code:04d}_p{periods}"
        log, _ = self.run(self.deck(name, "band search", edges, stop, body))
        values = read_values(log, "search_freq")
        if () not in values:
            raise BenchError(f"no frequency in {log}")
        note(f"search: band {band:2d} code {code:4d}: {values[()] / 1e6:.4f} MHz")
        return values[()]

    def search(self, target_hz):
        """Band nearest the target at mid-code, then the code, by secant steps.

        Band frequencies grow roughly geometrically with the band code, and
        the DAC roughly linearly with its code, so each guess interpolates
        the last two measurements and the search ends on a bracketing pair.
        """
        measured = {16: self.frequency(16, 512, BAND_PERIODS, 2.3)}
        band = 16 + round(math.log(target_hz / measured[16]) / math.log(BAND_RATIO))
        band = min(max(band, 0), 31)
        for _ in range(6):
            if band in measured:
                break
            measured[band] = self.frequency(band, 512, BAND_PERIODS, 2.3)
            below, above = bracket(measured, target_hz)
            if below and above and min(above) - max(below) == 1:
                break
            if below and above:
                low, high = max(below), min(above)
                ratio = (measured[high] / measured[low]) ** (1 / (high - low))
                band = low + round(math.log(target_hz / measured[low]) / math.log(ratio))
                band = min(max(band, low + 1), high - 1)
            else:
                nearest = max(below) if below else min(above)
                band = nearest + (1 if below else -1)
                if not 0 <= band <= 31:
                    raise BenchError(f"no band reaches {target_hz / 1e6:.0f} MHz")
        band = adjacent(measured, target_hz, "band search")

        points = {512: self.frequency(band, 512)}
        code = 512 + round((target_hz - points[512]) / DAC_STEP_GUESS_HZ)
        for _ in range(6):
            code = min(max(code, 0), 1023)
            if code in points:
                break
            points[code] = self.frequency(band, code)
            below, above = bracket(points, target_hz)
            if below and above:
                low, high = max(below), min(above)
                if high - low <= 1:
                    break
                slope = (points[high] - points[low]) / (high - low)
                code = min(max(low + round((target_hz - points[low]) / slope), low + 1), high - 1)
            else:
                ends = sorted(points)
                slope = (points[ends[-1]] - points[ends[0]]) / max(ends[-1] - ends[0], 1)
                slope = slope if slope > 0 else DAC_STEP_GUESS_HZ
                nearest = min(points, key=lambda c: abs(points[c] - target_hz))
                code = nearest + round((target_hz - points[nearest]) / slope)
                code = max(code, max(below) + 1) if below else min(code, min(above) - 1)
                if not 0 <= code <= 1023:
                    raise BenchError(f"band {band} does not reach {target_hz / 1e6:.0f} MHz within the DAC")
        code = adjacent(points, target_hz, f"code search in band {band}")
        return band, code, points[code]

    def closed_loop(self, name, plusargs, cycles, fine_cycles, shift_from=None, offset_ns=0.0,
                    max_step_ps=20):
        """Run the loop; reference edges from index shift_from on move by offset_ns."""
        stop_ns = FIRST_REF_NS + cycles * TREF_NS
        edges = []
        for k in range(int(stop_ns / TREF_NS) + 2):
            moved = shift_from is not None and k >= shift_from
            edges.append(FIRST_REF_NS + k * TREF_NS + (offset_ns if moved else 0.0))
        wave = self.env["dir"] / f"{name}.txt"
        args = " ".join(f'"{item}"' for item in [str(VVP)] + [f"+{k}={v}" for k, v in plusargs.items()])
        fine_from = stop_ns - fine_cycles * TREF_NS if fine_cycles else stop_ns + 100
        body = LOGIC.format(half=self.env["vdd"] / 2, vdd=self.env["vdd"], args=args,
                            fine_from=fine_from, stop=stop_ns, max_step=max_step_ps, wave=wave)
        log, cpu = self.run(self.deck(name, "closed loop", edges, stop_ns, body))
        return log, wave, cpu
