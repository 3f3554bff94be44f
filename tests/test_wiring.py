from pathlib import Path

import numpy as np
import pytest

from model.params import NODE_NAMES, ParameterError, WIRING, read_params
from model.ladder import FIXED_LOAD, NODES, Ladder, wiring_of
from model.wiring import WiringError, core_wiring

TT = Path(__file__).parent / "cases" / "model_params_tt.txt"
A1, A2, B1, C1 = (NODE_NAMES.index(node) for node in ("a1", "a2", "b1", "c1"))


def netlist(*capacitors):
    lines = ["* outside the core", "C9 AX1P 0 1e-12", ".subckt ladder_bpf INP INN OUTP OUTN"]
    lines += [f"Cw{number} {first} {second} {value}" for number, (first, second, value) in enumerate(capacitors)]
    lines += ["X0 AX1P AX1N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.35", ".ends", "C8 OUTP 0 1e-12"]
    return "\n".join(lines) + "\n"


def test_ground_capacitors_of_a_pair_give_their_mean():
    wiring = core_wiring(netlist(("AX1P", "VSS", "10f"), ("AX1N", "VSS", "6e-15")))
    assert wiring[A1, A1] == pytest.approx(8.0)
    assert np.count_nonzero(wiring) == 1


def test_capacitor_across_a_pair_counts_twice():
    wiring = core_wiring(netlist(("outp", "outn", "5f")))
    assert wiring[C1, C1] == pytest.approx(10.0)


def test_coupling_between_nodes_takes_its_sign_from_the_sides():
    straight = core_wiring(netlist(("AX1P", "BX1P", "4f")))
    crossed = core_wiring(netlist(("AX1P", "BX1N", "4f")))
    assert straight[A1, A1] == pytest.approx(2.0) and straight[B1, B1] == pytest.approx(2.0)
    assert straight[A1, B1] == pytest.approx(-2.0) and straight[B1, A1] == pytest.approx(-2.0)
    assert crossed[A1, B1] == pytest.approx(2.0)


def test_own_resonator_pair_and_other_nets():
    wiring = core_wiring(netlist(("AX1P", "AX2N", "2f"), ("AX1P", "VTUNE_F", "3f")))
    assert wiring[A1, A2] == pytest.approx(1.0)
    assert wiring[A1, A1] == pytest.approx(2.5)


def test_no_core_in_the_netlist():
    assert core_wiring("* schematic only\n.subckt bias NBIAS VCM\nC1 NBIAS 0 1f\n.ends\n") is None


@pytest.mark.parametrize("text", [
    netlist(("AX1P", "VSS", "ten")),
    netlist(("AX1P", "VSS", "")),
    ".subckt ladder_bpf INP\nCw0 AX1P VSS 1f\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(WiringError):
        core_wiring(text)


def test_model_adds_the_wiring_in_place_of_the_estimate(tmp_path):
    base = tmp_path / "base.txt"
    wired = tmp_path / "wired.txt"
    text = TT.read_text()
    base.write_text(text)
    size = len(NODE_NAMES)
    values = np.zeros((size, size))
    values[A1, A1] = 40.0
    wired.write_text(text + "".join(f"{name} = {values.flat[n]}\n" for n, name in enumerate(WIRING)))
    estimate = Ladder.from_params(read_params(base)).network().C
    extracted = Ladder.from_params(read_params(wired)).network().C
    a1, b1 = NODES.index("A1"), NODES.index("B1")
    assert extracted[a1, a1] - estimate[a1, a1] == pytest.approx(10e-15)
    assert extracted[b1, b1] - estimate[b1, b1] == pytest.approx(-30e-15)
    assert FIXED_LOAD == pytest.approx(100e-15)
    assert np.allclose(wiring_of(read_params(wired)), values * 1e-15)


def test_partial_wiring_fails(tmp_path):
    path = tmp_path / "partial.txt"
    path.write_text(TT.read_text() + "wire_a1_a1_ff = 40\n")
    with pytest.raises(ParameterError):
        read_params(path)


def test_resonator_own_wiring_is_left_to_its_block():
    text = netlist(("AX1P", "VSS", "10f"), ("AX1N", "VSS", "10f"), ("BX2P", "BX2N", "3f"), ("AX1P", "AX2P", "2f"))
    text += ".subckt resonator X1P X1N X2P X2N\nC0 X1P 0 4f\nC1 X1N 0 4f\nC2 X2P X2N 1f\nC3 X1P X2P 2f\n.ends\n"
    wiring = core_wiring(text)
    b2 = NODE_NAMES.index("b2")
    # own block of a resonator: 5 fF on X1, 3 fF on X2 and -1 fF between them
    assert wiring[A1, A1] == pytest.approx(11.0 - 5.0)
    assert wiring[b2, b2] == pytest.approx(6.0 - 3.0)
    assert wiring[A1, A2] == pytest.approx(0.0)
    assert wiring[C1, C1] == pytest.approx(-5.0)
