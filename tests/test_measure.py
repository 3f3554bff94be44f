from pathlib import Path

import numpy as np
import pytest

from measure import im3, im3_parts, peak, power, ringdown, tran
from measure.data import read
from measure.tones import mean, tone

from helpers import run_command as run

CASES = Path(__file__).parent / "cases"


# helpers

def write(path, **columns):
    """Write columns as ngspice wrdata does, eight digits in each field."""
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    header = " " + " ".join(f"{name:<15}" for name in names)
    np.savetxt(path, table, fmt=" % .8e", delimiter="", header=header, comments="")
    return path


def cosine(t, amplitude, freq, phase=0.0):
    return amplitude * np.cos(2 * np.pi * freq * t + phase)


def db(ratio):
    return 20 * np.log10(ratio)


# tones

def test_tone_amplitude_and_phase():
    t = np.arange(30001) * 1e-10
    v = 0.1 + cosine(t, 0.3, 50e6, 0.7) + cosine(t, 0.05, 100e6) + cosine(t, 0.02, 49.5e6)
    assert abs(tone(t, v, 50e6, 1e-6, 3e-6) - 0.3 * np.exp(0.7j)) < 1e-9
    assert abs(tone(t, 0.2 * np.sin(2 * np.pi * 50e6 * t), 50e6, 1e-6, 3e-6) - 0.2 * np.exp(-0.5j * np.pi)) < 1e-9
    assert mean(t, v, 1e-6, 3e-6) == pytest.approx(0.1, abs=1e-9)


def test_tone_on_uneven_steps():
    steps = np.random.default_rng(5).uniform(0.02e-9, 0.08e-9, 70000)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    v = cosine(t, 0.25, 50e6, -1.2) + cosine(t, 0.1, 40e6)
    assert abs(tone(t, v, 50e6, 1e-6, 3e-6)) == pytest.approx(0.25, rel=1e-3)
    assert np.angle(tone(t, v, 50e6, 1e-6, 3e-6)) == pytest.approx(-1.2, abs=1e-3)


def test_tone_window_off_the_samples():
    t = np.arange(40001) * 1e-10
    v = cosine(t, 0.4, 50e6) + cosine(t, 0.2, 60e6)
    assert abs(tone(t, v, 50e6, 1.00004e-6, 3.00004e-6)) == pytest.approx(0.4, rel=1e-3)


@pytest.mark.parametrize("freq, start, stop, message", [
    (50e6, 1e-6, 2.99e-6, "whole number"),
    (50e6, 1e-6, 3.2e-6, "does not cover"),
    (50e6, -0.2e-6, 1e-6, "does not cover"),
    (0.0, 1e-6, 3e-6, "whole number"),
])
def test_tone_refuses_window(freq, start, stop, message):
    t = np.arange(30001) * 1e-10
    with pytest.raises(ValueError, match=message):
        tone(t, cosine(t, 0.1, 50e6), freq, start, stop)


def test_tone_refuses_sparse_or_reversed_data():
    t = np.arange(601) * 5e-9
    with pytest.raises(ValueError, match="points for"):
        tone(t, cosine(t, 0.1, 50e6), 50e6, 1e-6, 3e-6)
    t = np.arange(30001) * 1e-10
    t[500], t[501] = t[501], t[500]
    with pytest.raises(ValueError, match="increasing"):
        tone(t, cosine(t, 0.1, 50e6), 50e6, 1e-6, 3e-6)


# ngspice files

def test_ngspice_files():
    gain = db(1 / np.hypot(1, 2 * np.pi * 50e6 * 1e-9))
    for name in ("rc_lin.txt", "rc_raw.txt"):
        t, vin, vout = read(CASES / name, "time", "vin", "vout")
        assert abs(tone(t, vin, 50e6, 20e-9, 40e-9)) == pytest.approx(1.0, abs=1e-3)
        assert db(abs(tone(t, vout, 50e6, 20e-9, 40e-9) / tone(t, vin, 50e6, 20e-9, 40e-9))) == pytest.approx(gain, abs=0.01)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time vout\n", "no data rows"),
    (" time vout\n 0 1\n 1e-9 x\n", "line 3"),
    (" time vout\n 0 1\n 1e-9\n", "line 3"),
    (" time vout\n 0 nan\n 1e-9 1\n", "non-finite"),
    (" time vin\n 0 1\n 1e-9 1\n", "no column 'vout'"),
    (" frequency vout vout\n 1 0.5 0.1\n 2 0.5 0.2\n", "appears twice"),
])
def test_read_refuses(tmp_path, text, message):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read(path, "vout")


