"""Band search and ring fit of the loop bench against synthetic rings."""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
from common import loopdeck  # noqa: E402
from common.spice import BenchError  # noqa: E402


class Ring(loopdeck.LoopDeck):
    """Bands 3.1% apart at mid-code."""

    def __init__(self, scale):
        self.scale = scale
        self.runs = 0
        self.measured = {}

    def mid(self, band):
        return self.scale * 515e6 * 1.031 ** band * 1.0425

    def measure_bands(self, bands):
        self.runs += len(bands)
        return {band: self.mid(band) for band in bands}


@pytest.mark.parametrize("scale", [0.8, 0.95, 1.0, 1.08, 1.2, 1.6])
def test_search_band_takes_the_nearest_of_the_bracket(scale):
    ring = Ring(scale)
    band, freq = ring.search_band(1000e6)
    print(f"scale {scale}: band {band} at {freq / 1e6:.2f} MHz in {ring.runs} runs")
    assert freq == ring.mid(band)
    neighbours = [b for b in (band - 1, band + 1) if 0 <= b <= 31]
    other = min(neighbours, key=lambda b: abs(ring.mid(b) - 1000e6))
    assert (ring.mid(band) - 1000e6) * (ring.mid(other) - 1000e6) <= 0 or band in (0, 31)
    assert abs(ring.mid(band) - 1000e6) <= abs(ring.mid(other) - 1000e6)
    assert ring.runs <= 9


def test_second_search_runs_only_new_bands():
    ring = Ring(1.0)
    first, _ = ring.search_band(1000e6)
    runs = ring.runs
    second, freq = ring.search_band(950e6)
    print(f"bands {first} and {second}, {runs} runs, then {ring.runs - runs}")
    assert freq == ring.mid(second)
    assert second < first
    assert ring.runs - runs <= 2
    assert len(ring.measured) == ring.runs


@pytest.mark.parametrize("scale", [0.8, 1.0, 1.2])
def test_two_targets_share_their_rounds(scale):
    ring = Ring(scale)
    (high, f_high), (low, f_low) = ring.search_bands([1000e6, 950e6])
    together = ring.runs
    alone = Ring(scale)
    assert alone.search_band(1000e6) == (high, f_high)
    assert alone.search_band(950e6) == (low, f_low)
    print(f"scale {scale}: bands {high} and {low} in {together} runs, {alone.runs} one after the other")
    assert low < high
    assert together <= alone.runs
    assert together <= 10


@pytest.mark.parametrize("scale", [0.5, 0.7, 3.0])
def test_search_band_fails_when_no_band_reaches(scale):
    with pytest.raises(BenchError, match="reaches|adjacent"):
        Ring(scale).search_band(1000e6)


# A ring at 2.94 MHz/uA of tail current, whose fast port weighs 0.2 of it,
# and a DAC of 25 nA a code: 1000 MHz sits at code 310 halfway between decisions
SLOPE = 2.94e6
WEIGHT = 0.2
UA_PER_CODE = 0.025
FAST = {"early": 10.0, "late": 11.4}


def synthetic(code, decision, slope=SLOPE, weight=WEIGHT, ua_per_code=UA_PER_CODE):
    tail = 300.0 + ua_per_code * (code - 310)
    fast = FAST[decision]
    control = tail + weight * fast - (300.0 + weight * 10.7)
    return {"code": code, "decision": decision, "itail_ua": tail, "ifast_ua": fast,
            "freq_hz": 1000e6 + slope * control, "first_div_ns": 150.0 + 0.001 * code,
            "ref_edges_ns": [5.2 + 20 * k for k in range(12)]}


def fit_of(**ring):
    return loopdeck.RingFit(synthetic(290, "early", **ring), synthetic(330, "early", **ring),
                            synthetic(330, "late", **ring))


def test_fit_recovers_slope_weight_and_code():
    fit = fit_of()
    assert fit.slope == pytest.approx(SLOPE, rel=1e-9)
    assert fit.fast_weight == pytest.approx(WEIGHT, rel=1e-9)
    assert fit.code_for(1000e6) == pytest.approx(310, abs=1e-6)
    step = SLOPE * UA_PER_CODE
    assert fit.code_for(1000e6 + 7 * step) == pytest.approx(317, abs=1e-6)


