import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

import model
from model.params import read_params

ROOT = Path(__file__).parent.parent
TT = Path(__file__).parent / "cases" / "model_params_tt.txt"

# a stand-in for ngspice: prints the file named after the deck, and exits with its status
FAKE_NGSPICE = """#!/bin/sh
deck=$(basename "$2" .sp)
cat "$FAKE_OUTPUT/$deck.txt"
exit $(cat "$FAKE_OUTPUT/status" 2>/dev/null || echo 0)
"""


SCHEMATIC_NETLIST = ".subckt bias NBIAS VCM\n.ends\n"


def run_bench(tmp_path, filter_lines, block_lines, status=0, environment=True, netlist=SCHEMATIC_NETLIST):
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

    (tmp_path / "cells.spice").write_text(netlist)

    env = {"PATH": f"{tools}:{os.environ['PATH']}", "FAKE_OUTPUT": str(output), "PYTHONPATH": str(ROOT)}
    if environment:
        env.update(SIGNOFF_DIR=str(run_dir), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                   SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_CORNER="tt")
    done = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=env, capture_output=True, text=True)
    printed = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    return done, printed, run_dir


FILTER = ["tune: VTUNE_F 1.564 V", "vtune_f = 1.564", "vtune_q = 1.601", "ct_code = 5", "x1_cm_v = 0.7961",
          "x2_cm_v = 0.7974", "fc_mhz = 50.3", "bw_mhz = 4.94"]
BLOCKS = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"] + [
    line.strip() for line in TT.read_text().splitlines() if not line.startswith("*")]


def test_bench_compares_the_model_with_the_transistors(tmp_path):
    done, printed, run_dir = run_bench(tmp_path, FILTER, BLOCKS)
    assert done.returncode == 0, done.stderr
    expected = model.model_figures(TT)["model_fc_mhz"]
    assert float(printed["model_fc_mhz"]) == pytest.approx(expected, abs=1e-3)
    assert float(printed["transistor_fc_mhz"]) == 50.3
    assert float(printed["fc_err_pct"]) == pytest.approx(100 * (50.3 - expected) / 50.3, abs=1e-3)

    # the parameter file holds the blocks' figures only, and the pins and code it was taken at
    params = (run_dir / "params.txt").read_text()
    assert "vtune_f 1.564 V, vtune_q 1.601 V, x1_cm_v 0.7961 V" in params and "Doing analysis" not in params
    assert params.splitlines()[0].endswith(", ct_code 5")

    # the block testbench runs at the search's code
    deck = (run_dir / "model_blocks.sp").read_text()
    assert ".param ct_code=5\n" in deck and ".param vtune_f=1.564\n" in deck
    assert float(printed["ct_code"]) == 5 and float(printed["vtune_q"]) == 1.601


def test_bench_error_is_positive_both_ways(tmp_path):
    expected = model.model_figures(TT)["model_fc_mhz"]
    below = [line if not line.startswith("fc_mhz") else f"fc_mhz = {expected - 0.3:.4f}" for line in FILTER]
    done, printed, _ = run_bench(tmp_path, below, BLOCKS)
    assert done.returncode == 0, done.stderr
    assert float(printed["fc_err_pct"]) == pytest.approx(100 * 0.3 / (expected - 0.3), abs=1e-3)


@pytest.mark.parametrize("case", ["no_fc", "no_common_mode", "garbled_fc", "no_code", "fractional_code",
                                  "code_out_of_range", "missing_block", "missing_bank", "garbled_block",
                                  "ngspice_error", "exit_status", "no_environment"])
def test_bench_fails(tmp_path, case):
    filter_lines, block_lines, status, environment = list(FILTER), list(BLOCKS), 0, True
    code = {"fractional_code": "ct_code = 2.5", "code_out_of_range": "ct_code = 8"}.get(case)
    if code:
        filter_lines = [line if not line.startswith("ct_code") else code for line in filter_lines]
    if case == "no_code":
        filter_lines = [line for line in filter_lines if not line.startswith("ct_code")]
    if case == "missing_bank":
        block_lines = [line for line in block_lines if not line.startswith("bank_g1_us")]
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
    reason = {"no_code": "no ct_code", "fractional_code": "ct_code = 2.5", "code_out_of_range": "ct_code = 8",
              "missing_bank": "no bank_g1_us"}.get(case)
    if reason:
        assert reason in done.stderr


# the code pins of the block testbench, in ngspice itself

def code_pins(tmp_path, code, vdd=1.8):
    lines = [line for line in (ROOT / "benches/model_blocks.sp").read_text().splitlines()
             if line.startswith((".param ct_bit", "vct"))]
    assert len(lines) == 6
    deck = ["code pins", f".param vdd={vdd} ct_code={code}", *lines,
            "rct2 ct2 0 1k", "rct1 ct1 0 1k", "rct0 ct0 0 1k",
            ".control", "op", "print v(ct2) v(ct1) v(ct0)", ".endc", ".end"]
    path = tmp_path / f"code{code}.sp"
    path.write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return [float(re.search(rf"^v\({pin}\) = (\S+)$", done.stdout, re.M)[1]) for pin in ("ct2", "ct1", "ct0")]


@pytest.mark.parametrize("code, bits", [(0, (0, 0, 0)), (1, (0, 0, 1)), (3, (0, 1, 1)), (4, (1, 0, 0)),
                                        (6, (1, 1, 0)), (7, (1, 1, 1))])
def test_code_pins(tmp_path, code, bits):
    assert code_pins(tmp_path, code, vdd=1.62) == pytest.approx([1.62 * bit for bit in bits], abs=1e-9)


CORE_NETLIST = """.subckt LADDER_BPF INP INN
Cw0 AX1P VSS 1e-14
Cw1 AX1N VSS 1e-14
.ends
.subckt bias NBIAS VCM
.ends
"""


def test_deck_takes_the_extracted_core_in_place_of_its_schematic(tmp_path):
    done, _, run_dir = run_bench(tmp_path, FILTER, BLOCKS, netlist=CORE_NETLIST)
    assert done.returncode == 0, done.stderr
    deck = (run_dir / "filter_ac.sp").read_text()
    assert "cells/ladder_bpf.spice" not in deck
    assert f".include {tmp_path / 'cells.spice'}" in deck
    assert f".include {ROOT}/benches/filter_tune.inc" in deck

    # the core's wiring goes to the model, 10 fF a side on A.X1 and nothing elsewhere
    params = read_params(run_dir / "params.txt")
    assert params["wire_a1_a1_ff"] == pytest.approx(10.0)
    assert params["wire_c1_c1_ff"] == 0 and params["wire_a1_b1_ff"] == 0


def test_schematic_netlist_keeps_the_wiring_estimate(tmp_path):
    done, _, run_dir = run_bench(tmp_path, FILTER, BLOCKS)
    assert done.returncode == 0, done.stderr
    assert "X1 wiring is the estimate" in done.stderr
    assert "wire_" not in (run_dir / "params.txt").read_text()


def test_garbled_core_capacitor_fails(tmp_path):
    garbled = CORE_NETLIST.replace("1e-14", "ten", 1)
    done, printed, _ = run_bench(tmp_path, FILTER, BLOCKS, netlist=garbled)
    assert done.returncode != 0 and "not a number" in done.stderr
    assert "fc_err_pct" not in printed
