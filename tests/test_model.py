import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.signal import cheby1, freqs

import model
import model.__main__ as command
from model import records
from model.analysis import NOISE_BAND, im3, integrator_phases, response_figures
from model.ladder import FIXED_LOAD, NODES, UNITS, WIRE_ESTIMATE, Bank, Ladder
from model.montecarlo import run, spread
from model.network import INPUT, Network, im3_dbc, integrated, output_noise, third_order
from model.params import REQUIRED, ParameterError, read_params
from model.tuning import TuningError, tune

from helpers import run_command

CASES = Path(__file__).parent / "cases"
TT = CASES / "model_params_tt.txt"
IDEAL = CASES / "model_params_ideal.txt"
NAMES = ["model_fc_mhz", "model_bw_mhz", "model_ripple_db", "model_atten40_db", "model_atten60_db",
         "model_gain_db", "model_gd_ns", "model_phase_x1x2_mrad", "model_phase_x2x1_mrad", "model_noise_uv",
         "model_im3_dbc"]

# the ideal ladder of the architecture, and how close the model must come to it
IDEAL_FIGURES = {"fc_mhz": (50.00, 0.01), "bw_mhz": (4.995, 0.005), "atten40_db": (39.2, 0.1),
                 "atten60_db": (33.9, 0.1), "gd_ns": (127, 1), "gain_db": (-6.02, 0.01)}

# the transistor filter's centre frequency at tt after tuning
TRANSISTOR_FC_MHZ = 49.9786

# the edges of the filter_ac testbench are 3.000 dB below the peak, not 10 log10(2)
EDGE = np.sqrt(10 ** 0.3 - 1)


# helpers

def ideal(params=None, table=UNITS):
    return Ladder.from_params(params or read_params(IDEAL), fixed_load=0, wire_estimate=0, table=table)


def within(result, expected):
    return all(abs(result[name] - value) <= tolerance for name, (value, tolerance) in expected.items())


def write_params(path, params):
    path.write_text("".join(f"{name} = {value!r}\n" for name, value in params.items()))
    return path


def gyrator(g, c, gm, gin):
    """One resonator of two capacitors and a gyrator, loss g and drive gin on node 0."""
    return Network(G=np.array([[g, gm], [-gm, 0.0]]), C=np.diag([c, c]), bg=np.array([gin, 0.0]),
                   bc=np.zeros(2), output=0)


class Stub:
    def __init__(self, b, a):
        self.b, self.a = b, a

    def response(self, freq):
        return freqs(self.b, self.a, 2 * np.pi * np.atleast_1d(freq))[1]


# response figures on known responses

def test_figures_of_one_resonator():
    g, c, gm, gin = 0.2e-3, 5e-12, 2 * np.pi * 50e6 * 5e-12, 0.1e-3
    result = response_figures(gyrator(g, c, gm, gin))
    quality = gm / g

    def atten(freq):
        return 20 * np.log10(abs(1 + 1j * quality * (freq / 50e6 - 50e6 / freq)))

    assert result["fc_mhz"] == pytest.approx(50, abs=1e-4)
    assert result["bw_mhz"] == pytest.approx(EDGE * g / (2 * np.pi * c) / 1e6, abs=1e-4)
    assert result["ripple_db"] == pytest.approx(0, abs=1e-9)
    assert result["atten40_db"] == pytest.approx(atten(40e6), abs=1e-3)
    assert result["atten60_db"] == pytest.approx(atten(60e6), abs=1e-3)
    assert result["gain_db"] == pytest.approx(20 * np.log10(gin / g), abs=1e-6)
    assert result["gd_ns"] == pytest.approx(2 * c / g * 1e9, abs=0.1)


def test_figures_of_a_chebyshev_passband():
    b, a = cheby1(2, 1.0, [2 * np.pi * 47.5e6, 2 * np.pi * 52.5e6], btype="bandpass", analog=True)
    result = response_figures(Stub(b, a))
    epsilon = np.sqrt(10 ** 0.1 - 1)
    edge = np.cosh(np.arccosh(EDGE / epsilon) / 2)
    assert result["ripple_db"] == pytest.approx(1.0, abs=1e-3)
    assert result["fc_mhz"] == pytest.approx(np.sqrt(47.5 * 52.5), abs=1e-4)
    assert result["bw_mhz"] == pytest.approx(5 * edge, abs=1e-4)