def test_fit_tells_a_doubled_gain():
    single, double = fit_of(), fit_of(slope=2 * SLOPE)
    target = 1000e6 + 20 * SLOPE * UA_PER_CODE
    assert single.code_for(target) == pytest.approx(330, abs=1e-6)
    assert double.code_for(target) == pytest.approx(320, abs=1e-6)


def test_fit_weight_follows_the_sign_of_the_fast_port():
    assert fit_of(weight=-0.2).fast_weight == pytest.approx(-0.2, rel=1e-9)


def test_fit_first_edge_between_codes():
    fit = fit_of()
    assert fit.first_edge_ns(310) == pytest.approx(150.31, abs=1e-9)
    assert fit.ref_edge_ns(3) == pytest.approx(65.2)
    with pytest.raises(BenchError, match="no reference edge"):
        fit.ref_edge_ns(12)


def test_fit_rejects_a_ring_that_slows_with_the_code():
    with pytest.raises(BenchError, match="does not speed up"):
        fit_of(slope=-SLOPE)


def test_fit_rejects_equal_tail_currents():
    with pytest.raises(BenchError, match="same tail current"):
        fit_of(ua_per_code=0.0)


def test_fit_rejects_equal_fast_currents():
    low, high = synthetic(290, "early"), synthetic(330, "early")
    with pytest.raises(BenchError, match="same fast-port current"):
        loopdeck.RingFit(low, high, dict(high))


