"""Ring model arguments from osc bench tables, and temperature fractions from ring_span runs."""

import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
SPEC = importlib.util.spec_from_file_location("fit_ring", ROOT / "bench" / "logic" / "fit_ring.py")
fit_ring = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(fit_ring)
BenchError = fit_ring.BenchError

TOP = 1200.0
CAP = 0.03
GAIN = 7e-5


def law(band, code, scale=1.0, r=1):
    """A ring that follows the band law exactly, range r at scale r of range 1."""
    return scale * (1 + 0.3 * (r - 1)) * TOP / (1 + CAP * (31 - band)) * (1 + GAIN * (code - 512))


def settings(scale=1.0, low_scale=None):
    table = {(1, b, c): law(b, c, scale) for b in range(32) for c in (0, 1023)}
    table[(1, 0, 0)] = law(0, 0, low_scale or scale)
    for r in (0, 2, 3):
        table[(r, 0, 0)] = law(0, 0, low_scale or scale, r)
        table[(r, 31, 1023)] = law(31, 1023, scale, r)
    return table


def write(path, table):
    lines = [fit_ring.TABLE_HEADER] + [f"{r} {b} {c} {mhz:.6f}" for (r, b, c), mhz in sorted(table.items())]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ring_arguments_recover_the_law(tmp_path):
    arguments = fit_ring.ring_arguments(fit_ring.read_settings(write(tmp_path / "t.txt", settings())))
    assert arguments["ring_dac_gain"] == pytest.approx(GAIN, rel=2e-3)
    assert arguments["ring_band_cap"] == pytest.approx(CAP, rel=1e-3)
    assert arguments["ring_f1"] == pytest.approx(TOP, rel=1e-4)
    assert arguments["ring_b24"] == pytest.approx(law(24, 512), rel=1e-5)
    assert arguments["ring_r1_b3_c1023"] == pytest.approx(law(3, 1023), rel=1e-6)
    # range 2's top setting at code 1023 gives its mid-code frequency of band 31
    assert arguments["ring_f2"] == pytest.approx(law(31, 512, r=2), rel=1e-4)


def test_temperature_fractions_by_range_end():
    cold = settings(0.80)
    room = settings()
    hot = settings(1.25, low_scale=1.40)
    fractions = fit_ring.temperature_fractions([cold, room, hot], 1)
    assert fractions["hot_r1_high"] == pytest.approx(0.25)
    assert fractions["hot_r1_low"] == pytest.approx(0.40)
    assert fractions["cold_r3_low"] == pytest.approx(-0.20)
    assert fractions["cold_r0_high"] == pytest.approx(-0.20)
    assert fractions["room_r2_low"] == 0.0


def test_temperature_fractions_from_a_fit_at_one_end():
    cold = settings(0.80)
    room = settings()
    hot = settings(1.25, low_scale=1.40)
    fractions = fit_ring.temperature_fractions([cold, room, hot], 2)
    assert fractions["hot_r1_high"] == 0.0
    assert fractions["room_r1_high"] == pytest.approx(1 / 1.25 - 1)
    assert fractions["room_r1_low"] == pytest.approx(1 / 1.40 - 1)
    assert fractions["cold_r1_high"] == pytest.approx(0.80 / 1.25 - 1)
    # from the cold end the same runs give the changes the other way
    upward = fit_ring.temperature_fractions([cold, room, hot], 0)
    assert upward["hot_r1_high"] == pytest.approx(1.25 / 0.80 - 1)
    assert upward["cold_r1_high"] == 0.0


def test_a_range_missing_at_one_temperature_fails():
    cold = settings(0.8)
    del cold[(2, 31, 1023)]
    with pytest.raises(BenchError):
        fit_ring.temperature_fractions([cold, settings(), settings(1.2)], 1)


def test_range_one_needs_every_band():
    table = settings()
    del table[(1, 7, 0)]
    with pytest.raises(BenchError):
        fit_ring.ring_arguments(table)


