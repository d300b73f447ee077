#!/usr/bin/env python3
"""Model bench: block models fitted at the corner, the model loop, and the random-jitter estimate."""

import importlib.util
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "bench" / "model"))
sys.path.insert(0, str(ROOT / "tools"))
from common.loopdeck import nodesets  # noqa: E402
from common.spice import BenchError, environment, note, read_values, run_parallel  # noqa: E402
import cells  # noqa: E402
import fits  # noqa: E402
import jitter  # noqa: E402

# The logic bench's Icarus runner, which also runs the model loop
_SPEC = importlib.util.spec_from_file_location("logic_run", ROOT / "bench" / "logic" / "run.py")
logic_run = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(logic_run)
import measure  # noqa: E402

TARGET_HZ = 1000e6
FREF = 50e6
BANDWIDTH_TARGET_HZ = 2e6
# prop_path's step at each kp, in units of its step at kp = 0
KP_STEPS = tuple(weight / 5 for weight in (5, 7, 10, 14, 20, 28, 40, 56))

# The accumulator takes a decision on the falling edge of its cycle, and the
# crossing applies its code at the third reload after that, so the code's
# first effect on the phase is four cycles after the decision
INTEGRAL_DELAY = 4
INTEGRAL_SHARE = 2.0 ** -5
BAND_LIMITS_HZ = (10e3, 25e6)

# A phase error of a whole ring period at the detector is a lost lock
SIGMA_LIMIT_S = 1 / TARGET_HZ

# Ring runs: the ring starts at 2 ns and is measured from 12 ns, once the
# replica has settled
RUN_AT_NS = 2.0
MEASURE_FROM_NS = 12.0
SEARCH_STEP_PS = 20
SEARCH_PERIODS = 4
# Bands 0 and 4 anchor the ring model's fit near 600 MHz
SEARCH_BANDS = (0, 4, 12, 20, 28)
DAC_STEP_GUESS_HZ = 66e3
STEP_PS = 5
FIT_PERIODS = 8
FIT_HALF_SPAN = 32
NUDGE_UA = 5.0
# vbp is held at its level in the upper-code run and raised by this much; a
# current pulled from vbp would meet the replica filter's 40 to 53 MOhm, and
# 5 uA drove vbp to -0.43 V at ff_cold
VBP_STEP_V = 0.01
# Range 0 at band 0, against range 1 there, scales the ring model's lower
# range for the Ns that range 1 does not reach inside the DAC (N = 12 at ff_cold)
LOW_RANGE = 0
LOW_RANGE_BAND = 0
# Range 0 does not follow range 1 scaled, so its bottom and top bands place
# its bands for the choice of range
LOW_RANGE_BANDS = (0, 31)

# Curves and lags run at the loop decks' step, so that they compare with the
# transistor loop
CURVE_STEP_PS = 10
CURVE_CODES = (256, 512, 768)
CURVE_SWITCH_NS = (20.0, 32.0)
CURVE_SETTLE_NS = 4.0
CURVE_STOP_NS = 44.0
# Bands of these N, and their neighbours, get measured curves
CURVE_NS = (12, 16, 19, 20)
TABLE_NS = (12, 16, 19, 20)
# Rounds of neighbours added where the nearest measured band is at the edge
CURVE_ROUNDS = 4
STEP_FROM_N, STEP_TO_N = 16, 20

# Band step from N = 16's band to N = 20's at code 512
BAND_SWITCH_NS = 20.0
BAND_STOP_NS = 60.0
# Filter shorts open, then a DAC step of 128 codes, then early to late
SHORT_OPEN_NS = 18.0
CODE_SWITCH_NS = 32.0
FAST_SWITCH_NS = 50.0
LAG_STOP_NS = 66.0
CODE_STEP_HALF = 64
# Time constants a path may take in the model
TERMS = 3
# The ring still creeps after its start, so the level before the shorts
# open comes from the last few periods
SHORT_BEFORE_NS = 10.0
SHORT_BEFORE_PERIODS = 3

# Kicks: 20 in one run, alternately on op0 and on0, each settling for two
# periods and fitted over three before and three after
KICKS = 20
KICK_CHARGE = 0.4e-15
KICK_WIDTH_PS = 20
KICK_SPACING_PERIODS = 5
SETTLE_PERIODS = 2
WINDOW_PERIODS = 3
ISF_HARMONICS = 3
KICK_SHARE_LIMIT = 0.01

# Noise: the ring frozen at 12 phases, spectra from 1 kHz to 100 MHz
PHASES = 12

# Detector input ramps for the switching points, 200 ns each
SWEEP_RAMP_NS = 200
SWEEP_STEP_PS = 100
NOISE_SWEEP = "dec 10 1k 100meg"
STAGES = 3
PROCESSES = 2

HEADER = """\
* WANDL model bench: {title} at {corner}
.include {header}
.include {netlist}
.option method=trap rshunt=1e12{solver}

vdd vdd 0 {vdd}
"""

CONTROL = """\
.control
set num_threads=1
{body}
.endc
.end
"""