def test_last_code_reads_the_final_cycle(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("wandl_cosim: code 815 band 26 at 1000 ps\nother\n"
                   "wandl_cosim: code 817 band 26 at 21000 ps\n")
    assert loopdeck.last_code(log) == (817, 26)
    log.write_text("wandl_cosim: code x band 26 at 1000 ps\n")
    with pytest.raises(BenchError, match="unreadable"):
        loopdeck.last_code(log)
    log.write_text("nothing\n")
    with pytest.raises(BenchError, match="no code"):
        loopdeck.last_code(log)


def test_release_needs_the_logic_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("wandl_cosim: divider released at 125151 ps\n")
    assert loopdeck.release_ns(log) == pytest.approx(125.151)
    assert loopdeck.release_edge(log) == 7
    log.write_text("wandl_cosim: woken at 95151 ps\n")
    with pytest.raises(BenchError, match="never released"):
        loopdeck.release_ns(log)


def test_fit_compared_edge_counts_whole_periods():
    fit = fit_of()
    # first divided edge at 150.31 ns; reference edge 9 at 185.2 ns is two periods on
    assert fit.compared_edge_ns(310, 9) == pytest.approx(190.31, abs=1e-9)
    with pytest.raises(BenchError, match="after reference edge"):
        fit.compared_edge_ns(310, 1)


def test_dac_levels_of_a_code():
    levels = loopdeck.dac_levels(600)
    assert [levels[f"unit{i}"] for i in range(15)] == [1] * 9 + [0] * 6
    assert [levels[f"fine{i}"] for i in range(6)] == [0, 0, 0, 1, 1, 0]


def test_dac_levels_at_the_ends():
    assert set(loopdeck.dac_levels(0).values()) == {0}
    assert set(loopdeck.dac_levels(1023).values()) == {1}
    top = loopdeck.dac_levels(64)
    assert top["unit0"] == 1 and top["unit1"] == 0 and top["fine5"] == 0


@pytest.mark.parametrize("code", [-1, 1024])
def test_dac_levels_outside_the_code_range_fail(code):
    with pytest.raises(BenchError):
        loopdeck.dac_levels(code)


def test_logic_vector_is_most_significant_first():
    assert loopdeck.logic_vector("lu", 3) == "lu2 lu1 lu0"


def rising_edges(points, level=0.5):
    """Times where the piecewise-linear reference rises through half level."""
    times = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 < level <= v1:
            times.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return times


@pytest.mark.parametrize("offset_ns", [-9.931, -5.0, 0.0, 7.6, 12.0])
def test_a_moved_reference_keeps_every_edge(offset_ns):
    # An edge moved 9.93 ns early once merged with the previous pulse and vanished
    deck = loopdeck.LoopDeck.__new__(loopdeck.LoopDeck)
    edges = deck.ref_edges(300, shift_from=8, offset_ns=offset_ns)
    rises = rising_edges(loopdeck.reference(edges, 300))
    expected = [t + loopdeck.REF_EDGE_NS / 2 for t in edges if t + loopdeck.REF_EDGE_NS < 300]
    assert rises == pytest.approx(expected, abs=1e-9)
    assert rises[8] - rises[7] == pytest.approx(20 + offset_ns, abs=1e-9)


def test_a_reference_with_edges_too_close_is_refused():
    with pytest.raises(BenchError, match="too close"):
        loopdeck.reference([5.0, 25.0, 25.5, 45.0], 100)


def accumulator_lines(reports):
    """Log lines of the logic's accumulator report, one a falling reference edge."""
    return [f"wandl_cosim: acc {acc} early {early} enable {enable} load {load} at {20000 * k + 15000} ps"
            for k, (acc, early, enable, load) in enumerate(reports)]


def integral(reports):
    check = loopdeck.IntegralCheck("run.log")
    for line in ["wandl_cosim: code 569 band 25 at 15000 ps", *accumulator_lines(reports)]:
        check.read(line)
    return check


def test_integral_check_follows_the_decisions():
    # Held, then down after early decisions and up after late ones
    check = integral([(36448, 1, 0, 0), (36448, 1, 1, 0), (36446, 1, 1, 0), (36444, 0, 1, 0),
                      (36446, 0, 1, 0), (36448, 1, 1, 0)])
    moves, net = check.close()
    assert moves == 4
    assert net == pytest.approx(0.0)
    moves, net = integral([(36448, 1, 1, 0), (36384, 1, 1, 0), (36320, 1, 1, 0)]).close()
    assert (moves, net) == (2, pytest.approx(-2.0))


@pytest.mark.parametrize("early, after", [(1, 36450), (0, 36446), (1, 36448)],
                         ids=["up after early", "down after late", "still after early"])
def test_integral_check_stops_at_a_wrong_move(early, after):
    with pytest.raises(BenchError, match="moved the accumulator"):
        integral([(36448, early, 1, 0), (after, 1, 1, 0)])


def test_integral_check_skips_loads_and_ends():
    # A load's jump is not judged, and an accumulator at zero stays there after an early decision
    check = integral([(36448, 1, 1, 1), (40000, 1, 1, 0), (39998, 0, 1, 0), (40000, 1, 1, 0)])
    assert check.right == 2
    check = integral([(0, 1, 1, 0), (0, 0, 1, 0), (2, 1, 1, 0)])
    assert check.close()[0] == 2


def test_integral_check_needs_a_judged_move():
    with pytest.raises(BenchError, match="no move"):
        integral([(36448, 1, 0, 0), (36448, 0, 0, 0)]).close()
    with pytest.raises(BenchError, match="unreadable"):
        integral([]).read("wandl_cosim: acc 36x48 early 1 enable 1 load 0 at 15000 ps")


def test_preset_outputs_in_the_wrappers_order():
    outputs = loopdeck.preset_outputs({"n": 19, "band": 25, "range": 1, "code": 569, "kp": 6})
    assert len(outputs) == 43
    levels = {analog: level for _, analog, level in outputs}
    assert [levels[f"unit{i}"] for i in range(15)] == [1] * 8 + [0] * 7
    assert [levels[f"band{i}"] for i in range(5)] == [1, 0, 0, 1, 1]
    assert [levels[f"p{i}"] for i in range(4)] == [1, 0, 0, 1]
    assert (levels["s"], levels["kp2"], levels["kp1"], levels["kp0"]) == (1, 1, 1, 0)
    assert [digital for digital, _, _ in outputs if digital.startswith("lk")] == ["lk2", "lk1", "lk0"]
    assert (levels["bias_en"], levels["wake"], levels["run"], levels["div_rst"]) == (1, 1, 0, 1)
    assert outputs[0][:2] == ("lu14", "unit14") and outputs[-1][:2] == ("loe", "oe")


def test_cosim_outputs_match_the_preset_bridges():
    text = loopdeck.COSIM.format(half=0.9, logic_dac=loopdeck.LOGIC_DAC, logic_delay=0.4, args="")
    vector = re.findall(r"\[([^\]]*)\]", text)[1].replace("+", " ").split()
    outputs = loopdeck.preset_outputs({"n": 20, "band": 16, "range": 1, "code": 512, "kp": loopdeck.DEFAULT_KP})
    assert vector == [digital for digital, _, _ in outputs]
    wrapper = (Path(__file__).resolve().parents[1] / "bench" / "loop" / "wandl_cosim.sv").read_text()
    assert f"localparam int OUTPUTS = {len(outputs)};" in wrapper


def test_default_trim_in_every_preset():
    outputs = loopdeck.preset_outputs({"n": 20, "band": 16, "range": 1, "code": 512, "kp": loopdeck.DEFAULT_KP})
    levels = {analog: level for _, analog, level in outputs}
    assert (levels["kp2"], levels["kp1"], levels["kp0"]) == (0, 0, 1)


def test_bridges_invert_the_bits_high_in_the_preset():
    text = loopdeck.bridges([("la", "a", 1), ("lb", "b", 0), ("lc", "c", 1)])
    lines = text.splitlines()
    assert lines == ["adrive [lb]", "+ [b] drive", "adrive_inverted [la lc]", "+ [a c] drive_inverted"]


class Deck(Ring):
    """Ring whose fit runs give synthetic figures: bands 3.1% apart, 66 kHz a code."""

    def __init__(self, scale):
        super().__init__(scale)
        self.decks = []
        self.release_ns = None

    def release_time(self, plusargs):
        return 12.0

    def fit_deck(self, name, preset, decision, stop_ns):
        self.decks.append((preset["band"], preset["code"], decision))
        return Path(name), None

    def run(self, paths):
        return [f"{path}.log" for path in paths]

    def figures(self, band, code, decision):
        fast = FAST[decision]
        tail = 300.0 + UA_PER_CODE * (code - 512)
        freq = self.mid(band) * (1 + 66e3 / self.mid(band) * (code - 512)) + SLOPE * WEIGHT * (fast - 10.7)
        return {"itail_ua": tail, "ifast_ua": fast, "freq_hz": freq, "early": float(decision == "early"),
                "first_div_ns": 12.0, "release_ns": 12.0, "ref_edges_ns": [5.0 + 20 * k for k in range(8)]}


def test_presets_fit_the_first_target_and_carry_it_to_the_second(monkeypatch):
    deck = Deck(1.0)
    monkeypatch.setattr(loopdeck, "fit_figures", lambda wave, log, vdd: deck.figures(*deck.decks[
        [f"{name}.log" for name in (f"fit_b{b:02d}_c{c:04d}_{d}" for b, c, d in deck.decks)].index(log)]))
    deck.env = {"vdd": 1.8}
    (high, fit), (low, _) = deck.presets([1000e6, 950e6], 20)
    print(f"presets {high}, {low}; fit runs {deck.decks}")
    assert len(deck.decks) == 4 and deck.decks[3][2] == "early"
    assert high["n"] == low["n"] == 20 and deck.release_ns == 12.0
    for preset, target in ((high, 1000e6), (low, 950e6)):
        frequency = deck.mid(preset["band"]) + 66e3 * (preset["code"] - 512)
        assert abs(frequency - target) < 66e3
    assert low["band"] < high["band"]
    assert fit.code_for(1000e6) == pytest.approx(high["code"], abs=0.5)


def test_moved_fit_finds_the_code_in_a_slower_band():
    slower = {key: value * 0.95 if key == "freq_hz" else value for key, value in synthetic(300, "early").items()}
    moved = fit_of().moved(slower)
    print(f"moved fit: 950 MHz at code {moved.code_for(950e6):.3f} in a band 0.95 times as fast")
    assert moved.code_for(950e6) == pytest.approx(310, abs=0.1)
    assert moved.slope == pytest.approx(0.95 * SLOPE, rel=0.005)
    assert moved.fast_weight == pytest.approx(WEIGHT, rel=1e-9)


def test_moved_fit_needs_an_early_run():
    with pytest.raises(BenchError, match="early"):
        fit_of().moved(synthetic(300, "late"))


def test_every_loop_deck_form_runs_at_trtol_1():
    print("loop decks: search, fit and transistor forms share COMMON, which sets trtol=1")
    assert ".option method=trap rshunt=1e12 klu trtol=1\n" in loopdeck.COMMON