def test_read_accepts_a_repeated_scale(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" freq_mhz freq_mhz level\n 47 47 0.1\n 48 48 0.2\n")
    freq, level = read(path, "freq_mhz", "level")
    assert list(freq) == [47, 48] and list(level) == [0.1, 0.2]


# two-tone im3

def two_tone(first, second, lower, upper, step=0.25e-9):
    t = np.arange(round(3e-6 / step) + 1) * step
    vout = (0.9 + cosine(t, first, 49.5e6, 0.3) + cosine(t, second, 50.5e6, 1.1)
            + cosine(t, lower, 48.5e6, -0.4) + cosine(t, upper, 51.5e6, 2.0)
            + cosine(t, 0.01, 99e6) + cosine(t, 0.003, 150.5e6))
    return {"time": t, "vout": vout}


IM3_ARGS = ["--start", 1e-6, "--stop", 3e-6, "--f1", 49.5e6, "--f2", 50.5e6, "--column", "vout"]


@pytest.mark.parametrize("first, second", [(0.05, 0.04), (0.04, 0.05)])
@pytest.mark.parametrize("lower, upper", [(1e-3, 4e-4), (4e-4, 1e-3)])
def test_im3(tmp_path, capsys, first, second, lower, upper):
    path = write(tmp_path / "im3.txt", **two_tone(first, second, lower, upper))
    failed, figures, _ = run(im3, [path, *IM3_ARGS], capsys)
    assert not failed
    assert figures["im3_dbc"] == pytest.approx(db(1e-3 / 0.04), abs=0.01)
    assert figures["tone_mv"] == pytest.approx(40, rel=1e-3)


def test_im3_tones_in_either_order(tmp_path, capsys):
    path = write(tmp_path / "im3.txt", **two_tone(0.05, 0.04, 1e-3, 4e-4))
    argv = [path, "--start", 1e-6, "--stop", 3e-6, "--f1", 50.5e6, "--f2", 49.5e6, "--column", "vout"]
    assert run(im3, argv, capsys)[1]["im3_dbc"] == pytest.approx(db(1e-3 / 0.04), abs=0.01)


@pytest.mark.parametrize("change", [["--stop", 2.9e-6], ["--stop", 3.5e-6], ["--f2", 100e6]])
def test_im3_refuses(tmp_path, capsys, change):
    path = write(tmp_path / "im3.txt", **two_tone(0.05, 0.04, 1e-3, 4e-4))
    failed, figures, err = run(im3, [path, *IM3_ARGS, *change], capsys)
    assert failed and not figures and "im3:" in err


def test_im3_refuses_products_below_resolution(tmp_path, capsys):
    path = write(tmp_path / "im3.txt", **two_tone(0.05, 0.04, 0.0, 0.0))
    failed, figures, err = run(im3, [path, *IM3_ARGS], capsys)
    assert failed and not figures and "resolution" in err


@pytest.mark.parametrize("own, pins", [(1e-3, 5e-4), (5e-4, 1e-3)])
def test_im3_against_a_reference_run(tmp_path, capsys, own, pins):
    path = write(tmp_path / "im3.txt", **two_tone(0.05, 0.04, own, 4e-4))
    reference = write(tmp_path / "pins.txt", **two_tone(0.05, 0.04, pins, 4e-4))
    failed, figures, _ = run(im3, [path, *IM3_ARGS, "--reference", reference], capsys)
    assert not failed
    assert figures["im3_dbc"] == pytest.approx(db(own / 0.04), abs=0.01)
    assert figures["im3_pins_dbc"] == pytest.approx(db(pins / 0.04), abs=0.01)
    assert figures["im3_diff_db"] == pytest.approx(db(own / pins), abs=0.01)


def test_im3_refuses_a_missing_reference(tmp_path, capsys):
    path = write(tmp_path / "im3.txt", **two_tone(0.05, 0.04, 1e-3, 4e-4))
    failed, figures, err = run(im3, [path, *IM3_ARGS, "--reference", tmp_path / "none.txt"], capsys)
    assert failed and not figures and "im3:" in err


