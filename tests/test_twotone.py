# Two-tone post step tests

import math
import os
import pathlib

import numpy as np
import pytest

from bonra import twotone
from commands import fails_without_file, figure_lines, run_module

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Records written by tests/cases/make_twotone_cases.py
CUBIC = CASES / "twotone_cubic.txt"
LOWER = CASES / "twotone_lower.txt"
UPPER = CASES / "twotone_upper.txt"

# Cubic nodes of make_twotone_cases.py, -30 dBm per tone into a1 x + a3 x^3
TONE_DBM = -30.0
GAIN = 10.0
CUBIC_IIP3_DBM = -6.0

# Plain sums of make_twotone_cases.py, tones of 0.2 V at f1 and 0.16 V at f2
SUM_TONE_GAIN_DB = 20 * math.log10(0.2 / 0.01)
SUMS = {
    # IIP3 = -30 + 10 log10(tone / product), lower product 2 mV, upper product 0.5 mV
    "twotone_lower.txt": {"lower_iip3_dbm": -30 + 10 * math.log10(0.2 / 2e-3),
                          "upper_iip3_dbm": -30 + 10 * math.log10(0.16 / 5e-4)},
    # Lower product 0.5 mV, upper product 2 mV
    "twotone_upper.txt": {"lower_iip3_dbm": -30 + 10 * math.log10(0.2 / 5e-4),
                          "upper_iip3_dbm": -30 + 10 * math.log10(0.16 / 2e-3)},
}


def run_cli(*args, env=None):
    return run_module("bonra.twotone", *args, env=env)


def values_of(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1].split()[0]) for line in lines}


def column(path, name):
    names, table = twotone.read(str(path))
    return table[:, 0], table[:, names.index(name)]


def cubic_expected(scale):
    """Measured IIP3 and tone gain of a1 x + a3 x^3 with a3 scaled from the -6 dBm intercept."""
    # Each tone of amplitude A comes out as a1 A + 9/4 a3 A^3 and each product as 3/4 |a3| A^3.
    # With 4/3 |a1 / a3| = Aip^2 / scale and r = A^2 / Aip^2, the tone over the product is
    # (1 - 3 scale r) / (scale r). The fundamental compression 1 - 3 scale r lowers the reading
    # slightly, to -6.052 dBm for the -6 dBm node and -9.115 dBm with a3 doubled.
    ratio = scale * 10 ** ((TONE_DBM - CUBIC_IIP3_DBM) / 10)
    compression = 1 - 3 * ratio
    iip3 = CUBIC_IIP3_DBM - 10 * math.log10(scale) + 10 * math.log10(compression)
    return iip3, 20 * math.log10(GAIN * compression)


def derived(tmp_path, edit, source=CUBIC, name="twotone.txt"):
    """Write an edited copy of a case."""
    path = tmp_path / name
    path.write_text(edit(source.read_text()))
    return path


def keep_rows(keep):
    def edit(text):
        lines = text.splitlines(keepends=True)
        return lines[0] + "".join(line for index, line in enumerate(lines[1:])
                                  if keep(index, float(line.split()[0])))
    return edit


def change_row(index, change):
    def edit(text):
        lines = text.splitlines(keepends=True)
        lines[index] = change(lines[index])
        return "".join(lines)
    return edit


def change_field(index, field, value):
    def change(line):
        fields = line.split()
        fields[field] = value
        return " " + "  ".join(fields) + " \n"
    return change_row(index, change)


def repeat_time(index):
    def edit(text):
        lines = text.splitlines(keepends=True)
        lines[index] = lines[index].replace(lines[index].split()[0], lines[index - 1].split()[0], 1)
        return "".join(lines)
    return edit


def constant_gate(text):
    lines = text.splitlines(keepends=True)
    rows = (" ".join(line.split()[:2]) + " 6.30000000e-01\n" for line in lines[1:])
    return lines[0] + "".join(rows)


