# S-parameter post step tests

import math
import os
import pathlib

import numpy as np
import pytest

from bonra import sparam
from commands import fails_without_file, figure_lines, run_module

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
ATTENUATOR = CASES / "attenuator.s2p"


def run_cli(*args, env=None):
    return run_module("bonra.sparam", *args, env=env)


def derived(tmp_path, name, edit):
    """Write an edited copy of the attenuator case."""
    path = tmp_path / name
    path.write_text(edit(ATTENUATOR.read_text()))
    return path


def keep_below(limit_hz):
    def edit(text):
        lines = text.splitlines(keepends=True)
        return "".join(line for line in lines
                       if line.startswith(("!", "#")) or float(line.split()[0]) <= limit_hz)
    return edit


def first_record(change):
    def edit(text):
        lines = text.splitlines(keepends=True)
        index = next(i for i, line in enumerate(lines) if line.startswith(" "))
        lines[index] = change(lines[index])
        return "".join(lines)
    return edit


# Known answers

def test_attenuator_figures():
    results = sparam.figures(sparam.read(str(ATTENUATOR)))
    # Open output: Z11 = 25 + 37.5 = 62.5, Z21 = 37.5, so 2 Z21 / (Z11 + 50) = 75 / 112.5 = 2/3
    expected_gain_db = -3.521825
    assert results["s21_min_db"] == pytest.approx(expected_gain_db, abs=1e-4)
    assert results["s21_2g4_db"] == pytest.approx(expected_gain_db, abs=1e-4)
    assert results["s21_min_freq_ghz"] == pytest.approx(0.5)
    # Matched pad with a = 1/3: K = (1 + 1/81) / (2/9) = 41/9
    assert results["k_min"] == pytest.approx(41 / 9, rel=1e-5)
    assert results["k_min_freq_ghz"] == pytest.approx(0.01)
    assert results["s11_max_db"] < -100


def test_amplifier_figures():
    results = sparam.figures(sparam.read(str(CASES / "amplifier.s2p")))
    # Z = inv(Y), 2 Z21 / (Z11 + 50) = 2 gm / (1/Rout + 50 (1/(Rin Rout) - gm gr)) = 0.32 / 0.0368
    assert results["s21_min_db"] == pytest.approx(20 * math.log10(0.32 / 0.0368), abs=1e-4)
    # S11 = bc / (4 - bc) with b = 50 gr = 0.02 and c = 50 gm = 8
    assert results["s11_max_db"] == pytest.approx(20 * math.log10(0.16 / 3.84), abs=1e-4)
    # |det S| = |S11| = bc / (4 - bc) and |S12 S21| = 4 bc / (4 - bc)^2, so K = (2 - bc) / bc
    assert results["k_min"] == pytest.approx(1.84 / 0.16, rel=1e-5)


def test_rolloff_flatness():
    results = sparam.figures(sparam.read(str(CASES / "rolloff.s2p")))
    # As the amplifier case with 1 pF on the output: 2 Z21 / (Z11 + 50) = 0.32 / (0.0368 + j 2 w C)
    def gain_db(freq):
        return 20 * math.log10(0.32 / abs(0.0368 + 2j * 2 * math.pi * freq * 1e-12))
    assert results["s21_flatness_db"] == pytest.approx(gain_db(0.5e9) - gain_db(2.5e9), abs=1e-3)
    assert results["s21_max_freq_ghz"] == pytest.approx(0.5)
    assert results["s21_min_freq_ghz"] == pytest.approx(2.5)


@pytest.mark.parametrize("order", [1, -1])
def test_flatness_ignores_order(order):
    freq = np.array([0.5e9, 1.0e9, 1.5e9, 2.0e9, 2.5e9])[::order]
    gain = np.array([12.0, 15.5, 13.0, 14.0, 11.0])[::order]
    span, high_freq, low_freq = sparam.flatness(freq, gain)
    assert span == pytest.approx(4.5)
    assert high_freq == 1.0e9
    assert low_freq == 2.5e9


def test_flatness_of_rising_gain():
    span, high_freq, low_freq = sparam.flatness(np.array([0.5e9, 2.5e9]), np.array([10.0, 13.0]))
    assert (span, high_freq, low_freq) == (pytest.approx(3.0), 2.5e9, 0.5e9)


def test_swapped_ports_fail():
    network = sparam.read(str(CASES / "amplifier_swapped.s2p"))
    with pytest.raises(sparam.SparamError, match="swapped"):
        sparam.figures(network)


# Worst-case pick

@pytest.mark.parametrize("mode, expected", [("min", (1.0, 2e9)), ("max", (4.0, 3e9))])
def test_worst_ignores_order(mode, expected):
    freq = np.array([1e9, 2e9, 3e9, 4e9])
    values = np.array([3.0, 1.0, 4.0, 2.0])
    assert sparam.worst(freq, values, mode) == expected
    assert sparam.worst(freq[::-1], values[::-1], mode) == expected