class Bench:
    def __init__(self, env, processes=PROCESSES, side=True):
        self.env = env
        self.vdd = env["vdd"]
        self.cpu = 0.0
        self.processes = processes
        self.side = side

    def run(self, decks):
        """Run decks at most `processes` at a time, as side runs unless told otherwise; return their logs."""
        logs = []
        for start in range(0, len(decks), self.processes):
            batch = [(deck, deck.with_suffix(".log")) for deck in decks[start:start + self.processes]]
            self.cpu += run_parallel(batch, side=self.side)
            logs += [log for _, log in batch]
        return logs

    def write(self, name, title, body, control, klu=True):
        env = self.env
        text = HEADER.format(title=title, corner=env["corner"], header=env["header"], netlist=env["netlist"],
                             vdd=self.vdd, solver=" klu" if klu else "")
        path = env["dir"] / f"{name}.sp"
        path.write_text(text + body + "\n" + CONTROL.format(body=control))
        return path

    def logic(self, levels, run_pwl=True):
        """Static logic levels, each from a source through a kit buffer."""
        lines = []
        for net, level in levels.items():
            if net == "run" and run_pwl:
                lines.append(f"vs_run s_run 0 pwl(0 0 {RUN_AT_NS}n 0 {RUN_AT_NS + 0.1}n {self.vdd})")
            else:
                lines.append(f"vs_{net} s_{net} 0 {self.vdd * level:g}")
            lines.append(cells.kit_buffer(f"b_{net}", f"s_{net}", net))
        return "\n".join(lines)

    # Oscillator

    def oscillator(self):
        """Ring with its bias, DAC, replica, proportional path and both d2s copies.

        The d2s outputs drive kit buffers in place of the prescaler and
        out_buffer, whose switching would cost 40% more CPU and does not reach
        the ring through the d2s input capacitors.
        """
        return "\n".join([
            cells.bias("en", "stby", "ibias_dac", "ibias_rep", "ibias_prop"),
            cells.idac("en", "wake", "ibias_dac", "itail_dac"),
            "vsense_itail itail itail_dac 0",
            cells.ring_core("itail", "fast", "vbp", "run"),
            cells.replica_bias("wake", "en", "ibias_rep", "vbp"),
            cells.prop_path("early", "late", "kp0", "kp1", "kp2", "ibias_prop", "fast_prop"),
            "vsense_fast fast fast_prop 0",
            "cw_itail itail 0 20f",
            "cw_fast fast 0 10f",
            "cw_vbp vbp 0 20f",
            cells.converters("ckdiv", "ckout"),
            "cw_ckdiv ckdiv 0 5f",
            "cw_ckout ckout 0 5f",
            cells.kit_buffer("loaddiv", "ckdiv", "ckdiv_next"),
            cells.kit_buffer("loadout", "ckout", "ckout_next"),
            # Start the converters' inputs at their stopped level and the bias gates
            # inside their range, as in the loop decks. The xhigh_po model's body
            # resistance turns negative beyond 2.7 kV across the bias filter's 1000
            # squares, so a tuning run at tt settled with vpf at 4.7e8 V, vp at -0.75 V
            # and 1.59 mA in itail, the resistor's 0.94 mA leaving vpf through rshunt.
            nodesets(cells.CONTROL, cells.CLOCK, self.vdd, ring=cells.RING, replica="xrep").rstrip(),
        ])

    def levels(self, band, code, decision, range_code=cells.RANGE):
        levels = dict(cells.dac_levels(code))
        levels.update(cells.band_levels(band, range_code))
        levels.update({"en": 1, "stby": 0, "wake": 0, "run": 1, "kp0": 0, "kp1": 0, "kp2": 0,
                       "early": int(decision == "early"), "late": int(decision == "late")})
        return levels

    def ring_runs(self, name, title, runs, step_ps, stop_ns, extra=""):
        """One deck of ring runs; each run is (tag, band, code, decision, range)."""
        first = runs[0]
        body = self.logic(self.levels(*first[1:4])) + "\n" + self.oscillator() + "\n" + extra
        saved = "v(op0) v(on0) i(vsense_itail) i(vsense_fast) v(vbp) "
        saved += " ".join(f"v({node})" for node in cells.START_NODES)
        control = []
        waves = []
        for tag, band, code, decision, range_code in runs:
            for net, level in self.levels(band, code, decision, range_code).items():
                if net != "run":
                    control.append(f"alter vs_{net} dc = {self.vdd * level:g}")
            wave = self.env["dir"] / f"{name}_{tag}.txt"
            control += [f"tran {step_ps}p {stop_ns:.3f}n 0 {step_ps}p", "set wr_singlescale", "set wr_vecnames",
                        f"wrdata {wave} {saved}", "destroy all"]
            waves.append(wave)
        return self.write(name, title, body, "\n".join(control)), waves

    def logic_steps(self, levels, changes):
        """Logic levels that change at given times, each from a source through a kit buffer."""
        lines = []
        for net, level in levels.items():
            moves = [(at, step[net]) for at, step in changes if net in step and step[net] != level]
            if net == "run":
                moves = [(RUN_AT_NS, 1)]
                level = 0
            if moves:
                points = [f"0 {self.vdd * level:g}"]
                for at, new in moves:
                    points += [f"{at:g}n {self.vdd * level:g}", f"{at + 0.1:g}n {self.vdd * new:g}"]
                    level = new
                lines.append(f"vs_{net} s_{net} 0 pwl({' '.join(points)})")
            else:
                lines.append(f"vs_{net} s_{net} 0 {self.vdd * level:g}")
            lines.append(cells.kit_buffer(f"b_{net}", f"s_{net}", net))
        return "\n".join(lines)

    def step_run(self, name, title, levels, changes, stop_ns, probes):
        """One run from an operating point at `levels`, with `changes` as (time, levels) during it."""
        body = self.logic_steps(levels, changes) + "\n" + self.oscillator()
        saved = "v(op0) v(on0) " + " ".join(probes) + " "
        saved += " ".join(f"v({node})" for node in cells.START_NODES)
        wave = self.env["dir"] / f"{name}.txt"
        control = [f"tran {CURVE_STEP_PS}p {stop_ns:.3f}n 0 {CURVE_STEP_PS}p", "set wr_singlescale",
                   "set wr_vecnames", f"wrdata {wave} {saved}"]
        return self.write(name, title, body, "\n".join(control)), wave

    def curve_run(self, range_code, band):
        """One band at each curve code in turn, the code stepped within the run."""
        levels = self.levels(band, CURVE_CODES[0], "early", range_code)
        changes = [(at, cells.dac_levels(code)) for at, code in zip(CURVE_SWITCH_NS, CURVE_CODES[1:])]
        return self.step_run(f"curve_r{range_code}_b{band:02d}", "tuning curve", levels, changes,
                             CURVE_STOP_NS, [])

    def curves(self, wanted):
        """Frequency at each curve code of every (range, band), decision early."""
        runs = [(key, *self.curve_run(*key)) for key in wanted]
        self.run([deck for _, deck, _ in runs])
        found = {}
        windows = list(zip((MEASURE_FROM_NS,) + tuple(at + CURVE_SETTLE_NS for at in CURVE_SWITCH_NS),
                           CURVE_SWITCH_NS + (CURVE_STOP_NS,)))
        for key, _, wave in runs:
            time, columns = measure.read_waveform(wave)
            check_start(wave, columns, self.vdd)
            edges = fits.rising_edges(time, measure.pick(columns, "v(op0)", wave)
                                      - measure.pick(columns, "v(on0)", wave))
            found[key] = [fits.window_frequency(edges, start * 1e-9, stop * 1e-9) for start, stop in windows]
            note(f"model: range {key[0]} band {key[1]:2d}: "
                 + ", ".join(f"{f / 1e6:.3f} MHz at {code}" for code, f in zip(CURVE_CODES, found[key])))
        return found

    def lag_runs(self, range_code, band_from, band_to, band, code):
        """A band step at code 512, and a run where the shorts open, the code steps and the decision turns."""
        band_deck, band_wave = self.step_run(
            "lag_band", "band step", self.levels(band_from, 512, "early", range_code),
            [(BAND_SWITCH_NS, cells.band_levels(band_to, range_code))], BAND_STOP_NS,
            [f"v(band{bit})" for bit in range(5)])
        low = min(max(code - CODE_STEP_HALF, 0), (1 << cells.DAC_BITS) - 1 - 2 * CODE_STEP_HALF)
        levels = self.levels(band, low, "early", range_code)
        levels["wake"] = 1
        changes = [(SHORT_OPEN_NS, {"wake": 0}),
                   (CODE_SWITCH_NS, cells.dac_levels(low + 2 * CODE_STEP_HALF)),
                   (FAST_SWITCH_NS, {"early": 0, "late": 1})]
        probes = ["v(wake)", "v(late)", "i(vsense_itail)", "i(vsense_fast)", "v(vbp)",
                  f"v({cells.RING_INNER['fref']})", f"v({cells.RING_INNER['nref']})"]
        probes += [f"v({net})" for net in cells.dac_levels(0)]
        path_deck, path_wave = self.step_run("lag_paths", "shorts, code and decision steps", levels, changes,
                                             LAG_STOP_NS, probes)
        self.run([band_deck, path_deck])
        return band_wave, path_wave, (low, low + 2 * CODE_STEP_HALF)

    def ring_figures(self, wave):
        time, columns = measure.read_waveform(wave)
        check_start(wave, columns, self.vdd)
        difference = measure.pick(columns, "v(op0)", wave) - measure.pick(columns, "v(on0)", wave)
        freq, start, stop = jitter.frequency_after(time, difference, MEASURE_FROM_NS * 1e-9)
        figures = {"freq": freq}
        for key, name in (("itail", "i(vsense_itail)"), ("ifast", "i(vsense_fast)"), ("vbp", "v(vbp)")):
            figures[key] = jitter.mean_between(time, measure.pick(columns, name, wave), start, stop)
        return figures

    def search(self):
        """Band and code near the target, from the ring's frequency at mid-code."""
        stop = MEASURE_FROM_NS + 2.4 * (SEARCH_PERIODS + 2)
        measured = {}

        def measure_bands(bands):
            decks = []
            for part in range(self.processes):
                chosen = bands[part::self.processes]
                if chosen:
                    runs = [(f"b{band:02d}", band, 512, "early", cells.RANGE) for band in chosen]
                    decks.append((chosen, *self.ring_runs(f"search{len(measured)}_{part}", "band search", runs,
                                                          SEARCH_STEP_PS, stop)))
            self.run([deck for _, deck, _ in decks])
            for chosen, _, waves in decks:
                for band, wave in zip(chosen, waves):
                    measured[band] = self.ring_figures(wave)["freq"]
                    note(f"model: band {band:2d} at code 512: {measured[band] / 1e6:.2f} MHz")

        measure_bands(list(SEARCH_BANDS))
        deck, waves = self.ring_runs("search_low_range", "lower range", [
            (f"r{LOW_RANGE}b{band:02d}", band, 512, "early", LOW_RANGE) for band in LOW_RANGE_BANDS],
            SEARCH_STEP_PS, stop)
        self.run([deck])
        self.low_range = {band: self.ring_figures(wave)["freq"] for band, wave in zip(LOW_RANGE_BANDS, waves)}
        self.low_range_ratio = self.low_range[LOW_RANGE_BAND] / measured[LOW_RANGE_BAND]
        for band, freq in self.low_range.items():
            note(f"model: band {band} at code 512 in range {LOW_RANGE}: {freq / 1e6:.2f} MHz")
        note(f"model: band {LOW_RANGE_BAND} of range {LOW_RANGE} runs at {self.low_range_ratio:.4f} of range "
             f"{cells.RANGE}")
        for _ in range(3):
            below = [b for b, f in measured.items() if f <= TARGET_HZ]
            above = [b for b, f in measured.items() if f > TARGET_HZ]
            if below and above and min(above) - max(below) == 1:
                break
            low = max(below) if below else min(above)
            high = min(above) if above else max(below)
            if low != high:
                ratio = (measured[high] / measured[low]) ** (1 / (high - low))
            else:
                ratio = 1.03
            guess = low + round(math.log(TARGET_HZ / measured[low]) / math.log(ratio))
            wanted = [b for b in (guess - 1, guess, guess + 1) if 0 <= b < cells.BANDS and b not in measured]
            if not wanted:
                break
            measure_bands(wanted)
        self.measured = dict(measured)
        band = min(measured, key=lambda b: abs(measured[b] - TARGET_HZ))
        code = 512 + round((TARGET_HZ - measured[band]) / DAC_STEP_GUESS_HZ)
        code = min(max(code, FIT_HALF_SPAN), (1 << cells.DAC_BITS) - 1 - FIT_HALF_SPAN)
        note(f"model: band {band} chosen, code guess {code}")
        return band, code

    def tuning(self, band, code, held=True):
        """Tuning gains from three short runs, two codes and both decisions, and with
        `held` the gains in vbp and the tail mirror from three more."""
        low, high = code - FIT_HALF_SPAN, code + FIT_HALF_SPAN
        runs = [("low", band, low, "early", cells.RANGE), ("high", band, high, "early", cells.RANGE),
                ("late", band, high, "late", cells.RANGE)]
        stop = MEASURE_FROM_NS + 1.1 * (FIT_PERIODS + 2)

        # One deck a run, each from its own operating point
        decks = [self.ring_runs(f"tuning_{run[0]}", "tuning gain", [run], STEP_PS, stop) for run in runs]
        self.run([deck for deck, _ in decks])
        waves = [wave for _, deck_waves in decks for wave in deck_waves]
        figures = {tag: self.ring_figures(wave) for (tag, *_), wave in zip(runs, waves)}

        # Only the random-jitter estimate needs the held runs
        gain = {}
        if held:
            gain.update(self.held_gains(band, high, figures, stop))
        for tag, run in figures.items():
            note(f"model: {tag}: {run['freq'] / 1e6:.4f} MHz, itail {run['itail'] * 1e6:.3f} uA, "
                 f"fast {run['ifast'] * 1e6:.4f} uA, vbp {run['vbp']:.5f} V")
        gain["lsb_hz"] = (figures["high"]["freq"] - figures["low"]["freq"]) / (high - low)
        gain["hz_per_a"] = ((figures["high"]["freq"] - figures["low"]["freq"])
                            / (figures["high"]["itail"] - figures["low"]["itail"]))
        gain["fast_hz_per_a"] = ((figures["late"]["freq"] - figures["high"]["freq"])
                                 / (figures["late"]["ifast"] - figures["high"]["ifast"]))
        step = figures["late"]["freq"] - figures["high"]["freq"]
        if gain["lsb_hz"] <= 0 or gain["hz_per_a"] <= 0:
            raise BenchError(f"the ring does not speed up with the DAC code ({gain['lsb_hz']:.4g} Hz a code)")
        if step <= 0:
            raise BenchError(f"the ring runs {-step / 1e3:.1f} kHz slower after late than after early")

        # Proportional step of one decision about the middle of early and late
        gain["beta_s"] = 0.5 * step / figures["high"]["freq"] / FREF
        gain["code"] = high + round((TARGET_HZ - figures["high"]["freq"] - 0.5 * step) / gain["lsb_hz"])
        gain["code"] = min(max(gain["code"], 0), (1 << cells.DAC_BITS) - 1)
        gain["expected_hz"] = figures["high"]["freq"] + gain["lsb_hz"] * (gain["code"] - high)
        return gain

    def held_gains(self, band, high, figures, stop):
        """Gains in vbp and in the tail mirror, with vbp held at its level in the high run.

        vbp is raised for its own gain, and current goes into nref for the tail
        mirror's, where the replica, which sees only itail, must stay out.
        """
        held = []
        for tag, raise_v, nudge in (("held", 0.0, 0.0), ("raised", VBP_STEP_V, 0.0), ("mirror", 0.0, NUDGE_UA)):
            extra = (f"vhold_vbp vbp 0 dc {figures['high']['vbp'] + raise_v:.6f}\n"
                     f"inudge_nref 0 {cells.RING_INNER['nref']} dc {nudge * 1e-6:g}")
            held.append((tag, self.ring_runs(f"tuning_{tag}", "held vbp gains",
                                             [(tag, band, high, "early", cells.RANGE)], STEP_PS, stop, extra)))
        self.run([deck for _, (deck, _) in held])
        for tag, (_, (wave,)) in held:
            figures[tag] = self.ring_figures(wave)
        gain = {}
        gain["vbp_hz_per_v"] = ((figures["raised"]["freq"] - figures["held"]["freq"])
                                / (figures["raised"]["vbp"] - figures["held"]["vbp"]))
        gain["mirror_hz_per_a"] = (figures["mirror"]["freq"] - figures["held"]["freq"]) / (NUDGE_UA * 1e-6)
        if abs(figures["raised"]["vbp"] - figures["held"]["vbp"] - VBP_STEP_V) > 0.01 * VBP_STEP_V:
            raise BenchError("the held vbp did not rise by its step")
        if gain["mirror_hz_per_a"] <= 0:
            raise BenchError(f"the ring does not speed up with current into nref "
                             f"({gain['mirror_hz_per_a'] / 1e12:.4g} MHz/uA)")
        if abs(figures["mirror"]["itail"] - figures["held"]["itail"]) > 0.01 * NUDGE_UA * 1e-6:
            raise BenchError("the nref nudge moved itail, so it does not reach the tail mirror alone")
        return gain

    # Impulse sensitivity

    def kicks(self, period):
        kicks = []
        spacing = (KICK_SPACING_PERIODS + 1.0 / KICKS) * period
        first = MEASURE_FROM_NS * 1e-9 + (WINDOW_PERIODS + 1) * period
        for index in range(KICKS):
            node = "op0" if index % 2 == 0 else "on0"
            kicks.append(jitter.Kick(first + index * spacing, KICK_CHARGE, node))
        return kicks

    def kick_sources(self, kicks):
        width = KICK_WIDTH_PS * 1e-12
        peak = 2 * KICK_CHARGE / width
        lines = []
        for node in ("op0", "on0"):
            points = ["0 0"]
            for kick in kicks:
                if kick.node == node:
                    start = kick.center - width / 2
                    points += [f"{start:.6e} 0", f"{kick.center:.6e} {peak:.6e}", f"{start + width:.6e} 0"]
            lines.append(f"ikick_{node} 0 {node} pwl({' '.join(points)})")
        return "\n".join(lines)

    def isf_run(self, band, code, period):
        kicks = self.kicks(period)
        stop = (kicks[-1].center + (SETTLE_PERIODS + WINDOW_PERIODS + 1) * period) * 1e9
        saved = " ".join(f"v({node})" for node in cells.RING_OUTPUTS)
        saved += " " + " ".join(f"v({node})" for node in cells.RING_INNER.values()) + " v(vbp) v(itail) v(fast)"
        saved += " " + " ".join(f"v({node})" for node in cells.START_NODES)
        wave = self.env["dir"] / "isf.txt"
        body = (self.logic(self.levels(band, code, "early")) + "\n" + self.oscillator() + "\n"
                + self.kick_sources(kicks))
        control = f"tran {STEP_PS}p {stop:.3f}n 0 {STEP_PS}p\nset wr_singlescale\nset wr_vecnames\nwrdata {wave} {saved}"
        return self.write("isf", "impulse sensitivity", body, control), wave, kicks

    # Noise

    def holds(self, nodes):
        return "\n".join(f"vh_{name} {node} 0 dc 0" for name, node in nodes)

    def noise_control(self, steps):
        """Control lines for (alters, output, source, wave, spectrum) steps, one noise run each."""
        lines = []
        for index, (alters, output, source, wave, spectrum) in enumerate(steps):
            lines += [f"alter {target} = {value:.6g}" for target, value in alters]
            lines += [f"noise {output} {source} {NOISE_SWEEP}", f"setplot noise{2 * index + 1}",
                      "set wr_singlescale", "set wr_vecnames", f"wrdata {wave} {spectrum}"]
        return "\n".join(lines)

    def noise_decks(self, band, code, states, means):
        """Frozen ring at every phase, the tail chain, the fast port and the replica."""
        outputs = [(node, node) for node in cells.RING_OUTPUTS]
        base = self.logic(self.levels(band, code, "early"), run_pwl=False) + "\n" + self.oscillator() + "\n"

        # Hold the ring's outputs and its bias nodes, so only its own devices are seen
        held = outputs + [(name, node) for name, node in cells.RING_INNER.items()] + [("vbp", "vbp")]
        body = base + self.holds(held) + "\n"
        body += "hs_op0 s_op0 0 vh_op0 1\nhs_on0 s_on0 0 vh_on0 1\niprobe 0 itail dc 0 ac 1\n"
        steps, waves = [], []
        for index, state in enumerate(states):
            alters = [(f"vh_{name} dc", state[name]) for name, _ in outputs]
            alters += [(f"vh_{name} dc", means[name]) for name in list(cells.RING_INNER) + ["vbp"]]
            for node in ("op0", "on0"):
                wave = self.env["dir"] / f"noise_ring_{index:02d}_{node}.txt"
                steps.append((alters if node == "op0" else [], f"v(s_{node})", "iprobe", wave,
                              "onoise_spectrum"))
                waves.append((index, node, wave))
        ring = self.write("noise_ring", "ring device noise", body, self.noise_control(steps), klu=False)

        # Bias, DAC and the ring's input diode at itail, and the fast port at
        # fref, each referred to a current at its pin, the ring held at phase 0
        body = base + self.holds(outputs + [("vbp", "vbp")]) + "\n"
        body += "iprobe_itail 0 itail dc 0 ac 1\niprobe_fast 0 fast dc 0 ac 1\n"
        alters = [(f"vh_{name} dc", states[0][name]) for name, _ in outputs] + [("vh_vbp dc", means["vbp"])]
        chain_waves = {key: self.env["dir"] / f"noise_{key}.txt" for key in ("itail", "fast", "vbp", "nref")}
        steps = [(alters + [("iprobe_fast acmag", 0)], "v(itail)", "iprobe_itail",
                  chain_waves["itail"], "inoise_spectrum"),
                 ([("iprobe_fast acmag", 1), ("iprobe_itail acmag", 0)], f"v({cells.RING_INNER['fref']})",
                  "iprobe_fast", chain_waves["fast"], "inoise_spectrum")]
        chain = self.write("noise_chain", "tail chain noise", body, self.noise_control(steps), klu=False)

        # Replica's own noise on vbp, and the tail mirror's at nref referred to
        # a current into its diode, with itail held so the chain stays out
        body = base + self.holds(outputs + [("itail", "itail")]) + "\n" + "iprobe 0 vbp dc 0 ac 1\n"
        body += f"iprobe_nref 0 {cells.RING_INNER['nref']} dc 0 ac 0\n"
        alters = [(f"vh_{name} dc", states[0][name]) for name, _ in outputs] + [("vh_itail dc", means["itail"])]
        # inoise is onoise over |Z| at vbp, so the two give the filter's impedance
        steps = [(alters, "v(vbp)", "iprobe", chain_waves["vbp"], "onoise_spectrum inoise_spectrum"),
                 ([("iprobe acmag", 0), ("iprobe_nref acmag", 1)], f"v({cells.RING_INNER['nref']})", "iprobe_nref",
                  chain_waves["nref"], "inoise_spectrum")]
        replica = self.write("noise_replica", "replica and tail mirror noise", body, self.noise_control(steps),
                             klu=False)
        return [ring, chain, replica], waves, chain_waves

    # Reference and detector

    def detector_body(self):
        return "\n".join([
            self.logic({"stby": 0, "low": 0}, run_pwl=False),
            cells.ref_buffer("in_ref", "stby", "clk_ref"),
            "cw_ref clk_ref 0 8f",
            cells.kit_buffer("logicref", "clk_ref", "clk_ref_l", 2),
            cells.kit_buffer("divdrive", "in_div", "div_clk", 2),
            "cw_div div_clk 0 8f",
            cells.kit_buffer("logicdiv", "div_clk", "div_clk_l", 2),
            cells.bbpd("clk_ref", "div_clk", "early", "late", standby="stby"),
            "cw_early early 0 5f",
            "cw_late late 0 5f",
            cells.kit_buffer("logicearly", "early", "early_l"),
            # second detector whose clock input is ramped alone
            cells.bbpd("in_clk", "low", "early_b", "late_b", name="pdclk"),
            "cw_early_b early_b 0 5f",
            "cw_late_b late_b 0 5f",
        ])

    def edge_deck(self):
        """Reference through 50 Ohm and the divided clock from a kit buffer, 200 ps edges."""
        vdd = self.vdd

        def clock(delay_ns):
            points = ["0 0"]
            for cycle in range(3):
                rise = 1.0 + delay_ns + cycle * 1e9 / FREF
                fall = rise + 0.5e9 / FREF
                points += [f"{rise:.3f}n 0", f"{rise + 0.2:.3f}n {vdd}", f"{fall:.3f}n {vdd}", f"{fall + 0.2:.3f}n 0"]
            return "pwl(" + " ".join(points) + ")"

        body = (f"vref src_ref 0 {clock(0.0)}\nrref src_ref in_ref 50\nvdiv in_div 0 {clock(0.05)}\n"
                f"vclk in_clk 0 0\n" + self.detector_body())
        low, high = 0.1 * vdd, 0.9 * vdd
        control = ["tran 5p 23n 0 5p"]
        for key, net in (("ref", "in_ref"), ("clk", "clk_ref"), ("data", "in_div")):
            control += [f"meas tran rise_{key} trig v({net}) val={low} rise=2 targ v({net}) val={high} rise=2",
                        f'echo "edge rise {key} $&rise_{key}"']
        return self.write("edges", "detector edges", body, "\n".join(control))

    def sweep_deck(self):
        """Slow ramps, one input at a time, that find where each input stage switches.

        A DC sweep needs gmin stepping at every point at ff_cold because the
        detector's latches hold no unique DC state, so each input is ramped
        over 200 ns instead, slowly against every stage delay.
        """
        vdd, ramp = self.vdd, SWEEP_RAMP_NS
        sources = []
        for index, (key, source, _) in enumerate(self.stages()):
            start = 1 + index * (ramp + 1)
            net = {"ref": "in_ref", "clk": "in_clk", "data": "in_div"}[key]
            sources.append(f"{source} {net} 0 pwl(0 0 {start}n 0 {start + ramp}n {vdd})")
        body = "\n".join(sources) + "\n" + self.detector_body()
        stop = 1 + len(self.stages()) * (ramp + 1)
        saved = " ".join(f"v({net}) {output}" for net, (_, _, output) in
                         zip(("in_ref", "in_clk", "in_div"), self.stages()))
        wave = self.env["dir"] / "sweeps.txt"
        control = [f"tran {SWEEP_STEP_PS}p {stop}n 0 {SWEEP_STEP_PS}p", "set wr_singlescale", "set wr_vecnames",
                   f"wrdata {wave} {saved}"]
        return self.write("sweeps", "detector sweeps", body, "\n".join(control)), wave

    @staticmethod
    def stages():
        return [("ref", "vref", "v(xref.trig)"), ("clk", "vclk", "v(xpdclk.clk_b)"), ("data", "vdiv", "v(xpd.d_b)")]

    def detector_noise_deck(self, trips, rises):
        """Output noise of each input stage at the ramp point before it switches.

        Each stage's output is node-set to its level there, so that a stage
        with hysteresis starts on the branch that is about to switch. The
        noise is referred to the input by the stage's large-signal gain from
        the ramp, because the small-signal gain of a bistable stage at that
        point depends on which branch the operating point finds.
        """
        body = "vref in_ref 0 dc 0 ac 1\nvdiv in_div 0 dc 0 ac 1\nvclk in_clk 0 dc 0 ac 1\n" + self.detector_body()
        body += "\n.nodeset " + " ".join(f"{output}={trips[key][1]:.6f}" for key, _, output in self.stages())
        steps, waves = [], {}
        for key, source, output in self.stages():
            waves[key] = self.env["dir"] / f"noise_{key}.txt"
            alters = [(f"{other} dc", trips[k][0] if k == key else 0.0) for k, other, _ in self.stages()]
            sweep = f"dec 20 1k {0.35 / rises[key]:.4e}"
            steps.append((alters, output, source, waves[key], "onoise_spectrum", sweep))
        lines = []
        for index, (alters, output, source, wave, spectrum, sweep) in enumerate(steps):
            lines += [f"alter {target} = {value:.6g}" for target, value in alters]
            lines += [f"noise {output} {source} {sweep}", f"setplot noise{2 * index + 1}",
                      "set wr_singlescale", "set wr_vecnames", f"wrdata {wave} {spectrum}"]
        return self.write("noise_detector", "detector noise", body, "\n".join(lines), klu=False), waves