# products against another current's fundamental

def parts(step=0.2e-9):
    t = np.arange(round(2.2e-6 / step) + 1) * step
    reference = 3e-3 + cosine(t, 2e-3, 49.5e6, 0.2) + cosine(t, 2.5e-3, 50.5e6) + cosine(t, 2e-5, 51.5e6)
    node = (-1e-4 + cosine(t, 5e-4, 49.5e6) + cosine(t, 4e-4, 50.5e6, 1.0)
            + cosine(t, 1e-5, 48.5e6, 0.5) + cosine(t, 4e-6, 51.5e6) + cosine(t, 3e-4, 100e6))
    common = 0.7 + cosine(t, 0.004, 1e6, 0.3) + cosine(t, 0.002, 100e6)
    return {"time": t, "reference": reference, "node": node, "common": common}


PARTS_ARGS = ["--start", 0.2e-6, "--stop", 2.2e-6, "--f1", 49.5e6, "--f2", 50.5e6]


def test_im3_parts(tmp_path, capsys):
    path = write(tmp_path / "parts.txt", **parts())
    argv = [path, *PARTS_ARGS, "--part", "node", "node", "reference", "--part", "own", "reference", "reference",
            "--level", "cm", "common", 1e6]
    failed, figures, _ = run(im3_parts, argv, capsys)
    assert not failed
    assert figures["node_dbc"] == pytest.approx(db(1e-5 / 2e-3), abs=0.01)
    assert figures["own_dbc"] == pytest.approx(db(2e-5 / 2e-3), abs=0.01)
    assert figures["cm_mv"] == pytest.approx(4, rel=1e-3)


@pytest.mark.parametrize("change", [["--part", "node", "node", "missing"], ["--stop", 2.1e-6],
                                    ["--level", "cm", "common", 1.25e6]])
def test_im3_parts_refuses(tmp_path, capsys, change):
    path = write(tmp_path / "parts.txt", **parts())
    failed, figures, err = run(im3_parts, [path, *PARTS_ARGS, "--part", "node", "node", "reference", *change], capsys)
    assert failed and not figures and "im3_parts:" in err


# tran gains

def three_tones(stopband_40, stopband_60):
    """Input and output with a 50, 40 and 60 MHz tone in turn, each at its own gain."""
    t = np.arange(12801) * 0.25e-9
    segments = [(50e6, 0.1, -6.02, 0.0, 1.1e-6), (40e6, 0.2, stopband_40, 1.1e-6, 2.1e-6),
                (60e6, 0.05, stopband_60, 2.1e-6, 3.2e-6)]
    vin, vout = np.zeros_like(t), np.zeros_like(t)
    for freq, amplitude, gain, start, stop in segments:
        inside = (t >= start) & (t < stop)
        vin[inside] = 0.75 + cosine(t[inside], amplitude, freq, 0.5)
        vout[inside] = 0.6 + cosine(t[inside], amplitude * 10 ** (gain / 20), freq, -2.5)
    return {"time": t, "vin": vin, "vout": vout}


TONES = ["--tone", 50e6, 0.2e-6, 1e-6, "--tone", 40e6, 1.2e-6, 2e-6, "--tone", 60e6, 2.2e-6, 3e-6]


@pytest.mark.parametrize("stopband_40, stopband_60", [(-45.22, -39.92), (-39.92, -45.22)])
@pytest.mark.parametrize("ac_gain, error", [(-6.5, 0.48), (-5.5, 0.52)])
def test_tran(tmp_path, capsys, stopband_40, stopband_60, ac_gain, error):
    path = write(tmp_path / "tran.txt", **three_tones(stopband_40, stopband_60))
    failed, figures, _ = run(tran, [path, "--in", "vin", "--out", "vout", *TONES, "--ac-gain-db", ac_gain], capsys)
    assert not failed
    assert figures["gain_db"] == pytest.approx(-6.02, abs=0.01)
    assert figures["reject_db"] == pytest.approx(33.9, abs=0.01)
    assert figures["startup_err_db"] == pytest.approx(error, abs=0.01)