# Known answers

def test_cubic_intercept():
    expected_iip3, expected_gain = cubic_expected(1)
    print(f"cubic: expect IIP3 {expected_iip3:.4f} dBm, tone gain {expected_gain:.4f} dB")
    results = twotone.measure(*column(CUBIC, "v(rfout)"))
    print(f"cubic: measured IIP3 {results['iip3_dbm']:.4f} dBm")
    # Equal tones give the same intercept from either product
    assert results["lower_iip3_dbm"] == pytest.approx(expected_iip3, abs=0.005)
    assert results["upper_iip3_dbm"] == pytest.approx(expected_iip3, abs=0.005)
    assert results["iip3_dbm"] == pytest.approx(expected_iip3, abs=0.005)
    assert results["im3_dbc"] == pytest.approx(2 * (expected_iip3 - TONE_DBM), abs=0.01)
    assert results["tone_gain_db"] == pytest.approx(expected_gain, abs=0.005)


def test_doubled_third_order_term():
    expected_iip3, expected_gain = cubic_expected(2)
    results = twotone.measure(*column(CUBIC, "v(xdut.g)"))
    reference = twotone.measure(*column(CUBIC, "v(rfout)"))
    drop = reference["iip3_dbm"] - results["iip3_dbm"]
    print(f"cubic: doubled a3 lowers IIP3 by {drop:.4f} dB")
    assert results["iip3_dbm"] == pytest.approx(expected_iip3, abs=0.005)
    assert results["tone_gain_db"] == pytest.approx(expected_gain, abs=0.005)
    assert drop == pytest.approx(10 * math.log10(2), abs=0.1)
    assert drop == pytest.approx(cubic_expected(1)[0] - expected_iip3, abs=0.005)


@pytest.mark.parametrize("name", sorted(SUMS))
def test_products_in_either_order(name):
    expected = SUMS[name]
    results = twotone.measure(*column(CASES / name, "v(rfout)"))
    print(f"{name}: lower {results['lower_iip3_dbm']:.4f} dBm, "
          f"upper {results['upper_iip3_dbm']:.4f} dBm")
    assert results["lower_iip3_dbm"] == pytest.approx(expected["lower_iip3_dbm"], abs=0.005)
    assert results["upper_iip3_dbm"] == pytest.approx(expected["upper_iip3_dbm"], abs=0.005)

    # Report the larger product, which gives the lower intercept
    worst = min(expected.values())
    assert results["iip3_dbm"] == pytest.approx(worst, abs=0.005)
    assert results["im3_dbc"] == pytest.approx(2 * (worst - TONE_DBM), abs=0.01)
    assert results["tone_gain_db"] == pytest.approx(SUM_TONE_GAIN_DB, abs=0.005)


def test_amplitudes_on_exact_bins():
    results = twotone.measure(*column(LOWER, "v(rfout)"))
    found = results["amplitudes"]
    assert found["f1"] == pytest.approx(0.2, rel=1e-4)
    assert found["f2"] == pytest.approx(0.16, rel=1e-4)
    assert found["lower"] == pytest.approx(2e-3, rel=1e-3)
    assert found["upper"] == pytest.approx(5e-4, rel=1e-3)


@pytest.mark.parametrize("start, stop", [(0.0, 50e-9), (7.3e-9, 57.3e-9), (10e-9, 60e-9)])
def test_window_edges_between_points(start, stop):
    time, values = column(UPPER, "v(rfout)")
    assert not np.isin([start, stop], time[1:-1]).any()
    results = twotone.measure(time, values, start=start, stop=stop)
    assert results["lower_iip3_dbm"] == pytest.approx(SUMS["twotone_upper.txt"]["lower_iip3_dbm"],
                                                      abs=0.005)
    assert results["upper_iip3_dbm"] == pytest.approx(SUMS["twotone_upper.txt"]["upper_iip3_dbm"],
                                                      abs=0.005)


