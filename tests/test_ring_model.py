"""The ring model's measured curves and lags, run in Icarus."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")

# Band 20 to 24 at 50 ns, code 512 to 768 at 150 ns, short opened at 250 ns;
# the times of edges 100, 250 and 350 in ns
BENCH = """
`timescale 1ns/1fs
module tb;
    logic run = 1'b0, ready = 1'b1, short = 1'b1;
    logic [1:0] range = 2'd1;
    logic [4:0] band = 5'd20;
    logic [9:0] code = 10'd512;
    real tail = 1.0, fast = 0.0;
    logic ring;
    int edges = 0;
    wandl_ring_model ring_model (.*);
    always @(posedge ring) begin
        edges++;
        if (edges == 100 || edges == 250 || edges == 350)
            $display("edge_%0d = %.6f", edges, $realtime);
    end
    initial begin
        #1 run = 1'b1;
        #49 band = 5'd24;
        #100 code = 10'd768;
        #100 short = 1'b0;
        #150 $display("code_for = %0d", ring_model.code_for(1010.0, 1, 24));
        $finish;
    end
endmodule
"""

CURVES = ["+ring_r1_b20_c256=900", "+ring_r1_b20_c512=950", "+ring_r1_b20_c768=990",
          "+ring_r1_b24_c256=960", "+ring_r1_b24_c512=1000", "+ring_r1_b24_c768=1030"]


def run_model(tmp_path, plusargs):
    bench = tmp_path / "tb.sv"
    bench.write_text(BENCH)
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "model" / "wandl_ring_model.sv"),
                    str(bench)], check=True, capture_output=True, text=True)
    ran = subprocess.run(["vvp", "-n", str(image)] + CURVES + plusargs, capture_output=True, text=True)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    values = {}
    for line in ran.stdout.splitlines():
        if " = " in line:
            key, value = line.split(" = ")
            values[key] = float(value)
    return values


def test_curves_set_the_frequency_and_the_code(tmp_path):
    found = run_model(tmp_path, [])
    # Edges 1 to 48 in 0.3 + 49.7 ns at 950 MHz, where the next half period
    # ends at 50.3 ns, then 1000 MHz
    at_switch = 1.3 + 47.5 / 0.95
    assert found["edge_100"] == pytest.approx(at_switch + 0.5 / 0.95 + 51.5, abs=0.6)
    assert found["edge_350"] - found["edge_250"] == pytest.approx(100 / 1.03, abs=0.01)
    assert found["code_for"] == 512 + round(10 / 30 * 256)


def test_lags_cost_their_phase(tmp_path):
    plain = run_model(tmp_path, [])

    # A band step from 950 to 1000 MHz lagging wholly with 5 ns loses 0.25 cycles
    lagged = run_model(tmp_path, ["+ring_band_tau_ns=5", "+ring_band_lag=1"])
    assert lagged["edge_100"] - plain["edge_100"] == pytest.approx(0.25 / 1.0, rel=0.02)

    # The DAC step from 1000 to 1030 MHz with a lag of 20 ns loses 0.6 cycles
    # by edge 250, 100 ns later
    dac = run_model(tmp_path, ["+ring_dac_tau_ns=20", "+ring_dac_lag=1"])
    assert dac["edge_250"] - plain["edge_250"] == pytest.approx(0.6 * (1 - 2.718281828 ** -5) / 1.03, rel=0.02)

    # Half of it with a share of 0.5, and a gain where the share is negative
    half = run_model(tmp_path, ["+ring_dac_tau_ns=20", "+ring_dac_lag=0.5"])
    assert half["edge_250"] - plain["edge_250"] == pytest.approx(0.5 * (dac["edge_250"] - plain["edge_250"]),
                                                                 rel=0.02)
    ahead = run_model(tmp_path, ["+ring_dac_tau_ns=20", "+ring_dac_lag=-0.5"])
    assert ahead["edge_250"] - plain["edge_250"] == pytest.approx(-(half["edge_250"] - plain["edge_250"]),
                                                                  rel=0.02)

    # Opening the short with a step of +1% shortens the 100 periods after it by 1%
    short = run_model(tmp_path, ["+ring_short_step=0.01"])
    assert short["edge_350"] - short["edge_250"] == pytest.approx(
        (plain["edge_350"] - plain["edge_250"]) / 1.01, rel=1e-3)


def test_zero_lags_change_nothing(tmp_path):
    plain = run_model(tmp_path, [])
    zero = run_model(tmp_path, ["+ring_band_tau_ns=0", "+ring_band_lag=1", "+ring_dac_tau_ns=5",
                                "+ring_dac_lag=0", "+ring_short_step=0"])
    assert zero == plain


def test_a_curve_that_falls_is_refused(tmp_path):
    bench = tmp_path / "tb.sv"
    bench.write_text(BENCH)
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "model" / "wandl_ring_model.sv"),
                    str(bench)], check=True, capture_output=True, text=True)
    ran = subprocess.run(["vvp", "-n", str(image), "+ring_r1_b20_c256=900", "+ring_r1_b20_c512=880"],
                         capture_output=True, text=True)
    assert ran.returncode != 0 or "FATAL" in ran.stdout + ran.stderr
    single = subprocess.run(["vvp", "-n", str(image), "+ring_r1_b20_c256=900"], capture_output=True, text=True)
    assert single.returncode != 0 or "FATAL" in single.stdout + single.stderr