def test_tran_refuses(tmp_path, capsys):
    columns = three_tones(-45.22, -39.92)
    columns["vin"][columns["time"] > 2.1e-6] = 0.75
    path = write(tmp_path / "tran.txt", **columns)
    failed, figures, err = run(tran, [path, "--in", "vin", "--out", "vout", *TONES, "--ac-gain-db", -6], capsys)
    assert failed and not figures and "no 60 MHz tone" in err

    path = write(tmp_path / "tran.txt", **three_tones(-45.22, -39.92))
    failed, figures, _ = run(tran, [path, "--in", "vin", "--out", "vout", *TONES[:4], "--ac-gain-db", -6], capsys)
    assert failed and not figures


def test_tran_reads_the_small_signal_gain_from_a_file(tmp_path, capsys):
    path = write(tmp_path / "tran.txt", **three_tones(-45.22, -39.92))
    gain_file = tmp_path / "ac_gain_db.txt"
    gain_file.write_text("-6.5\n")
    failed, figures, _ = run(tran, [path, "--in", "vin", "--out", "vout", *TONES, "--ac-gain-file", gain_file], capsys)
    assert not failed
    assert figures["startup_err_db"] == pytest.approx(0.48, abs=0.01)


@pytest.mark.parametrize("content", [None, "", "-6.5 -6.0\n", "nan\n", "gain\n"])
def test_tran_refuses_a_bad_gain_file(tmp_path, capsys, content):
    path = write(tmp_path / "tran.txt", **three_tones(-45.22, -39.92))
    gain_file = tmp_path / "ac_gain_db.txt"
    if content is not None:
        gain_file.write_text(content)
    failed, figures, err = run(tran, [path, "--in", "vin", "--out", "vout", *TONES, "--ac-gain-file", gain_file], capsys)
    assert failed and not figures and "tran:" in err


# detector peak

PEAK_ARGS = ["--freq", "freq_mhz", "--level", "level"]
UNEVEN = np.array([47.0, 48.0, 49.2, 49.9, 50.4, 51.5, 52.0, 53.0])


def parabola(freq, top, centre, curvature):
    return top - curvature * (freq - centre) ** 2


def detector(tmp_path, freq, level):
    return write(tmp_path / "peak.txt", freq_mhz=freq, level=level)


@pytest.mark.parametrize("mirror", [False, True])
@pytest.mark.parametrize("shuffle", [False, True])
def test_peak(tmp_path, capsys, mirror, shuffle):
    freq, centre = (100 - UNEVEN[::-1], 49.863) if mirror else (UNEVEN, 50.137)
    level = parabola(freq, 0.02, centre, 0.0015)
    if shuffle:
        order = [3, 7, 0, 5, 1, 6, 2, 4]
        freq, level = freq[order], level[order]
    failed, figures, _ = run(peak, [detector(tmp_path, freq, level), *PEAK_ARGS], capsys)
    assert not failed
    assert figures["fpeak_mhz"] == pytest.approx(centre, abs=0.001)
    assert figures["peak_mv"] == pytest.approx(20, rel=1e-3)
    assert figures["edge_db"] == pytest.approx(db(0.02 / parabola(53, 0.02, 50.137, 0.0015)), abs=0.01)


@pytest.mark.parametrize("top, curvature", [(0.0004, 0.00003), (0.02, 0.0002)], ids=["weak", "flat"])
def test_peak_leaves_the_limits_to_the_rows(tmp_path, capsys, top, curvature):
    level = parabola(UNEVEN, top, 50.137, curvature)
    failed, figures, _ = run(peak, [detector(tmp_path, UNEVEN, level), *PEAK_ARGS], capsys)
    assert not failed
    assert figures["peak_mv"] == pytest.approx(1e3 * top, rel=1e-3)
    assert figures["edge_db"] == pytest.approx(db(top / parabola(53, top, 50.137, curvature)), abs=0.01)
    assert figures["fpeak_mhz"] == pytest.approx(50.137, abs=0.001)


@pytest.mark.parametrize("level", [
    np.full(7, 0.012),
    0.012 + 0.0015 * (np.arange(7) - 3.0) ** 2,
    -0.02 + 0.0015 * (np.arange(7) - 3.0) ** 2,
    np.zeros(7),
    0.002 * np.arange(7.0),
    0.002 * np.arange(7.0)[::-1],
], ids=["flat", "reversed", "swapped", "dead", "rising", "falling"])
def test_peak_refuses_bad_detector(tmp_path, capsys, level):
    freq = 47.0 + np.arange(7)
    failed, figures, err = run(peak, [detector(tmp_path, freq, level), *PEAK_ARGS], capsys)
    assert failed and not figures and "end of the sweep" in err