def test_figures_refuse_an_edge_outside_the_grid():
    with pytest.raises(ValueError, match="edge"):
        response_figures(gyrator(2e-3, 5e-12, 2 * np.pi * 50e6 * 5e-12, 1e-3))


# the ladder

def test_ideal_ladder():
    result = response_figures(ideal().network())
    for name, (value, tolerance) in IDEAL_FIGURES.items():
        assert result[name] == pytest.approx(value, abs=tolerance), name
    assert result["ripple_db"] < 0.01


def crossed_return():
    return tuple(replace(unit, source_sign=1) if unit.name in ("xba1", "xba2") else unit for unit in UNITS)


@pytest.mark.parametrize("fault", ["unit_gm", "integrator_gm", "return_uncrossed", "termination_uncrossed"])
def test_ideal_ladder_faults_move_the_figures(fault):
    params, table = read_params(IDEAL), UNITS
    if fault == "unit_gm":
        params["unit_g21_us"] *= 2
    elif fault == "integrator_gm":
        params["res_g21_us"] *= 2
    elif fault == "return_uncrossed":
        table = crossed_return()
    else:
        table = tuple(replace(unit, target_sign=1) if unit.name == "xterma1" else unit for unit in UNITS)
    try:
        result = response_figures(ideal(params, table).network())
    except ValueError:
        return
    wide = {name: (value, 10 * tolerance) for name, (value, tolerance) in IDEAL_FIGURES.items()}
    assert not within(result, wide)


def test_fixed_load():
    assert FIXED_LOAD + WIRE_ESTIMATE == pytest.approx(130e-15)
    loaded = response_figures(Ladder.from_params(read_params(IDEAL)).network())
    assert loaded["fc_mhz"] < 49.7


def test_state_space_matches_the_nodal_equations():
    network = Ladder.from_params(read_params(TT)).network()
    assert np.any(network.bc != 0)
    A, B, Cout, D = network.state_space()
    freq = np.array([40e6, 48e6, 50e6, 53e6, 60e6])
    state = [np.linalg.solve(2j * np.pi * f * np.eye(len(A)) - A, B) for f in freq]
    assert np.allclose([Cout @ x + D for x in state], network.response(freq), rtol=1e-9)
    assert np.all(network.poles().real < 0)


def test_real_parameters_centre_frequency():
    result = model.model_figures(TT)
    assert list(result) == NAMES
    assert abs(result["model_fc_mhz"] / TRANSISTOR_FC_MHZ - 1) < 0.01
    assert result["model_gain_db"] == pytest.approx(-6.02, abs=0.1)


# trim banks

def with_banks(ladder, factor):
    banks = {name: Bank(bank.g * factor, bank.c * factor) for name, bank in ladder.banks.items()}
    return replace(ladder, banks=banks)


def banked_ideal():
    # the measured ports hold the bank, so the resonator entries stay those of the ideal node
    params = read_params(IDEAL)
    params.update(bank_c1_ff=1000.0, bank_c2_ff=1000.0, bank_g1_us=10.0, bank_g2_us=10.0)
    return params


def test_bank_comes_out_of_the_resonator_ports():
    ladder = Ladder.from_params(read_params(TT))
    core = ladder.resonators["xb"]
    assert core.c[0, 0] * 1e15 == pytest.approx(13799.9 - 5575.81, abs=1e-6)
    assert core.c[1, 1] * 1e15 == pytest.approx(13799.8 - 5575.81, abs=1e-6)
    assert core.g[1, 1] * 1e6 == pytest.approx(-36.7552 - 12.7426, abs=1e-6)
    assert core.c[1, 0] * 1e15 == pytest.approx(-7.7359, abs=1e-6)
    assert core.g[0, 1] * 1e6 == pytest.approx(4380.04, abs=1e-6)

    # X2 carries nothing but its resonator, so its node is the measured port again
    network = ladder.network()
    b2 = NODES.index("B2")
    assert network.C[b2, b2] * 1e15 == pytest.approx(13799.8, abs=1e-6)
    assert network.G[b2, b2] * 1e6 == pytest.approx(-36.7552, abs=1e-6)