def test_tone_power_shifts_intercept():
    time, values = column(LOWER, "v(rfout)")
    results = twotone.measure(time, values, tone_dbm=-20.0)
    assert results["iip3_dbm"] == pytest.approx(SUMS["twotone_lower.txt"]["lower_iip3_dbm"] + 10,
                                                abs=0.005)
    assert results["tone_gain_db"] == pytest.approx(SUM_TONE_GAIN_DB - 10, abs=0.005)


def test_figures_cover_every_node():
    names, table = twotone.read(str(CUBIC))
    results, nodes = twotone.figures(names, table)
    assert list(results) == ["iip3_dbm", "im3_dbc", "tone_gain_db"]
    assert [name for name, _ in nodes] == ["v(xdut.g)"]
    assert nodes[0][1] == pytest.approx(cubic_expected(2)[0], abs=0.005)


# Bad input

BAD_FILES = {
    "empty.txt": (lambda text: "", "empty"),
    "header_only.txt": (lambda text: text.splitlines(keepends=True)[0], "no time points"),
    "no_time_column.txt": (lambda text: text.replace(" time", " t   ", 1), "time column"),
    "cut_before_stop.txt": (keep_rows(lambda index, time: time <= 55e-9), "record spans"),
    "cut_in_last_line.txt": (lambda text: text[:-30], "ends inside a row"),
    "cut_in_last_line_newline.txt": (lambda text: text[:-30] + "\n", "has 2 fields"),
    "extra_field.txt": (change_row(100, lambda line: line.rstrip() + " 1.0\n"), "has 4 fields"),
    "garbled.txt": (change_field(2000, 1, "4.8971l076e-01"), "not a number"),
    "nan.txt": (change_field(2000, 1, "nan"), "NaN or inf"),
    "inf.txt": (change_field(2000, 2, "inf"), "NaN or inf"),
    "time_repeated.txt": (repeat_time(2000), "not strictly increasing"),
    "time_reversed.txt": (change_field(2000, 0, "1.0e-9"), "not strictly increasing"),
    "coarse.txt": (keep_rows(lambda index, time: index % 3 == 0 or time == 60e-9),
                   "third harmonic"),
    "constant_node.txt": (constant_gate, "zero amplitude"),
}


@pytest.mark.parametrize("name", sorted(BAD_FILES))
def test_bad_file_fails(tmp_path, name):
    edit, message = BAD_FILES[name]
    path = derived(tmp_path, edit, name=name)
    with pytest.raises(twotone.TwotoneError, match=message):
        twotone.figures(*twotone.read(str(path)))


def test_missing_file_fails(tmp_path):
    with pytest.raises(twotone.TwotoneError, match="no such file"):
        twotone.read(str(tmp_path / "twotone.txt"))


def test_missing_node_fails():
    names, table = twotone.read(str(CUBIC))
    with pytest.raises(twotone.TwotoneError, match=r"no column v\(xdut.x\)"):
        twotone.figures(names, table, node="v(xdut.x)")


BAD_SETUPS = {
    "short_window": ({"stop": 59e-9}, "beat periods"),
    "late_window": ({"start": 10.5e-9}, "beat periods"),
    "empty_window": ({"start": 60e-9, "stop": 10e-9}, "empty"),
    "past_record": ({"start": 20e-9, "stop": 70e-9}, "record spans"),
    "before_record": ({"start": -10e-9, "stop": 40e-9}, "record spans"),
    "off_bin_tones": ({"f1": 2.401e9, "f2": 2.421e9}, "periods of f1"),
    "equal_tones": ({"f1": 2.4e9, "f2": 2.4e9}, "both 2.4e"),
    "negative_tone": ({"f1": -2.4e9}, "positive"),
    "zero_tone": ({"f1": 0.0}, "positive"),
    "swapped_tones": ({"f1": 2.42e9, "f2": 2.40e9}, "below f2"),
    "nan_power": ({"tone_dbm": math.nan}, "tone power is nan"),
}