def test_worst_ties_take_lower_frequency():
    freq = np.array([3e9, 1e9, 2e9])
    values = np.array([5.0, 5.0, 7.0])
    assert sparam.worst(freq, values, "min") == (5.0, 1e9)
    assert sparam.worst(freq[::-1], values[::-1], "min") == (5.0, 1e9)


def test_band_interpolates_edges():
    freq = np.array([0.0, 1e9, 2e9, 3e9])
    values = np.array([0.0, 10.0, 20.0, 30.0])
    band_freq, band_values = sparam.band(freq, values, 0.5e9, 2.5e9)
    assert sorted(zip(band_freq, band_values)) == [(0.5e9, 5.0), (1e9, 10.0), (2e9, 20.0),
                                                   (2.5e9, 25.0)]


# Bad input

BAD_FILES = {
    "empty.s2p": lambda text: "",
    "header_only.s2p": lambda text: "".join(line for line in text.splitlines(keepends=True)
                                            if line.startswith(("!", "#"))),
    "cut_mid_record.s2p": lambda text: text[:-60],
    "cut_mid_record_newline.s2p": lambda text: text[:-60] + "\n",
    "cut_in_last_number.s2p": lambda text: text.rstrip()[:-1],
    "stops_5ghz.s2p": keep_below(5e9),
    "stops_2ghz.s2p": keep_below(2e9),
    "one_port.s2p": lambda text: "".join(
        " ".join(line.split()[:3]) + "\n" if line.startswith(" ") else line
        for line in text.splitlines(keepends=True)),
    "nan.s2p": first_record(lambda line: line.replace("3.333333e-01", "nan", 1)),
    "inf.s2p": first_record(lambda line: line.replace("3.333333e-01", "inf", 1)),
    "reference_75.s2p": lambda text: text.replace("# Hz S RI R 50", "# Hz S RI R 75"),
}

BAD_MESSAGES = {
    "empty.s2p": "empty",
    "header_only.s2p": "no frequency records",
    "cut_mid_record.s2p": "record",
    "cut_mid_record_newline.s2p": "a two-port record has 9",
    "cut_in_last_number.s2p": "ends inside a record",
    "stops_5ghz.s2p": "K needs",
    "stops_2ghz.s2p": "gain and match need",
    "one_port.s2p": "two-port",
    "nan.s2p": "NaN or inf",
    "inf.s2p": "NaN or inf",
    "reference_75.s2p": "reference impedance",
}


@pytest.mark.parametrize("name", sorted(BAD_FILES))
def test_bad_file_fails(tmp_path, name):
    path = derived(tmp_path, name, BAD_FILES[name])
    with pytest.raises(sparam.SparamError, match=BAD_MESSAGES[name]):
        sparam.figures(sparam.read(str(path)))


def test_missing_file_fails(tmp_path):
    with pytest.raises(sparam.SparamError, match="no such file"):
        sparam.read(str(tmp_path / "absent.s2p"))


def test_grid_may_end_one_step_below_20ghz(tmp_path):
    # The ngspice case ends at 19.95 GHz, one step below the 20 GHz stop
    network = sparam.read(str(ATTENUATOR))
    assert network.f[-1] == pytest.approx(19.95262e9)
    path = derived(tmp_path, "stops_17ghz.s2p", keep_below(18e9))
    with pytest.raises(sparam.SparamError, match="K needs"):
        sparam.read(str(path))


# Command line

def test_cli_prints_figures():
    result = run_cli("tests/cases/attenuator.s2p")
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    lines = figure_lines(result.stdout)
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["s21_min_db", "s21_min_freq_ghz", "s11_max_db", "k_min",
                     "k_min_freq_ghz", "s21_2g4_db", "s21_flatness_db", "s21_max_freq_ghz"]
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    assert values["s21_min_db"] == pytest.approx(-3.52183, abs=1e-5)
    assert values["s21_min_freq_ghz"] == 0.5
    assert values["k_min"] == pytest.approx(4.55556, abs=1e-5)
    assert values["k_min_freq_ghz"] == 0.01
    assert values["s21_2g4_db"] == pytest.approx(-3.52183, abs=1e-5)
    assert values["s21_flatness_db"] == pytest.approx(0, abs=1e-6)


def test_cli_reads_signoff_dir(tmp_path):
    (tmp_path / "sparam.s2p").write_text(ATTENUATOR.read_text())
    result = run_cli(env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert len(figure_lines(result.stdout)) == 8


@pytest.mark.parametrize("case", ["amplifier_swapped.s2p", "absent.s2p"])
def test_cli_fails_on_bad_file(case):
    result = run_cli(f"tests/cases/{case}")
    print(result.stderr)
    assert result.returncode != 0
    assert figure_lines(result.stdout) == []
    assert "error" in result.stderr


def test_cli_fails_without_file():
    fails_without_file("bonra.sparam")