def test_ideal_ladder_with_its_banks():
    result = response_figures(ideal(banked_ideal()).network())
    for name, (value, tolerance) in IDEAL_FIGURES.items():
        assert result[name] == pytest.approx(value, abs=tolerance), name


def pole_centre_mhz(ladder):
    poles = ladder.network().poles()
    return np.exp(np.mean(np.log(np.abs(poles)))) / (2 * np.pi) / 1e6


def test_pole_centre_of_the_real_parameters():
    assert abs(pole_centre_mhz(Ladder.from_params(read_params(TT))) / TRANSISTOR_FC_MHZ - 1) < 0.01


# at tt the banks are 40% of the resonator's ports, which puts a dropped or doubled bank
# outside 40 to 60 MHz, so the real parameters are judged by their poles
@pytest.mark.parametrize("factor, direction", [(0, 1), (2, -1)])
def test_dropped_or_doubled_bank_moves_the_centre(factor, direction):
    result = response_figures(with_banks(ideal(banked_ideal()), factor).network())
    assert direction * (result["fc_mhz"] - 50) > 2
    centre = pole_centre_mhz(with_banks(Ladder.from_params(read_params(TT)), factor))
    assert direction * (centre / TRANSISTOR_FC_MHZ - 1) > 0.25


# noise

def test_noise_of_one_node():
    g, c, density = 1e-3, 5e-12, 10e-12
    network = Network(G=np.array([[g]]), C=np.array([[c]]), bg=np.zeros(1), bc=np.zeros(1), output=0)
    noise = integrated(NOISE_BAND, output_noise(network, [(0, density)], NOISE_BAND))
    corner = lambda freq: np.arctan(2 * np.pi * freq * c / g)
    exact = np.sqrt(density ** 2 / (2 * np.pi * c * g) * (corner(52.5e6) - corner(47.5e6)))
    assert noise == pytest.approx(exact, rel=1e-4)


def test_noise_sources_of_the_ladder():
    sources = Ladder.from_params(read_params(TT)).noise_sources()
    count = {node: sum(1 for index, _ in sources if NODES[index] == node) for node in NODES}
    assert count == {"A1": 7, "A2": 1, "B1": 7, "B2": 1, "C1": 7, "C2": 1}
    assert sum(density for _, density in sources) * 1e12 == pytest.approx(
        3 * (21.5835 + 21.5842) + 18 * 3.13923, rel=1e-6)


def test_transimpedance_of_the_ideal_ladder():
    # a matched doubly terminated ladder: each terminated node sees its two terminations
    network = ideal().network()
    termination = 2 * 134e-6
    transimpedance = np.abs(network.transimpedance(50e6)[0])
    assert transimpedance[NODES.index("A1")] == pytest.approx(1 / (2 * termination), rel=1e-6)
    assert transimpedance[NODES.index("C1")] == pytest.approx(1 / (2 * termination), rel=1e-6)


# intermodulation

@pytest.mark.parametrize("first, second", [(0.1, 0.05), (0.05, 0.1)])
@pytest.mark.parametrize("control", ["input", "node"])
def test_im3_of_one_cubic(first, second, control):
    load, gm, k3 = 1e-3, 2e-3, -0.4e-3
    network = Network(G=np.array([[load]]), C=np.zeros((1, 1)), bg=np.array([gm]), bc=np.zeros(1), output=0)
    outputs = third_order(network, [(0, INPUT if control == "input" else 0, k3)], (first, second), (49.5e6, 50.5e6))
    fundamentals = np.array([first, second]) * gm / load
    assert np.abs(outputs[:2]) == pytest.approx(fundamentals)

    driven = np.array([first, second]) if control == "input" else fundamentals
    worse = 0.75 * abs(k3) * driven.max() ** 2 * driven.min() / load
    assert im3_dbc(outputs[:2], outputs[2:]) == pytest.approx(20 * np.log10(worse / fundamentals.min()), abs=1e-9)


