"""Cell, flop and area figures from Yosys's stat report."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import synth  # noqa: E402

LIBERTY = """library (kit) {
    cell ("k__dfrtp_1") {
        area : 25.0;
        ff ("IQ","IQ_N") { clocked_on : "CLK"; }
    }
    cell ("k__dlxtn_1") {
        latch ("IQ","IQ_N") { enable : "!GATE_N"; }
    }
    cell ("k__dlclkp_1") {
        clock_gating_integrated_cell : "latch_posedge";
        latch ("IQ","IQ_N") { enable : "!CLK"; }
    }
    cell ("k__nand2_1") {
        pin ("Y") { function : "!(A&B)"; }
    }
}
"""


def stat(cells, area=123.5, top="wandl_logic"):
    return json.dumps({"modules": {f"\\{top}": {
        "num_cells": sum(cells.values()), "area": area, "num_cells_by_type": cells}}})


def test_sorts_the_sequential_cells_by_kind():
    assert synth.sequential_cells(LIBERTY) == {
        "k__dfrtp_1": "flop", "k__dlxtn_1": "latch", "k__dlclkp_1": "clock_gate"}


def test_counts_cells_flops_and_area():
    kinds = synth.sequential_cells(LIBERTY)
    figures = synth.summary(stat({"k__dfrtp_1": 7, "k__nand2_1": 30, "k__dlclkp_1": 1, "k__dlxtn_1": 2}), kinds)
    assert figures == {"cells": 40, "flops": 7, "latches": 2, "clock_gates": 1, "area_um2": 123.5}


def test_twice_the_flops_read_twice():
    kinds = synth.sequential_cells(LIBERTY)
    one = synth.summary(stat({"k__dfrtp_1": 7, "k__nand2_1": 30}), kinds)
    two = synth.summary(stat({"k__dfrtp_1": 14, "k__nand2_1": 30}), kinds)
    assert (one["flops"], two["flops"]) == (7, 14)
    assert two["cells"] - one["cells"] == 7


@pytest.mark.parametrize("text", [
    "",
    "{\"modules\": ",
    stat({"k__nand2_1": 3}, top="other"),
    json.dumps({"modules": {"\\wandl_logic": {"num_cells": 3, "num_cells_by_type": {"k__nand2_1": 3}}}}),
    stat({"k__nand2_1": 3, "$_DFF_P_": 1}),
])
def test_a_missing_or_garbled_report_fails(text):
    with pytest.raises(synth.SynthError):
        synth.summary(text, synth.sequential_cells(LIBERTY))


def test_a_cell_count_that_disagrees_with_its_types_fails():
    text = json.loads(stat({"k__nand2_1": 3}))
    text["modules"]["\\wandl_logic"]["num_cells"] = 4
    with pytest.raises(synth.SynthError):
        synth.summary(json.dumps(text), synth.sequential_cells(LIBERTY))


def test_a_liberty_without_cells_fails():
    with pytest.raises(synth.SynthError):
        synth.sequential_cells("library (kit) { }")