@pytest.mark.parametrize("text", ["", "range band code\n", fit_ring.TABLE_HEADER + "\n1 2 3\n",
                                  fit_ring.TABLE_HEADER + "\n1 2 0 fast\n", fit_ring.TABLE_HEADER + "\n5 2 0 900\n",
                                  fit_ring.TABLE_HEADER + "\n1 2 0 -900\n"])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        fit_ring.read_settings(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(BenchError):
        fit_ring.read_settings(tmp_path / "none.txt")
    with pytest.raises(BenchError):
        fit_ring.table_of(tmp_path)


def span_log(folder, figures, extra=""):
    """A ring_span run folder whose command.log prints these range ends."""
    run = folder / "spec" / "ring_span" / "tt"
    run.mkdir(parents=True)
    lines = ["ring: 14 settings at tt, 2 processes"]
    for r, (low, high) in enumerate(figures):
        lines += [f"fmin_r{r}_mhz = {low:.2f}", f"fmax_r{r}_mhz = {high:.2f}", f"swing_top_r{r}_v = 0.800"]
    (run / "command.log").write_text("\n".join(lines) + "\n" + extra)
    return folder


ENDS = [(263.43, 708.82), (565.37, 1206.93), (699.17, 1379.69), (935.06, 1705.88)]


def test_span_gives_each_range_end(tmp_path):
    read = fit_ring.read_span(span_log(tmp_path, ENDS))
    assert read[(1, 0, 0)] == pytest.approx(565.37)
    assert read[(1, 31, 1023)] == pytest.approx(1206.93)
    assert read[(3, 0, 0)] == pytest.approx(935.06)
    assert len(read) == 8


def test_span_fractions_follow_the_runs(tmp_path):
    room = fit_ring.read_span(span_log(tmp_path / "room", ENDS))
    hot = fit_ring.read_span(span_log(tmp_path / "hot", [(2 * low, 1.1 * high) for low, high in ENDS]))
    cold = fit_ring.read_span(span_log(tmp_path / "cold", [(0.5 * low, 0.9 * high) for low, high in ENDS]))
    fractions = fit_ring.temperature_fractions([cold, room, hot], 1)
    assert fractions["hot_r2_low"] == pytest.approx(1.0, rel=1e-4)
    assert fractions["hot_r2_high"] == pytest.approx(0.1, rel=1e-4)
    assert fractions["cold_r2_low"] == pytest.approx(-0.5, rel=1e-4)
    assert fractions["cold_r2_high"] == pytest.approx(-0.1, rel=1e-4)
    # the hot and cold runs swapped give the other signs
    swapped = fit_ring.temperature_fractions([hot, room, cold], 1)
    assert swapped["hot_r2_low"] == pytest.approx(-0.5, rel=1e-4)
    assert swapped["cold_r2_low"] == pytest.approx(1.0, rel=1e-4)


def test_span_missing_a_range_fails(tmp_path):
    with pytest.raises(BenchError):
        fit_ring.read_span(span_log(tmp_path, ENDS[:3]))


@pytest.mark.parametrize("extra", ["fmin_r1_mhz = fast\n", "fmax_r2_mhz = -5.00\n", "fmin_r0_mhz = 0\n",
                                   "fmax_r3_mhz = 1800.00\n"])
def test_span_garbled_figure_fails(tmp_path, extra):
    with pytest.raises(BenchError):
        fit_ring.read_span(span_log(tmp_path, ENDS, extra))


def test_span_missing_log_fails(tmp_path):
    with pytest.raises(BenchError):
        fit_ring.read_span(tmp_path)


def test_a_corner_without_its_span_fails(tmp_path):
    with pytest.raises(BenchError, match="no --span"):
        fit_ring.main(["--corner", f"tt={tmp_path},27", "--out", str(tmp_path)])
    with pytest.raises(BenchError, match="COLD,ROOM,HOT"):
        fit_ring.main(["--corner", f"tt={tmp_path},27", "--span", f"tt={tmp_path}", "--out", str(tmp_path)])


@pytest.mark.parametrize("corner", ["tt={folder}", "tt={folder},30", "tt={folder},hot", "tt=,27"])
def test_a_corner_without_its_temperature_fails(tmp_path, corner):
    with pytest.raises(BenchError, match="CELSIUS"):
        fit_ring.main(["--corner", corner.format(folder=tmp_path), "--span", f"tt={tmp_path},{tmp_path},{tmp_path}",
                       "--out", str(tmp_path)])


def test_the_fit_writes_its_temperature_and_changes(tmp_path):
    osc = tmp_path / "osc" / "spec" / "osc" / "ss_hot"
    osc.mkdir(parents=True)
    write(osc / fit_ring.TABLE_NAME, settings())
    cold = span_log(tmp_path / "cold", [(0.5 * low, 0.7 * high) for low, high in ENDS])
    room = span_log(tmp_path / "room", [(0.8 * low, 0.9 * high) for low, high in ENDS])
    hot = span_log(tmp_path / "hot", ENDS)
    fit_ring.main(["--corner", f"ss_hot={tmp_path / 'osc'},125", "--span", f"ss_hot={cold},{room},{hot}",
                   "--out", str(tmp_path)])
    lines = (tmp_path / "ring_ss_hot.args").read_text().splitlines()
    assert lines[0].startswith("# Generated by bench/logic/fit_ring.py")
    values = dict(line[1:].split("=") for line in lines if line.startswith("+"))
    assert values["fit_celsius"] == "125"
    assert float(values["hot_r1_low"]) == 0.0
    assert float(values["cold_r1_low"]) == pytest.approx(-0.5, abs=1e-4)
    assert float(values["room_r3_high"]) == pytest.approx(-0.1, abs=1e-4)


CARRY_HEADER = ("corner,process,vdd,passives,celsius,r0_low,r0_high,r1_low,r1_high,r2_low,r2_high,r3_low,r3_high")


def ends_table(path, rows):
    lines = [CARRY_HEADER] + [",".join([corner, "ff", str(vdd), "low", str(celsius)]
                                       + [f"{factor * x:.3f}" for x in (300, 800, 600, 1300, 750, 1480, 1030, 1850)])
                              for corner, vdd, celsius, factor in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


SOURCE = "# a fitted ring\n+ring_f1=1249.73\n+ring_band_cap=0.03\n+fit_celsius=-40\n+cold_r0_low=0.00000\n"


@pytest.fixture
def ends(tmp_path):
    return ends_table(tmp_path / "ends.csv", [("ff_cold", 1.89, -40, 1.0), ("ff_cold_18", 1.8, -40, 0.98),
                                              ("ff_27", 1.8, 27, 1.25), ("ff_hot_18", 1.8, 125, 1.6)])


def test_carry_takes_each_change_against_the_source_corner(ends):
    lines = fit_ring.carried(SOURCE, "ff_cold", 1.8, fit_ring.range_hold.read_rows(ends))
    assert lines[0].startswith("# Generated by bench/logic/fit_ring.py --carry from ring_ff_cold.args")
    values = dict(line[1:].split("=") for line in lines if line.startswith("+"))
    assert values["ring_f1"] == "1249.73" and values["fit_celsius"] == "-40" and values["carried"] == "1"
    assert float(values["cold_r0_low"]) == pytest.approx(-0.02, abs=1e-4)
    assert float(values["room_r2_high"]) == pytest.approx(0.25, abs=1e-4)
    assert float(values["hot_r3_low"]) == pytest.approx(0.6, abs=1e-4)
    assert sum(line.startswith(("+cold_r", "+room_r", "+hot_r")) for line in lines) == 24


def test_carry_writes_the_file(ends, tmp_path):
    (tmp_path / "ring_ff_cold.args").write_text(SOURCE)
    fit_ring.main(["--carry", "ff_18=ff_cold,1.8", "--ends", str(ends), "--out", str(tmp_path)])
    assert "+carried=1" in (tmp_path / "ring_ff_18.args").read_text().splitlines()


@pytest.mark.parametrize("source, vdd, text", [
    ("ff_hot", 1.8, SOURCE),                                          # no such corner in the table
    ("ff_cold", 1.71, SOURCE),                                        # no rows at that supply
    ("ff_cold", 1.8, SOURCE.replace("fit_celsius=-40", "fit_celsius=27")),   # fitted elsewhere
    ("ff_cold", 1.8, SOURCE.replace("+fit_celsius=-40\n", "")),      # no fit temperature
    ("ff_cold", 1.8, "+fit_celsius=-40\n"),                           # no ring arguments
])
def test_a_wrong_carry_fails(ends, source, vdd, text):
    with pytest.raises(BenchError):
        fit_ring.carried(text, source, vdd, fit_ring.range_hold.read_rows(ends))


@pytest.mark.parametrize("given", ["ff_18=ff_cold", "ff_18=ff_cold,high", "ff_18=nokit,1.8"])
def test_a_garbled_or_missing_carry_source_fails(ends, tmp_path, given):
    (tmp_path / "ring_ff_cold.args").write_text(SOURCE)
    with pytest.raises(BenchError):
        fit_ring.main(["--carry", given, "--ends", str(ends), "--out", str(tmp_path)])


CONFIG = """[[corner]]
name = "tt_cold"
process = "tt"
vdd = 1.8
temp = -40

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "tt_hot"
process = "tt"
vdd = 1.8
temp = 125
res = "high"
"""


def test_table_corners_read_each_configuration(tmp_path):
    (tmp_path / "a.toml").write_text(CONFIG)
    corners = fit_ring.table_corners([tmp_path / "a.toml"])
    assert corners == {"tt_cold": ("tt", 1.8, "typical", -40), "tt": ("tt", 1.8, "typical", 27),
                       "tt_hot": ("tt", 1.8, "high", 125)}


def test_committed_configurations_name_the_fifteen_corners():
    corners = fit_ring.table_corners()
    assert len(corners) == 15 and corners["ss_hot"] == ("ss", 1.71, "high", 125)


@pytest.mark.parametrize("text", ["[[corner]]\nname = \"tt\"\n", "[[corner\n", None])
def test_garbled_or_missing_configurations_fail(tmp_path, text):
    if text is not None:
        (tmp_path / "a.toml").write_text(text)
    with pytest.raises(BenchError):
        fit_ring.table_corners([tmp_path / "a.toml"])


def test_the_table_carries_each_run_into_its_row(tmp_path):
    (tmp_path / "a.toml").write_text(CONFIG)
    corners = fit_ring.table_corners([tmp_path / "a.toml"])
    for name, scale in (("tt_cold", 0.8), ("tt", 1.0), ("tt_hot", 1.3)):
        span_log(tmp_path / "runs" / name, [(scale * low, scale * high) for low, high in ENDS])
    path = tmp_path / "ends.csv"
    path.write_text(fit_ring.ends_table(tmp_path / "runs", corners))
    ends = fit_ring.range_hold.read_ends(path)
    assert ends[("tt", 1.8)][27][1] == (565.37, 1206.93)
    assert ends[("tt", 1.8)][125][3] == (pytest.approx(1.3 * 935.06, abs=0.01), pytest.approx(1.3 * 1705.88, abs=0.01))
    assert ends[("tt", 1.8)][-40][0][0] == pytest.approx(0.8 * 263.43, abs=0.01)


def test_the_table_fails_for_a_missing_run(tmp_path):
    (tmp_path / "a.toml").write_text(CONFIG)
    span_log(tmp_path / "runs" / "tt", ENDS)
    with pytest.raises(BenchError):
        fit_ring.ends_table(tmp_path / "runs", fit_ring.table_corners([tmp_path / "a.toml"]))
