import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

import model

ROOT = Path(__file__).parent.parent
TT = Path(__file__).parent / "cases" / "model_params_tt.txt"

# a stand-in for ngspice: prints the file named after the deck, and exits with its status
FAKE_NGSPICE = """#!/bin/sh
deck=$(basename "$2" .sp)
cat "$FAKE_OUTPUT/$deck.txt"
exit $(cat "$FAKE_OUTPUT/status" 2>/dev/null || echo 0)
"""


def run_bench(tmp_path, filter_lines, block_lines, status=0, environment=True):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(FAKE_NGSPICE)
    (tools / "ngspice").chmod(0o755)
    output = tmp_path / "output"
    output.mkdir()
    (output / "filter_ac.txt").write_text("\n".join(filter_lines) + "\n")
    (output / "model_blocks.txt").write_text("\n".join(block_lines) + "\n")
    (output / "status").write_text(str(status))
    run_dir = tmp_path / "run"
    run_dir.mkdir()

    env = {"PATH": f"{tools}:{os.environ['PATH']}", "FAKE_OUTPUT": str(output), "PYTHONPATH": str(ROOT)}
    if environment:
        env.update(SIGNOFF_DIR=str(run_dir), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                   SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_CORNER="tt")
    done = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=env, capture_output=True, text=True)
    printed = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    return done, printed, run_dir


FILTER = ["tune: VTUNE_F 1.564 V", "vtune_f = 1.564", "vtune_q = 1.601", "x1_cm_v = 0.7961", "x2_cm_v = 0.7974",
          "fc_mhz = 50.3", "bw_mhz = 4.94"]
BLOCKS = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"] + [
    line.strip() for line in TT.read_text().splitlines() if not line.startswith("*")]


def test_bench_compares_the_model_with_the_transistors(tmp_path):
    done, printed, run_dir = run_bench(tmp_path, FILTER, BLOCKS)
    assert done.returncode == 0, done.stderr
    expected = model.model_figures(TT)["model_fc_mhz"]
    assert float(printed["model_fc_mhz"]) == pytest.approx(expected, abs=1e-3)
    assert float(printed["transistor_fc_mhz"]) == 50.3
    assert float(printed["fc_err_pct"]) == pytest.approx(100 * (50.3 - expected) / 50.3, abs=1e-3)

    # the parameter file holds the blocks' figures only, and the pins it was taken at
    params = (run_dir / "params.txt").read_text()
    assert "vtune_f 1.564 V, vtune_q 1.601 V, x1_cm_v 0.7961 V" in params and "Doing analysis" not in params


def test_bench_error_is_positive_both_ways(tmp_path):
    expected = model.model_figures(TT)["model_fc_mhz"]
    below = [line if not line.startswith("fc_mhz") else f"fc_mhz = {expected - 0.3:.4f}" for line in FILTER]
    done, printed, _ = run_bench(tmp_path, below, BLOCKS)
    assert done.returncode == 0, done.stderr
    assert float(printed["fc_err_pct"]) == pytest.approx(100 * 0.3 / (expected - 0.3), abs=1e-3)


@pytest.mark.parametrize("case", ["no_fc", "no_common_mode", "garbled_fc", "missing_block", "garbled_block", "ngspice_error", "exit_status", "no_environment"])
def test_bench_fails(tmp_path, case):
    filter_lines, block_lines, status, environment = list(FILTER), list(BLOCKS), 0, True
    if case == "no_fc":
        filter_lines = [line for line in filter_lines if not line.startswith("fc_mhz")]
    if case == "no_common_mode":
        filter_lines = [line for line in filter_lines if not line.startswith("x2_cm_v")]
    if case == "garbled_fc":
        filter_lines = [line if not line.startswith("fc_mhz") else "fc_mhz = 49.9x" for line in filter_lines]
    if case == "missing_block":
        block_lines = [line for line in block_lines if not line.startswith("res_c11_ff")]
    if case == "garbled_block":
        block_lines = [line if not line.startswith("res_c11_ff") else "res_c11_ff = 1.4e+" for line in block_lines]
    if case == "ngspice_error":
        block_lines.append("Error: no such vector res_g11")
    if case == "exit_status":
        status = 1
    if case == "no_environment":
        environment = False

    done, printed, _ = run_bench(tmp_path, filter_lines, block_lines, status, environment)
    assert done.returncode != 0
    assert "fc_err_pct" not in printed
    assert done.stderr.strip()