def test_im3_of_the_ladder_scales_as_a_cubic():
    params = read_params(TT)
    base = im3(Ladder.from_params(params), 0.1)
    assert im3(Ladder.from_params(params), 0.2) - base == pytest.approx(20 * np.log10(4), abs=1e-6)
    doubled = {name: value * 2 if "_k3_" in name else value for name, value in params.items()}
    assert im3(Ladder.from_params(doubled), 0.1) - base == pytest.approx(20 * np.log10(2), abs=1e-6)


def test_cubic_terms_carry_the_signs_of_the_linear_terms():
    # with every cubic term a fixed multiple of its own transconductance the two matrices agree
    params = read_params(TT)
    for name in ("unit_g11_us", "unit_g12_us", "x1_g_us"):
        params[name] = 0.0
    for port in ("11", "12", "21", "22"):
        params[f"res_k3_{port}_ua"] = 0.3 * params[f"res_g{port}_us"]
    for port in ("21", "22"):
        params[f"unit_k3_{port}_ua"] = 0.3 * params[f"unit_g{port}_us"]
    ladder = Ladder.from_params(params)
    network = ladder.network()
    cubic = np.zeros((len(NODES), len(NODES) + 1))
    for node, control, k3 in ladder.cubics():
        cubic[node, control] += k3
    assert np.allclose(cubic[:, :-1], 0.3 * network.G, rtol=0, atol=1e-12)
    assert np.allclose(cubic[:, -1], -0.3 * network.bg, rtol=0, atol=1e-12)


def test_im3_against_a_transient_of_the_ladder():
    ladder = Ladder.from_params(read_params(TT))
    network, cubics = ladder.network(), ladder.cubics()
    tones = (49.5e6, 50.5e6)
    drives = (0.03, 0.03 * np.exp(0.7j))
    first, second, lower, upper = third_order(network, cubics, drives, tones)
    expected = im3_dbc((first, second), (lower, upper))

    omega = 2 * np.pi * np.array(tones)
    nodes, controls, k3 = (np.array(column) for column in zip(*cubics))
    inverse = np.linalg.inv(network.C)

    def gate(t):
        return np.real(np.sum(np.array(drives) * np.exp(1j * omega * t)))

    def slope(t):
        return np.real(np.sum(1j * omega * np.array(drives) * np.exp(1j * omega * t)))

    def derivative(t, v):
        current = np.zeros(len(v))
        np.add.at(current, nodes, k3 * np.append(v, gate(t))[controls] ** 3)
        return inverse @ (-network.G @ v - current + network.bg * gate(t) + network.bc * slope(t))

    # start on the linear steady state, so that only the products have to settle
    start = sum(network.nodes(freq)[0] * drive for freq, drive in zip(tones, drives)).real
    times = 0.5e-6 + np.arange(8000) * 0.25e-9
    solution = solve_ivp(derivative, (0, times[-1]), start, method="DOP853", rtol=1e-8, atol=1e-11,
                         max_step=2e-9, t_eval=times)
    output = solution.y[network.output]
    level = [abs(2 * np.mean(output * np.exp(-2j * np.pi * freq * times)))
             for freq in (*tones, 2 * tones[0] - tones[1], 2 * tones[1] - tones[0])]
    assert im3_dbc(level[:2], level[2:]) == pytest.approx(expected, abs=0.3)


# tuning

def test_tuning_restores_a_detuned_ideal_ladder():
    params = read_params(IDEAL)
    for name in ("res_g21_us", "res_g12_us", "unit_g21_us"):
        params[name] *= 1.04
    params["res_g11_us"] = params["res_g22_us"] = 15.0
    tuned = tune(ideal(params))
    assert tuned.scale == pytest.approx(1 / 1.04, rel=1e-4)
    assert tuned.loss == pytest.approx(-15e-6, rel=1e-3)
    result = response_figures(tuned.network())
    for name, (value, tolerance) in IDEAL_FIGURES.items():
        assert result[name] == pytest.approx(value, abs=tolerance), name


def test_tuning_of_the_real_parameters():
    tuned = tune(Ladder.from_params(read_params(TT)))
    alone = replace(replace(tuned, shorts=("B1", "C1")).network(), output=NODES.index("A1"))
    freq = np.linspace(49.9e6, 50.1e6, 2001)
    assert freq[np.argmax(np.abs(alone.response(freq)))] == pytest.approx(50e6, abs=1e3)
    result = response_figures(tuned.network())
    assert result["gain_db"] == pytest.approx(-6.02, abs=0.001)
    assert result["fc_mhz"] == pytest.approx(50, abs=0.05)