def test_peak_refuses_short_repeated_or_ending_at_zero(tmp_path, capsys):
    failed, figures, _ = run(peak, [detector(tmp_path, [49.0, 50.0], [0.01, 0.02]), *PEAK_ARGS], capsys)
    assert failed and not figures
    freq = [47.0, 48.0, 49.0, 50.0, 50.0, 51.0, 52.0, 53.0]
    failed, figures, err = run(peak, [detector(tmp_path, freq, parabola(np.array(freq), 0.02, 50, 0.0015)), *PEAK_ARGS], capsys)
    assert failed and not figures and "repeated" in err
    level = parabola(UNEVEN, 0.02, 50.137, 0.0015) - 0.008
    failed, figures, err = run(peak, [detector(tmp_path, UNEVEN, level), *PEAK_ARGS], capsys)
    assert failed and not figures and "no dB value" in err


# ringdown

def ringing(t, steps):
    """Steps of the level at each start time, each followed by a decaying 50 MHz ring."""
    v = np.full_like(t, steps[0][1])
    for start, before, after, tau in steps:
        late = t >= start
        elapsed = t[late] - start
        v[late] = after + (before - after) * np.exp(-elapsed / tau) * np.cos(2 * np.pi * 50e6 * elapsed)
    return v


def event(start):
    return ["--event", start, start + 20e-9, start + 620e-9]


def test_ringdown_single_event(tmp_path, capsys):
    t = np.arange(2001) * 0.5e-9
    path = write(tmp_path / "step.txt", time=t, vout=ringing(t, [(100e-9, 0.9, 1.0, 64e-9)]))
    failed, figures, _ = run(ringdown, [path, "--column", "vout", *event(100e-9)], capsys)
    assert not failed
    assert figures["ringdown_db"] == pytest.approx(db(np.exp(-320 / 64)), abs=0.05)
    assert figures["peak_mv"] == pytest.approx(100, rel=1e-3)


@pytest.mark.parametrize("large_first", [True, False])
@pytest.mark.parametrize("reverse_args", [False, True])
def test_ringdown_takes_worst_of_events(tmp_path, capsys, large_first, reverse_args):
    t = np.arange(3001) * 0.5e-9
    large, slow = (100e-9, 0.9, 1.0, 20e-9), (720e-9, 1.0, 0.96, 64e-9)
    if not large_first:
        large, slow = (720e-9, 0.96, 1.06, 20e-9), (100e-9, 1.0, 0.96, 64e-9)
    path = write(tmp_path / "step.txt", time=t, vout=ringing(t, sorted([large, slow])))
    events = [*event(100e-9), *event(720e-9)]
    if reverse_args:
        events = [*event(720e-9), *event(100e-9)]
    failed, figures, _ = run(ringdown, [path, "--column", "vout", *events], capsys)
    assert not failed
    assert figures["ringdown_db"] == pytest.approx(db(0.04 * np.exp(-320 / 64) / 0.1), abs=0.05)
    assert figures["peak_mv"] == pytest.approx(100, rel=1e-3)


def test_ringdown_refuses(tmp_path, capsys):
    t = np.arange(2001) * 0.5e-9
    path = write(tmp_path / "step.txt", time=t, vout=ringing(t, [(100e-9, 0.9, 1.0, 64e-9)]))
    for argv in (["--column", "vdiff", *event(100e-9)],
                 ["--column", "vout", *event(500e-9)],
                 ["--column", "vout", "--event", 100e-9, 50e-9, 700e-9]):
        failed, figures, err = run(ringdown, [path, *argv], capsys)
        assert failed and not figures and "ringdown:" in err

    path = write(tmp_path / "flat.txt", time=t, vout=np.full_like(t, 0.9))
    failed, figures, _ = run(ringdown, [path, "--column", "vout", *event(100e-9)], capsys)
    assert failed and not figures


# supply power

POWER_ARGS = ["--start", 1e-6, "--stop", 3e-6, "--supply", "supply_vdd:current_vdd",
              "--supply", "supply_vddh:current_vddh", "--figure", "p_auto_mw"]