def check_start(wave, columns, vdd):
    """Reject a run whose bias or d2s started from a false operating point of the resistor model."""
    for node in cells.START_NODES:
        name = f"v({node})"
        level = measure.pick(columns, name, wave)
        worst = level.max() if level.max() - vdd > -level.min() else level.min()
        if not -0.5 <= worst <= vdd + 0.5:
            raise BenchError(f"{wave.name}: {name} reaches {worst:.4g} V, outside the supply")


def deck_kelvin(header):
    """Temperature of the decks, from the .temp line of signoff's header."""
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise BenchError(f"{header}: cannot read the header ({error.strerror})") from error
    found = re.findall(r"^\s*\.temp\s+(\S+)\s*$", text, flags=re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise BenchError(f"{header}: {len(found)} .temp lines, one needed")
    try:
        return float(found[0]) + 273.15
    except ValueError as error:
        raise BenchError(f"{header}: unreadable temperature '{found[0]}'") from error


def spectrum_file(path, name):
    """Frequency and density (squared from ngspice's root density) of one noise spectrum."""
    freq, columns = measure.read_waveform(path)
    return freq, measure.pick(columns, name, path) ** 2


def cycle_states(wave, kicks, period):
    """Ring node voltages at evenly spaced phases of the cycle before the first kick."""
    time, columns = measure.read_waveform(wave)
    difference = measure.pick(columns, "v(op0)", wave) - measure.pick(columns, "v(on0)", wave)
    rising = jitter.zero_crossings(time, difference)
    rising = rising[rising < kicks[0].center - period]
    if rising.size < 2:
        raise BenchError(f"{wave}: no whole cycle before the first kick")
    start = rising[-2]
    phases = 2 * math.pi * np.arange(PHASES) / PHASES
    states = []
    for phase in phases:
        at = start + phase / (2 * math.pi) * period
        states.append({node: float(np.interp(at, time, measure.pick(columns, f"v({node})", wave)))
                       for node in cells.RING_OUTPUTS})
    means = {}
    for name, node in list(cells.RING_INNER.items()) + [("vbp", "vbp"), ("itail", "itail")]:
        means[name] = jitter.mean_between(time, measure.pick(columns, f"v({node})", wave), start, start + period)
    return phases, states, means


def impulse_sensitivity(wave, kicks):
    """Ring frequency, fitted sensitivity of op0 and on0 and the node charge, from the kicked run."""
    time, columns = measure.read_waveform(wave)
    op0 = measure.pick(columns, "v(op0)", wave)
    difference = op0 - measure.pick(columns, "v(on0)", wave)
    freq, _, _ = jitter.frequency_after(time, difference, MEASURE_FROM_NS * 1e-9)
    shifts = jitter.kick_shifts(time, difference, kicks, SETTLE_PERIODS, WINDOW_PERIODS)
    isf = {}
    for node in ("op0", "on0"):
        chosen = [s for s in shifts if s.kick.node == node]
        isf[node] = jitter.Isf([s.phase for s in chosen], [s.sensitivity for s in chosen], ISF_HARMONICS)

    # Check kick size against the node's charge swing
    capacitance = float(np.median([jitter.node_capacitance(time, op0, s.kick, KICK_WIDTH_PS * 1e-12, s.period)
                                   for s in shifts if s.kick.node == "op0"]))
    running = op0[time > MEASURE_FROM_NS * 1e-9]
    charge_max = capacitance * (running.max() - running.min())
    if KICK_CHARGE > KICK_SHARE_LIMIT * charge_max:
        raise BenchError(f"kicks of {KICK_CHARGE * 1e15:.2f} fC exceed 1% of the node charge "
                         f"({charge_max * 1e15:.1f} fC)")
    note(f"model: ring at {freq / 1e6:.3f} MHz, node {capacitance * 1e15:.1f} fF, swing "
         f"{running.max() - running.min():.3f} V, qmax {charge_max * 1e15:.1f} fC, kicks "
         f"{100 * KICK_CHARGE / charge_max:.2f}% of it")
    for node in ("op0", "on0"):
        note(f"model: ISF of {node} (normalised to qmax): rms {isf[node].rms * charge_max:.4f}, "
             f"dc {isf[node].dc * charge_max:.4f}, fit residual {isf[node].residual * charge_max:.4f}")
    return freq, isf, charge_max


def trip_points(env, edge_log):
    """Rise time, slew and switching level of every detector input."""
    edges = read_values(edge_log, "edge")
    rises = {}
    for key in ("ref", "clk", "data"):
        if ("rise", key) not in edges:
            raise BenchError(f"{edge_log}: no rise time of the {key} input")
        rises[key] = edges[("rise", key)]
    slews = {key: 0.8 * env["vdd"] / rise for key, rise in rises.items()}
    trips = {}
    path = env["dir"] / "sweeps.txt"
    time, columns = measure.read_waveform(path)
    for index, ((key, _, output), net) in enumerate(zip(Bench.stages(), ("in_ref", "in_clk", "in_div"))):
        start = (1 + index * (SWEEP_RAMP_NS + 1)) * 1e-9
        inside = (time > start) & (time < start + SWEEP_RAMP_NS * 1e-9)
        swept = measure.pick(columns, f"v({net})", path)[inside]
        response = measure.pick(columns, output, path)[inside]
        trips[key] = jitter.before_crossing(swept, response, env["vdd"] / 2) + (
            jitter.transition_gain(swept, response, 0.3 * env["vdd"], 0.7 * env["vdd"]),)
    return rises, slews, trips


def ring_noise(ring_waves, isf, phases):
    """Phase-slope noise of the ring's own devices: white level and flicker coefficient."""
    white = {node: np.zeros(PHASES) for node in ("op0", "on0")}
    flicker = {node: np.zeros(PHASES) for node in ("op0", "on0")}
    for index, node, wave in ring_waves:
        white[node][index], flicker[node][index] = jitter.white_and_flicker(*spectrum_file(wave, "onoise_spectrum"))
    thermal_total = flicker_total = 0.0
    for node in ("op0", "on0"):
        # Every stage sees the same cycle a third of a period on, so the two
        # measured nodes stand for their copies in the other stages
        thermal, flick = jitter.ring_coefficients(isf[node], phases, white[node], flicker[node])
        thermal_total += STAGES * thermal
        flicker_total += STAGES * flick
        note(f"model: {node} noise current {math.sqrt(white[node].mean()) * 1e12:.2f} pA/rtHz white, "
             f"{math.sqrt(flicker[node].mean() / 1e6) * 1e12:.2f} pA/rtHz flicker at 1 MHz (cycle mean)")
    return thermal_total, flicker_total


def detector_jitter(waves, slews, trips):
    """Rms time jitter of the reference buffer and both detector inputs together."""
    total = 0.0
    for key, wave in waves.items():
        freq, density = spectrum_file(wave, "onoise_spectrum")
        volts = math.sqrt(jitter.integrate(freq, density, freq[0], freq[-1])) / trips[key][2]
        seconds = volts / slews[key]
        total += seconds ** 2
        note(f"model: {key} input switches at {trips[key][0]:.3f} V, {volts * 1e6:.1f} uV rms to "
             f"{freq[-1] / 1e9:.2f} GHz, slew {slews[key] / 1e9:.2f} V/ns, {seconds * 1e15:.1f} fs")
    return math.sqrt(total)


def loop_solution(gain, freq, free_running, reference):
    """Sigma and bandwidth solved together at every trim; the trim nearest 2 MHz."""
    integral = INTEGRAL_SHARE * gain["lsb_hz"] / freq / FREF
    options = []
    for kp, scale in enumerate(KP_STEPS):
        loop = jitter.BangBangLoop(scale * gain["beta_s"], integral, FREF, INTEGRAL_DELAY)
        # Skip a trim whose loop has no linear solution or no half-power point
        try:
            sigma, detector_gain = jitter.solve_sigma(loop, free_running, reference, start=5e-12,
                                                      limit=SIGMA_LIMIT_S)
            bandwidth = loop.bandwidth(detector_gain)
        except jitter.JitterError as error:
            note(f"model: kp {kp}: {error}")
            continue
        options.append({"kp": kp, "loop": loop, "sigma": sigma, "needed": sigma, "gain": detector_gain,
                        "bandwidth": bandwidth})
        note(f"model: kp {kp}: sigma {sigma * 1e12:.2f} ps, bandwidth {bandwidth / 1e6:.3f} MHz")
    if options:
        return jitter.nearest_bandwidth(options, BANDWIDTH_TARGET_HZ), True

    # No trim holds a linear solution, so the largest step is held at the
    # gain of a 2 MHz bandwidth. The error that this gives exceeds the one
    # that the gain needs, so the figure is a lower bound.
    kp = len(KP_STEPS) - 1
    loop = jitter.BangBangLoop(KP_STEPS[kp] * gain["beta_s"], integral, FREF, INTEGRAL_DELAY)
    detector_gain = jitter.gain_for_bandwidth(loop, BANDWIDTH_TARGET_HZ)
    sigma = jitter.error_sigma(loop, detector_gain, free_running, reference)
    chosen = {"kp": kp, "loop": loop, "sigma": sigma, "gain": detector_gain,
              "bandwidth": loop.bandwidth(detector_gain), "needed": math.sqrt(2 / math.pi) / detector_gain}
    note(f"model: no linear solution at any kp; kp {kp} held at {BANDWIDTH_TARGET_HZ / 1e6:.0f} MHz, where "
         f"the detector gain needs sigma {chosen['needed'] * 1e12:.1f} ps and the loop gives "
         f"{sigma * 1e12:.1f} ps, so rj_ps is a lower bound")
    return chosen, False


# The only row of this bench that is built, random_jitter, is held at tt
ESTIMATE_CORNERS = ("tt",)

# A band of the search may lie this far off the smooth curve, which only
# extends the measured bands; the binary band ladder and the curve's shape put
# bands up to 3.9% off at ff_cold, while a misread period is off by far more
MODEL_FIT_LIMIT = 0.10


def fit_ring(measured, gain, low_range_ratio=None):
    """Range 1 of the ring model, f = F / (1 + c (31 - band)) (1 + g (code - 512)), from
    the band search at code 512 (decision early) and the tuning runs; range 0 scaled
    from range 1 by the ratio of the two at one band, when it is given."""
    if low_range_ratio is not None and not 0 < low_range_ratio < 1:
        raise BenchError(f"model fit: range {LOW_RANGE} runs {low_range_ratio:.4g} times range {cells.RANGE}, "
                         f"not slower")
    if len(measured) < 3:
        raise BenchError(f"model fit: {len(measured)} bands measured, at least 3 needed")
    beta = gain["beta_s"] * FREF
    bands = np.array(sorted(measured), dtype=float)
    inverse = np.array([(1 - beta) / measured[int(b)] for b in bands])
    slope, intercept = np.polyfit(cells.BANDS - 1 - bands, inverse, 1)
    if intercept <= 0 or slope <= 0:
        raise BenchError(f"model fit: the ring does not speed up with the band ({slope:.4g} s a band)")
    top = 1 / intercept
    band_cap = slope / intercept
    worst = max(abs(top / (1 + band_cap * (cells.BANDS - 1 - b)) * (1 - beta) / measured[int(b)] - 1)
                for b in bands)
    if worst > MODEL_FIT_LIMIT:
        raise BenchError(f"model fit: a band lies {100 * worst:.2f}% off the fitted curve")
    fitted = {"ring_f1": top / 1e6, "ring_band_cap": band_cap,
              "ring_dac_gain": gain["lsb_hz"] * (1 - beta) / measured[gain["band"]],
              "prop_beta_ps": gain["beta_s"] * 1e12, "fit_worst_pct": 100 * worst}
    if low_range_ratio is not None:
        fitted[f"ring_f{LOW_RANGE}"] = top / 1e6 * low_range_ratio
    for band in sorted(measured):
        fitted[f"ring_b{band}"] = measured[band] / (1 - beta) / 1e6
    return fitted


class SmoothRing:
    """The ring model's bands from the search fit, as the model fills them, for the choice of range and band."""

    def __init__(self, parameters, low_range=None):
        self.top = {0: parameters.get("ring_f0", 794.0), 1: parameters["ring_f1"], 2: 1344.0, 3: 1658.0}
        self.low = None
        if low_range is not None:
            # 1/f linear in the band through range 0's bottom and top bands, in MHz
            if set(low_range) != {0, cells.BANDS - 1} or not 0 < low_range[0] < low_range[cells.BANDS - 1]:
                raise BenchError("model fit: range 0 needs its bottom band below its top band")
            top = low_range[cells.BANDS - 1]
            cap = (top / low_range[0] - 1) / (cells.BANDS - 1)
            self.low = {b: top / (1 + cap * (cells.BANDS - 1 - b)) for b in range(cells.BANDS)}
        self.cap = parameters["ring_band_cap"]
        self.gain = parameters["ring_dac_gain"]
        given = {b: parameters[f"ring_b{b}"] for b in range(cells.BANDS) if f"ring_b{b}" in parameters}
        self.band = {}
        for b in range(cells.BANDS):
            below = [k for k in given if k < b]
            above = [k for k in given if k > b]
            if b in given:
                self.band[b] = given[b]
            elif below and above:
                low, high = max(below), min(above)
                self.band[b] = 1 / (1 / given[low] + (1 / given[high] - 1 / given[low]) * (b - low) / (high - low))
            elif below or above:
                near = max(below) if below else min(above)
                self.band[b] = given[near] * (1 + self.cap * (cells.BANDS - 1 - near)) / (
                    1 + self.cap * (cells.BANDS - 1 - b))
            else:
                self.band[b] = self.top[1] / (1 + self.cap * (cells.BANDS - 1 - b))

    def freq(self, range_code, band, code):
        if range_code == LOW_RANGE and self.low is not None:
            return self.low[band] * (1 + self.gain * (code - 512))
        return self.band[band] * self.top[range_code] / self.top[1] * (1 + self.gain * (code - 512))

    def code_for(self, f_mhz, range_code, band):
        mid = self.freq(range_code, band, 512)
        return 512 + int((f_mhz / mid - 1) / self.gain + (0.5 if f_mhz >= mid else -0.5))

    def band_in(self, f_mhz, range_code):
        return min(range(cells.BANDS), key=lambda b: abs(self.freq(range_code, b, 512) / f_mhz - 1))

    def in_dac(self, f_mhz, range_code):
        return 0 <= self.code_for(f_mhz, range_code, self.band_in(f_mhz, range_code)) <= 1023

    def whole_range(self, range_code):
        return all(self.in_dac(n * FREF / 1e6, range_code) for n in range(12, 21))

    def range_for(self, f_mhz):
        """Range 1 where it reaches the frequency inside the DAC, else the lowest range
        that does, so that the step between N that range 1 reaches keeps its range."""
        if self.in_dac(f_mhz, cells.RANGE):
            return cells.RANGE
        reaching = [r for r in range(4) if self.in_dac(f_mhz, r)]
        if not reaching:
            raise BenchError(f"model fit: no range reaches {f_mhz:.1f} MHz inside the DAC")
        return reaching[0]


def curve_parameters(curves, beta):
    """Curve points for the model, moved from the early decision to the middle of early and late."""
    parameters = {}
    for (range_code, band), freqs in sorted(curves.items()):
        fits.check_curve(CURVE_CODES, freqs, f"range {range_code} band {band}")
        for code, f in zip(CURVE_CODES, freqs):
            parameters[f"ring_r{range_code}_b{band}_c{code}"] = f / (1 - beta) / 1e6
    return parameters


def nearest_band(curves, range_code, f_hz):
    """Measured band of a range whose frequency at code 512 is nearest f."""
    middle = CURVE_CODES.index(512)
    bands = [band for (r, band) in curves if r == range_code]
    if not bands:
        raise BenchError(f"model fit: no band of range {range_code} is measured")
    return min(bands, key=lambda band: abs(curves[(range_code, band)][middle] / f_hz - 1))


def table_entries(curves, ranges, beta):
    """Range, band and code of each N from the transistor curves: the measured band nearest
    N x 50 MHz at code 512, and the code at which its curve gives N x 50 MHz."""
    entries = {}
    for n, range_code in sorted(ranges.items()):
        target = n * FREF
        band = nearest_band(curves, range_code, target)
        freqs = [f / (1 - beta) for f in curves[(range_code, band)]]
        code = round(fits.curve_code(CURVE_CODES, freqs, target))
        if not 0 <= code < 1 << cells.DAC_BITS:
            raise BenchError(f"model fit: N = {n} needs code {code} in band {band} of range {range_code}, "
                             f"outside the DAC")
        entries.update({f"table_range_{n}": range_code, f"table_band_{n}": band, f"table_code_{n}": code})
    return entries


def switch_time(time, values, vdd, after):
    """First time after `after` at which a logic net crosses half the supply."""
    time, values = fits.check_samples(time, values, "switch")
    later = time > after
    side = values[later] > vdd / 2
    moved = np.flatnonzero(side != side[0])
    if not moved.size:
        raise BenchError(f"no switch after {after * 1e9:.2f} ns")
    index = np.flatnonzero(later)[moved[0]]
    share = (vdd / 2 - values[index - 1]) / (values[index] - values[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def between(periods, start, stop):
    """Periods that lie wholly between start and stop."""
    keep = (periods["start"] >= start) & (periods["stop"] <= stop)
    return {key: value[keep] for key, value in periods.items()}


def fit_path(periods, key, switch, what, terms=TERMS):
    try:
        return fits.step_response(periods["start"], periods["stop"], periods[key], switch, terms=terms)
    except fits.FitError as error:
        raise BenchError(f"model fit: {what}: {error}") from error


def lag_figures(band_wave, path_wave, band_bits, code_bits, vdd):
    """Each path's step response: band, short opening, DAC code and decision."""
    time, columns = measure.read_waveform(band_wave)
    check_start(band_wave, columns, vdd)
    edges = fits.rising_edges(time, measure.pick(columns, "v(op0)", band_wave)
                              - measure.pick(columns, "v(on0)", band_wave))
    switch = switch_time(time, measure.pick(columns, f"v({band_bits[0]})", band_wave), vdd, BAND_SWITCH_NS * 1e-9)
    periods = between(fits.period_means(edges), MEASURE_FROM_NS * 1e-9, BAND_STOP_NS * 1e-9)
    lags = {"band": fit_path(periods, "freq", switch, "band step")}

    time, columns = measure.read_waveform(path_wave)
    check_start(path_wave, columns, vdd)
    edges = fits.rising_edges(time, measure.pick(columns, "v(op0)", path_wave)
                              - measure.pick(columns, "v(on0)", path_wave))
    opened = switch_time(time, measure.pick(columns, "v(wake)", path_wave), vdd, SHORT_OPEN_NS * 1e-9)
    stepped = switch_time(time, measure.pick(columns, f"v({code_bits[0]})", path_wave), vdd, CODE_SWITCH_NS * 1e-9)
    turned = switch_time(time, measure.pick(columns, "v(late)", path_wave), vdd, FAST_SWITCH_NS * 1e-9)
    fref = measure.pick(columns, f"v({cells.RING_INNER['fref']})", path_wave)
    itail = measure.pick(columns, "i(vsense_itail)", path_wave)
    fast = measure.pick(columns, "i(vsense_fast)", path_wave)
    periods = fits.period_means(edges)
    periods["fref"] = fits.period_means(edges, time, fref)["mean"]
    periods["itail"] = fits.period_means(edges, time, itail)["mean"]
    periods["fast"] = fits.period_means(edges, time, fast)["mean"]

    # The opening of the shorts may leave no step above the scatter, which is
    # then taken as the mean change with no lag
    window = between(periods, SHORT_BEFORE_NS * 1e-9, stepped)
    try:
        lags["short"] = fits.step_response(window["start"], window["stop"], window["freq"], opened,
                                           before_last=SHORT_BEFORE_PERIODS, terms=TERMS)
    except fits.FitError as error:
        before = window["freq"][window["stop"] <= opened][-SHORT_BEFORE_PERIODS:]
        after = window["freq"][window["start"] >= opened + 0.5 * (stepped - opened)]
        if before.size < 3 or after.size < 3:
            raise BenchError(f"model fit: short opening: {error}") from error
        lags["short"] = {"before": float(np.mean(before)), "change": float(np.mean(after) - np.mean(before)),
                         "shares": [0.0] * TERMS, "taus": [0.0] * TERMS, "rms": float(np.std(after)),
                         "scatter": float(np.std(before))}
        note(f"model: short opening: {error}; taken as a step of "
             f"{lags['short']['change'] / lags['short']['before'] * 1e6:.1f} ppm with no lag")
    window = between(periods, stepped - 0.5 * (stepped - opened), turned)
    lags["dac"] = fit_path(window, "freq", stepped, "DAC step")
    lags["itail"] = fit_path(window, "itail", stepped, "itail after the DAC step")
    window = between(periods, stepped + 0.5 * (turned - stepped), time[-1])
    lags["fast"] = fit_path(window, "fref", turned, "fref after the decision")
    lags["fast_port"] = fit_path(window, "fast", turned, "fast port after the decision")
    return lags


def lag_parameters(lags):
    """The model's lag plusargs from the fitted step responses."""
    parameters = {}
    for path in ("band", "dac", "fast", "short"):
        fit = lags[path]
        for index, (tau, share) in enumerate(zip(fit["taus"], fit["shares"])):
            term = str(index + 1) if index else ""
            parameters.update({f"ring_{path}_tau{term}_ns": tau * 1e9, f"ring_{path}_lag{term}": share})
    parameters["ring_short_step"] = lags["short"]["change"] / lags["short"]["before"]
    return parameters


def changed_nets(before, after):
    nets = [net for net in before if before[net] != after[net]]
    if not nets:
        raise BenchError("model fit: the step changes no input")
    return nets


def fit_models(bench, curve_ns=CURVE_NS, table_ns=TABLE_NS, step_ns=(STEP_FROM_N, STEP_TO_N)):
    """Every model parameter at the bench's corner: the search and tuning runs, the
    curves of the bands that the table uses and each path's lag. Returns the
    parameters (model plusargs, table entries and fit_ figures) and the tuning gains.

    The band lag is fitted on the step of step_ns, from the first N's band to
    the second's."""
    band, code = bench.search()
    gain = bench.tuning(band, code, held=bench.env["corner"] in ESTIMATE_CORNERS)
    gain["band"] = band
    note(f"model: band {band} code {gain['code']}, {gain['lsb_hz'] / 1e3:.2f} kHz a code, "
         f"{gain['hz_per_a'] / 1e12:.4f} MHz/uA on itail, beta {gain['beta_s'] * 1e12:.3f} ps")
    parameters = fit_ring(bench.measured, gain, bench.low_range_ratio)
    beta = gain["beta_s"] * FREF

    # Curves of each N's band and its neighbours, in the range calibration picks
    smooth = SmoothRing(parameters, {band: freq / (1 - beta) / 1e6 for band, freq in bench.low_range.items()})
    ranges = {n: smooth.range_for(n * FREF / 1e6) for n in sorted(set(curve_ns) | set(table_ns))}
    curves = {}
    wanted = {(ranges[n], b) for n in curve_ns
              for b in range(smooth.band_in(n * FREF / 1e6, ranges[n]) - 1,
                             smooth.band_in(n * FREF / 1e6, ranges[n]) + 2) if 0 <= b < cells.BANDS}
    for _ in range(CURVE_ROUNDS):
        curves.update(bench.curves(sorted(wanted)))
        wanted = set()
        for n in curve_ns:
            nearest = nearest_band(curves, ranges[n], n * FREF)
            wanted |= {(ranges[n], b) for b in (nearest - 1, nearest + 1)
                       if 0 <= b < cells.BANDS and (ranges[n], b) not in curves}
        if not wanted:
            break
    else:
        raise BenchError("model fit: the bands nearest the targets keep moving")
    parameters.update(curve_parameters(curves, beta))
    entries = table_entries(curves, ranges, beta)
    parameters.update(entries)

    # Lags at the step's bands and at N = 20's setting
    step_from, step_to = step_ns
    range_code = entries[f"table_range_{step_to}"]
    band_from, band_to = entries[f"table_band_{step_from}"], entries[f"table_band_{step_to}"]
    if entries[f"table_range_{step_from}"] != range_code:
        note(f"model: N = {step_from} and {step_to} lie in different ranges; the band step runs in "
             f"range {range_code}")
    if band_from == band_to:
        band_from = band_to - 1 if band_to > 0 else band_to + 1
    band_wave, path_wave, (low, high) = bench.lag_runs(range_code, band_from, band_to, band_to,
                                                        entries[f"table_code_{step_to}"])
    band_bits = changed_nets(cells.band_levels(band_from, range_code), cells.band_levels(band_to, range_code))
    code_bits = changed_nets(cells.dac_levels(low), cells.dac_levels(high))
    lags = lag_figures(band_wave, path_wave, band_bits, code_bits, bench.vdd)
    for path, fit in lags.items():
        note(f"model: {path} step {fit['change'] / fit['before'] * 100:+.4f}% of {fit['before']:.6g}, "
             f"lag shares {', '.join(f'{share:.4f}' for share in fit['shares'])}, tau "
             f"{', '.join(f'{tau * 1e9:.4f}' for tau in fit['taus'])} ns, rms {fit['rms']:.3g} against "
             f"{fit['scatter']:.3g} before")
        parameters[f"fit_{path}_step_pct"] = fit["change"] / fit["before"] * 100
    parameters["fit_itail_tau_ns"] = lags["itail"]["taus"][0] * 1e9
    parameters["fit_fast_port_tau_ns"] = lags["fast_port"]["taus"][0] * 1e9
    parameters.update(lag_parameters(lags))
    return parameters, gain


def model_plusargs(parameters):
    """Plusargs of the model loop from the fitted parameters, without the fit_ figures."""
    return [f"+{key}={value:.6g}" if isinstance(value, float) else f"+{key}={value}"
            for key, value in parameters.items() if not key.startswith("fit_")]


def parse_model_figures(text):
    """The model loop's three figures, each printed once."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^(step_error_pct|step_overshoot_pct|wake_lock_cycles) = (\S+)$", line)
        if match:
            if match[1] in figures:
                raise BenchError(f"model loop: {match[1]} printed twice")
            try:
                figures[match[1]] = float(match[2])
            except ValueError as error:
                raise BenchError(f"model loop: unreadable line '{line}'") from error
    missing = {"step_error_pct", "step_overshoot_pct", "wake_lock_cycles"} - set(figures)
    if missing:
        raise BenchError(f"model loop: no {', '.join(sorted(missing))} in its log")
    return figures


def model_loop(env, parameters):
    """The logic closed around the fitted models in Icarus: the step and the wakes."""
    plusargs = ["+bench=model"] + model_plusargs(parameters)
    note("model: logic around the fitted models, " + " ".join(plusargs[1:]))
    text = logic_run.simulate("tb_model", logic_run.LOOP_SOURCES, env["dir"], plusargs)
    for line in text.splitlines():
        if line.startswith("model: "):
            note(line)
    return parse_model_figures(text)


def main():
    env = environment()
    bench = Bench(env)
    note(f"model: block models fitted at {env['corner']} on the schematic netlists in {env['netlist']}")

    # Block models at this corner, then the model loop
    parameters, gain = fit_models(bench)
    band, code = gain["band"], gain["code"]
    for key, value in parameters.items():
        print(f"{key} = {value:.6g}")
    figures = model_loop(env, parameters)
    print(f"step_error_pct = {figures['step_error_pct']:.4f}")
    print(f"step_overshoot_pct = {figures['step_overshoot_pct']:.4f}")
    print(f"wake_lock_cycles = {figures['wake_lock_cycles']:.0f}")

    if env["corner"] not in ESTIMATE_CORNERS:
        note(f"model: no random-jitter estimate at {env['corner']}; its row is held at tt")
        print(f"model_cpu_s = {cpu_seconds():.1f}")
        return
    note(f"model: random-jitter estimate at {env['corner']} from simulated sensitivities and device noise")

    # Impulse sensitivity, with the detector's edges and sweeps beside it
    isf_deck, isf_wave, kicks = bench.isf_run(band, code, 1 / gain["expected_hz"])
    _, edge_log = bench.run([isf_deck, bench.edge_deck()])
    bench.run([bench.sweep_deck()[0]])
    check_start(isf_wave, measure.read_waveform(isf_wave)[1], env["vdd"])
    freq, isf, charge_max = impulse_sensitivity(isf_wave, kicks)
    rises, slews, trips = trip_points(env, edge_log)

    # Device noise of the frozen ring, the chain, the replica and the detector
    phases, states, means = cycle_states(isf_wave, kicks, 1 / freq)
    noise_decks, ring_waves, chain_waves = bench.noise_decks(band, code, states, means)
    detector_deck, detector_waves = bench.detector_noise_deck(trips, rises)
    bench.run(noise_decks + [detector_deck])
    thermal, flicker = ring_noise(ring_waves, isf, phases)
    chain = {key: jitter.Spectrum(*spectrum_file(wave, "onoise_spectrum" if key == "vbp" else "inoise_spectrum"),
                                  what=key) for key, wave in chain_waves.items()}
    note(f"model: at 1 MHz, itail {math.sqrt(chain['itail'](1e6)) * 1e12:.1f} pA/rtHz, "
         f"tail mirror {math.sqrt(chain['nref'](1e6)) * 1e12:.1f} pA/rtHz, "
         f"fast port {math.sqrt(chain['fast'](1e6)) * 1e12:.1f} pA/rtHz, "
         f"vbp {math.sqrt(chain['vbp'](1e6)) * 1e9:.2f} nV/rtHz")
    reference_rms = detector_jitter(detector_waves, slews, trips)

    # The filter resistor's own noise on vbp, which ngspice leaves out: the kit's
    # xhigh_po body is noiseless in .noise, so 4kT|Z|^2/R is added from the
    # impedance that the vbp run sees and the deck's temperature
    vbp_freq, vbp_out = spectrum_file(chain_waves["vbp"], "onoise_spectrum")
    _, vbp_in = spectrum_file(chain_waves["vbp"], "inoise_spectrum")
    filter_ohm, filter_density = jitter.filter_thermal(vbp_freq, vbp_out / vbp_in, deck_kelvin(env["header"]))
    chain["vbp_filter"] = jitter.Spectrum(vbp_freq, filter_density, what="vbp filter")
    note(f"model: vbp filter {filter_ohm / 1e6:.2f} MOhm, {math.sqrt(chain['vbp_filter'](1e6)) * 1e9:.2f} nV/rtHz "
         f"at 1 MHz")

    # Output phase densities in s^2/Hz
    radian = (2 * math.pi * freq) ** 2

    def ring_thermal(f):
        return thermal / (2 * math.pi * f) ** 2 / radian

    def ring_flicker(f):
        return flicker / f / (2 * math.pi * f) ** 2 / radian

    # Tail chain: each pin's noise through its own measured gain
    def chain_source(key, hz_per_unit):
        def density(f):
            return hz_per_unit ** 2 * chain[key](f) / f ** 2 / radian
        return density

    def reference(f):
        return np.full_like(np.asarray(f, dtype=float), 2 * reference_rms ** 2 / FREF)

    oscillator = {"ring_thermal": ring_thermal, "ring_flicker": ring_flicker,
                  "itail": chain_source("itail", gain["hz_per_a"]),
                  "tail_mirror": chain_source("nref", gain["mirror_hz_per_a"]),
                  "fast_port": chain_source("fast", gain["fast_hz_per_a"]),
                  "vbp": chain_source("vbp", gain["vbp_hz_per_v"]),
                  "vbp_filter": chain_source("vbp_filter", gain["vbp_hz_per_v"])}

    def free_running(f):
        return sum(source(f) for source in oscillator.values())

    # Loop, then the output jitter in the band
    chosen, solved = loop_solution(gain, freq, free_running, reference)
    grid = jitter.log_grid(*BAND_LIMITS_HZ)
    densities = jitter.output_densities(chosen["loop"], chosen["gain"], grid, oscillator,
                                        {"reference_detector": reference})
    parts = jitter.shares(grid, densities, *BAND_LIMITS_HZ)
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    if env["corner"] == "tt":
        write_plot(grid, densities, freq, env["dir"], ROOT / "doc" / "phase_noise_tt.png")

    print("Random-jitter estimate from simulated sensitivities and device noise (no transient noise)")
    print(f"rj_ps = {total * 1e12:.3f}")
    for name in ("ring_thermal", "ring_flicker", "itail", "tail_mirror", "fast_port", "vbp", "vbp_filter",
                 "reference_detector", "quantisation"):
        print(f"rj_{name}_ps = {parts[name] * 1e12:.3f}")
    tail = math.sqrt(sum(parts[name] ** 2 for name in ("itail", "tail_mirror", "fast_port", "vbp", "vbp_filter")))
    print(f"rj_tail_chain_ps = {tail * 1e12:.3f}")
    print(f"loop_solved = {int(solved)}")
    print(f"sigma_ps = {chosen['sigma'] * 1e12:.3f}")
    print(f"sigma_gain_ps = {chosen['needed'] * 1e12:.3f}")
    print(f"bandwidth_mhz = {chosen['bandwidth'] / 1e6:.4f}")
    print(f"kp = {chosen['kp']}")
    print(f"beta_ps = {gain['beta_s'] * 1e12:.4f}")
    print(f"dac_lsb_khz = {gain['lsb_hz'] / 1e3:.3f}")
    print(f"tuning_mhz_per_ua = {gain['hz_per_a'] / 1e12:.5f}")
    print(f"mirror_mhz_per_ua = {gain['mirror_hz_per_a'] / 1e12:.5f}")
    print(f"vbp_mhz_per_v = {gain['vbp_hz_per_v'] / 1e6:.3f}")
    print(f"vbp_filter_mohm = {filter_ohm / 1e6:.3f}")
    print(f"isf_rms = {isf['op0'].rms * charge_max:.4f}")
    print(f"isf_dc = {isf['op0'].dc * charge_max:.4f}")
    print(f"ring_freq_mhz = {freq / 1e6:.3f}")
    print(f"band = {band}")
    print(f"code = {code}")
    print(f"itail_noise_pa_1mhz = {math.sqrt(chain['itail'](1e6)) * 1e12:.2f}")
    print(f"nref_noise_pa_1mhz = {math.sqrt(chain['nref'](1e6)) * 1e12:.2f}")
    print(f"reference_detector_fs = {reference_rms * 1e15:.1f}")
    print(f"model_cpu_s = {cpu_seconds():.1f}")


def cpu_seconds():
    """CPU time of every ngspice and Icarus run of the bench."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def write_plot(grid, densities, carrier, folder, picture):
    """Phase noise by source and total; the data always go to a CSV beside the run."""
    total = sum(densities.values())
    names = list(densities)
    with open(folder / "phase_noise.csv", "w") as handle:
        handle.write("offset_hz," + ",".join(names) + ",total\n")
        for index, f in enumerate(grid):
            row = [jitter.dbc_per_hz(densities[name][index], carrier) for name in names]
            row.append(jitter.dbc_per_hz(total[index], carrier))
            handle.write(f"{f:.6e}," + ",".join(f"{value:.3f}" for value in row) + "\n")
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        note(f"model: matplotlib is missing, so only {folder / 'phase_noise.csv'} is written")
        return
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name in names:
        axes.semilogx(grid, jitter.dbc_per_hz(densities[name], carrier), label=name.replace("_", " "))
    axes.semilogx(grid, jitter.dbc_per_hz(total, carrier), "k", linewidth=2, label="total")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Estimated phase noise at {carrier / 1e6:.0f} MHz, tt (simulated sensitivities)", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)
    plt.close(figure)
    note(f"model: wrote {picture}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, jitter.JitterError, measure.MeasureError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