def test_tuning_fails_when_the_loss_is_out_of_reach():
    params = read_params(IDEAL)
    params["res_g11_us"] = params["res_g22_us"] = 300.0
    with pytest.raises(TuningError, match="not bracketed"):
        tune(ideal(params))


# monte carlo

def test_montecarlo_without_spread_gives_the_nominal():
    params = read_params(TT)
    nominal = response_figures(tune(Ladder.from_params(params)).network())
    results = run(params, [params, dict(params)], count=3)
    for result in results:
        assert result.tuned
        assert result.bw_mhz == pytest.approx(nominal["bw_mhz"], abs=1e-9)
        assert result.ripple_db == pytest.approx(nominal["ripple_db"], abs=1e-9)


def mismatch_samples():
    params = read_params(TT)
    samples = []
    for sign in (1, -1):
        sample = dict(params)
        for name in ("res_c11_ff", "res_c22_ff", "res_g11_us", "res_g22_us"):
            sample[name] += sign * 20
        sample["unit_g21_us"] += sign * 3
        samples.append(sample)
    return params, samples


def test_montecarlo_repeats_with_its_seed():
    params, samples = mismatch_samples()
    first = run(params, samples, count=4, seed=7)
    assert first == run(params, samples, count=4, seed=7)
    assert first != run(params, samples, count=4, seed=8)
    assert len({result.bw_mhz for result in first}) == 4


def test_spread_needs_two_samples():
    assert spread([{"a": 1.0}, {"a": 3.0}])["a"] == pytest.approx(np.sqrt(2))
    with pytest.raises(ValueError, match="at least 2"):
        spread([{"a": 1.0}])


@pytest.mark.parametrize("values, expected", [([4.3, 5.6, 5.0], 4.3), ([5.0, 5.6, 4.4], 5.6)])
def test_worst_bandwidth_in_either_order(values, expected):
    assert records.worst(np.array(values), 4.25, 5.75) == expected


# records

def test_records(tmp_path, capsys):
    failed, _, _ = run_command(records, ["im3", "--out", tmp_path, f"tt={TT}"], capsys)
    assert not failed
    lines = (tmp_path / "im3_tt.csv").read_text().splitlines()
    assert lines[0] == f"# model {model.__version__}, parameters from {TT}"
    assert lines[1] == "tone_mv,im3_dbc"
    table = np.array([[float(field) for field in line.split(",")] for line in lines[2:]])
    assert len(table) == 20 and table[0, 0] == 10 and table[-1, 0] == 200
    assert table[9, 1] == pytest.approx(model.model_figures(TT)["model_im3_dbc"], abs=1e-4)

    failed, _, _ = run_command(records, ["noise", "--out", tmp_path, f"tt={TT}"], capsys)
    assert not failed
    lines = (tmp_path / "noise_tt.csv").read_text().splitlines()
    assert lines[0].startswith(f"# model {model.__version__}") and lines[1] == "freq_mhz,density_nv"
    table = np.array([[float(field) for field in line.split(",")] for line in lines[2:]])
    assert table[0, 0] == 40 and table[-1, 0] == 60 and np.all(table[:, 1] > 0)


def test_montecarlo_record(tmp_path, capsys):
    params, samples = mismatch_samples()
    paths = [write_params(tmp_path / f"sample{number}.txt", sample) for number, sample in enumerate(samples)]
    out = tmp_path / "mc.csv"
    failed, printed, _ = run_command(records, ["montecarlo", "--nominal", TT, "--out", out, "--count", 5, *paths],
                                     capsys)
    assert not failed
    assert printed["count"] == 5 and printed["untuned"] == 0
    lines = out.read_text().splitlines()
    assert lines[0] == f"# model {model.__version__}, parameters from {TT} {paths[0]} {paths[1]}"
    assert lines[1] == "sample,bw_mhz,ripple_db,tuned" and len(lines) == 7
    table = np.array([[float(field) for field in line.split(",")] for line in lines[2:]])
    bw = table[:, 1]
    assert printed["bw_worst_mhz"] == pytest.approx(records.worst(bw, 4.25, 5.75), abs=1e-4)
    assert printed["ripple_worst_db"] == pytest.approx(table[:, 2].max(), abs=1e-4)
    assert printed["misses"] == np.sum((bw < 4.25) | (bw > 5.75) | (table[:, 2] > 1.5))