@pytest.mark.parametrize("name", sorted(BAD_SETUPS))
def test_bad_setup_fails(name):
    setup, message = BAD_SETUPS[name]
    with pytest.raises(twotone.TwotoneError, match=message):
        twotone.measure(*column(CUBIC, "v(rfout)"), **setup)


# Command line

def test_cli_prints_figures():
    result = run_cli(str(CUBIC))
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    lines = figure_lines(result.stdout)
    assert [line.split(" = ")[0] for line in lines] == ["iip3_dbm", "im3_dbc", "tone_gain_db",
                                                        "node_iip3_dbm"]
    assert lines[3].endswith(" at v(xdut.g)")
    values = values_of(lines)
    expected_iip3, expected_gain = cubic_expected(1)
    assert values["iip3_dbm"] == pytest.approx(expected_iip3, abs=0.005)
    assert values["im3_dbc"] == pytest.approx(2 * (expected_iip3 - TONE_DBM), abs=0.01)
    assert values["tone_gain_db"] == pytest.approx(expected_gain, abs=0.005)
    assert values["node_iip3_dbm"] == pytest.approx(cubic_expected(2)[0], abs=0.005)


def test_cli_options():
    result = run_cli(str(LOWER), "--node", "v(rfout)", "--tone-dbm", "-20", "--f1", "2.4e9",
                     "--f2", "2.42e9", "--start", "5e-9", "--stop", "55e-9")
    assert result.returncode == 0, result.stderr
    values = values_of(figure_lines(result.stdout))
    assert values["iip3_dbm"] == pytest.approx(SUMS["twotone_lower.txt"]["lower_iip3_dbm"] + 10,
                                                abs=0.005)
    assert values["tone_gain_db"] == pytest.approx(SUM_TONE_GAIN_DB - 10, abs=0.005)


def test_cli_other_node():
    result = run_cli(str(CUBIC), "--node", "v(xdut.g)")
    assert result.returncode == 0, result.stderr
    lines = figure_lines(result.stdout)
    assert lines[3].endswith(" at v(rfout)")
    values = values_of(lines)
    assert values["iip3_dbm"] == pytest.approx(cubic_expected(2)[0], abs=0.005)
    assert values["node_iip3_dbm"] == pytest.approx(cubic_expected(1)[0], abs=0.005)


def test_cli_reads_signoff_dir(tmp_path):
    (tmp_path / "twotone.txt").write_text(UPPER.read_text())
    result = run_cli(env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    values = values_of(figure_lines(result.stdout))
    assert values["iip3_dbm"] == pytest.approx(SUMS["twotone_upper.txt"]["upper_iip3_dbm"],
                                                abs=0.005)


@pytest.mark.parametrize("args", [
    ["tests/cases/absent.txt"],
    [str(CUBIC), "--stop", "59e-9"],
    [str(CUBIC), "--node", "v(xdut.x)"],
    [str(CUBIC), "--f1", "2.42e9", "--f2", "2.42e9"],
    [str(CUBIC), "--tone-dbm", "nan"],
])
def test_cli_fails_on_bad_input(args):
    result = run_cli(*args)
    print(result.stderr)
    assert result.returncode != 0
    assert figure_lines(result.stdout) == []
    assert "twotone: error: " in result.stderr


def test_cli_fails_on_cut_record(tmp_path):
    path = derived(tmp_path, lambda text: text[:-30])
    result = run_cli(str(path))
    assert result.returncode != 0
    assert figure_lines(result.stdout) == []
    assert "ends inside a row" in result.stderr


def test_cli_fails_on_bad_option():
    result = run_cli(str(CUBIC), "--f1", "2.4 GHz")
    assert result.returncode != 0
    assert figure_lines(result.stdout) == []
    assert "error" in result.stderr


def test_cli_fails_without_file():
    fails_without_file("bonra.twotone")