def supplies(vdd_ma=2.0, vddh_ma=5.0, vddh=3.3):
    """1.8 V and VDDH sources whose currents ripple at 50 MHz about their means, with a surge
    before the window that the average must leave out."""
    t = np.arange(7501) * 0.4e-9
    ripple = np.sin(2 * np.pi * 50e6 * t)
    surge = np.where(t < 1e-6, 40e-3, 0.0)
    return {"time": t, "supply_vdd": np.full_like(t, 1.8), "current_vdd": -(vdd_ma * 1e-3 + surge + 1e-3 * ripple),
            "supply_vddh": np.full_like(t, vddh), "current_vddh": -(vddh_ma * 1e-3 + surge + 3e-3 * ripple)}


@pytest.mark.parametrize("vdd_ma, vddh_ma", [(2.0, 5.0), (5.0, 2.0)])
def test_power(tmp_path, capsys, vdd_ma, vddh_ma):
    path = write(tmp_path / "supply.dat", **supplies(vdd_ma, vddh_ma))
    failed, figures, _ = run(power, [path, *POWER_ARGS], capsys)
    assert not failed
    assert figures == {"p_auto_mw": pytest.approx(1.8 * vdd_ma + 3.3 * vddh_ma, rel=1e-6)}


def test_power_follows_each_supply_voltage(tmp_path, capsys):
    path = write(tmp_path / "supply.dat", **supplies(vddh=3.0))
    failed, figures, _ = run(power, [path, *POWER_ARGS], capsys)
    assert not failed and figures["p_auto_mw"] == pytest.approx(1.8 * 2 + 3.0 * 5, rel=1e-6)


def test_power_refuses_a_source_that_sinks(tmp_path, capsys):
    columns = supplies()
    columns["current_vdd"], columns["current_vddh"] = -columns["current_vdd"], -columns["current_vddh"]
    path = write(tmp_path / "supply.dat", **columns)
    failed, figures, err = run(power, [path, *POWER_ARGS], capsys)
    assert failed and not figures and "wrong sign" in err


@pytest.mark.parametrize("pair", ["supply_vdd", "supply_vdd:", ":current_vdd"])
def test_power_refuses_a_bad_pair(tmp_path, capsys, pair):
    path = write(tmp_path / "supply.dat", **supplies())
    with pytest.raises(SystemExit):
        power.main([str(path), "--start", "1e-6", "--stop", "3e-6", "--supply", pair, "--figure", "p"])


# bad inputs on every CLI

def valid_case(module):
    if module is im3:
        return two_tone(0.05, 0.04, 1e-3, 4e-4), IM3_ARGS, "vout"
    if module is im3_parts:
        return parts(), [*PARTS_ARGS, "--part", "node", "node", "reference"], "node"
    if module is tran:
        return three_tones(-45.22, -39.92), ["--in", "vin", "--out", "vout", *TONES, "--ac-gain-db", -6], "vout"
    if module is peak:
        return {"freq_mhz": UNEVEN, "level": parabola(UNEVEN, 0.02, 50.137, 0.0015)}, PEAK_ARGS, "level"
    if module is power:
        return supplies(), POWER_ARGS, "current_vddh"
    t = np.arange(2001) * 0.5e-9
    return {"time": t, "vout": ringing(t, [(100e-9, 0.9, 1.0, 64e-9)])}, ["--column", "vout", *event(100e-9)], "vout"


def garble(path, row, text):
    lines = path.read_text().splitlines()
    lines[row] = text(lines[row])
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("module", [im3, im3_parts, tran, peak, ringdown, power], ids=lambda module: module.__name__)
@pytest.mark.parametrize("damage", ["missing", "empty", "word", "short", "column"])
def test_bad_input(tmp_path, capsys, module, damage):
    columns, argv, measured = valid_case(module)
    path = write(tmp_path / "data.txt", **columns)
    assert not run(module, [path, *argv], capsys)[0]

    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text("")
    elif damage == "word":
        garble(path, 4, lambda line: line.replace("e", "x", 1))
    elif damage == "short":
        garble(path, 4, lambda line: " ".join(line.split()[:-1]))
    else:
        garble(path, 0, lambda line: line.replace(measured, "other"))
    failed, figures, err = run(module, [path, *argv], capsys)
    assert failed and not figures and err.strip()