def test_records_refuse(tmp_path, capsys):
    failed, _, err = run_command(records, ["im3", "--out", tmp_path, f"tt={tmp_path / 'none.txt'}"], capsys)
    assert failed and "none.txt" in err
    with pytest.raises(SystemExit):
        records.main(["noise", "--out", str(tmp_path), str(TT)])
    failed, _, err = run_command(records, ["montecarlo", "--nominal", TT, "--out", tmp_path / "mc.csv", TT], capsys)
    assert failed and "at least 2" in err


# integrator phase

# the ideal Y21 is -2.68 mS and Y12 +2.68 mS: 14.6 fF at 50 MHz is 1.712 mrad, 29.3 fF 3.435 mrad
@pytest.mark.parametrize("c21, c12, x1x2, x2x1", [
    (0.0, 0.0, 0.0, 0.0),
    (-14.6, 29.3, 1.712, 3.435),
    (29.3, -14.6, -3.435, -1.712),
])
def test_integrator_phases(c21, c12, x1x2, x2x1):
    params = read_params(IDEAL)
    params.update(res_c21_ff=c21, res_c12_ff=c12)
    phases = integrator_phases(ideal(params))
    assert phases["phase_x1x2_mrad"] == pytest.approx(x1x2, abs=1e-3)
    assert phases["phase_x2x1_mrad"] == pytest.approx(x2x1, abs=1e-3)


# parameter files

def test_command(capsys):
    failed, result, _ = run_command(command, [TT], capsys)
    assert not failed and list(result) == NAMES
    assert result["model_fc_mhz"] == pytest.approx(model.model_figures(TT)["model_fc_mhz"], rel=1e-5)


def test_parameter_file_reads_ngspice_output():
    params = read_params(TT)
    assert set(params) == set(REQUIRED)
    assert params["res_g21_us"] == -4378.73 and params["unit_g11_us"] == pytest.approx(9.0036e-5, rel=1e-6)
    assert params["bank_c1_ff"] == 5575.81 and params["bank_g2_us"] == 12.7426


@pytest.mark.parametrize("damage, message", [
    ("missing", "no unit_g21_us"),
    ("bank", "no bank_c2_ff"),
    ("number", "line 3: res_c11_ff = '14559.9x' is not a number"),
    ("line", "line 3: not a 'name = value' line"),
    ("nan", "line 3: res_c11_ff = nan is not finite"),
    ("twice", "res_c11_ff is given twice"),
])
def test_bad_parameter_file(tmp_path, capsys, damage, message):
    params = read_params(TT)
    damaged = {"number": "res_c11_ff = 14559.9x", "line": "res_c11_ff 14559.9", "nan": "res_c11_ff = nan",
               "missing": "res_c11_ff = 14559.9", "bank": "res_c11_ff = 14559.9",
               "twice": "res_c11_ff = 14559.9"}[damage]
    lines = ["* damaged copy", "vtune_f = 1.564", damaged]
    lines += [f"{name} = {value!r}" for name, value in params.items() if name != "res_c11_ff"]
    if damage == "missing":
        lines = [line for line in lines if not line.startswith("unit_g21_us")]
    if damage == "bank":
        lines = [line for line in lines if not line.startswith("bank_c2_ff")]
    if damage == "twice":
        lines.append(damaged)
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(ParameterError, match=re.escape(message)) as error:
        model.model_figures(path)
    assert str(path) in str(error.value)
    failed, result, err = run_command(command, [path], capsys)
    assert failed and not result and str(path) in err and len(err.strip().splitlines()) == 1


def test_missing_parameter_file(tmp_path, capsys):
    with pytest.raises(FileNotFoundError):
        model.model_figures(tmp_path / "none.txt")
    failed, result, err = run_command(command, [tmp_path / "none.txt"], capsys)
    assert failed and not result and "none.txt" in err
