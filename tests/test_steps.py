# DAC step error post step tests

import os
import pathlib

import pytest

from bonra import steps
from commands import fails_without_file, figure_lines, run_module

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
IDEAL = CASES / "dac_ideal.txt"


def run_cli(*args, env=None):
    return run_module("bonra.steps", *args, env=env)


def printed(done):
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    return {name: float(value) for name, value in
            (line.split(" = ") for line in figure_lines(done.stdout))}


def derived(tmp_path, edit):
    """Write an edited copy of the ideal case."""
    path = tmp_path / "dac.txt"
    path.write_text(edit(IDEAL.read_text()))
    return path


def lines_edit(change):
    def edit(text):
        return "".join(change(text.splitlines(keepends=True)))
    return edit


def replace(old, new):
    def edit(text):
        assert old in text
        return text.replace(old, new)
    return edit


# Known answers

def test_ideal():
    figures = printed(run_cli(str(IDEAL)))
    assert list(figures) == ["step_error_lsb", "worst_step_code", "replica_ma", "full_scale_ratio"]
    assert figures["step_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["replica_ma"] == pytest.approx(0.575, rel=1e-6)
    assert figures["full_scale_ratio"] == pytest.approx(23 / 8, rel=1e-6)


def test_double_step():
    # Sixteen units over fifteen steps, so the double step into code 8 is 30/16 LSB
    figures = printed(run_cli(str(CASES / "dac_double_step.txt")))
    assert figures["step_error_lsb"] == pytest.approx(0.875, rel=1e-6)
    assert figures["worst_step_code"] == 8
    assert figures["replica_ma"] == pytest.approx(17 * 0.575 / 16, rel=1e-6)


def test_falling_step():
    figures = printed(run_cli(str(CASES / "dac_falling_step.txt")))
    assert figures["step_error_lsb"] == pytest.approx(2, rel=1e-6)
    assert figures["worst_step_code"] == 5


@pytest.mark.parametrize("case, code", [("dac_worst_first.txt", 1), ("dac_worst_last.txt", 15)])
def test_worst_step_at_either_end(case, code):
    # One step of 1.3 units among fourteen of 1, so the LSB is 1.02 units
    figures = printed(run_cli(str(CASES / case)))
    assert figures["step_error_lsb"] == pytest.approx(1.3 / 1.02 - 1, rel=1e-6)
    assert figures["worst_step_code"] == code
    assert figures["full_scale_ratio"] == pytest.approx(23.3 / 8, rel=1e-6)


def test_tie_takes_lower_code():
    currents = [8 + code for code in range(16)]
    currents[3:] = [current + 0.5 for current in currents[3:]]
    currents[12:] = [current + 0.5 for current in currents[12:]]
    assert steps.figures(currents)["worst_step_code"] == 3


def test_schematic_run():
    figures = printed(run_cli(str(CASES / "dac_schematic_tt.txt")))
    assert figures == {"step_error_lsb": 0.00562125, "worst_step_code": 15,
                       "replica_ma": 0.604269, "full_scale_ratio": 2.75755}


def test_default_file_from_signoff_dir(tmp_path):
    (tmp_path / "dac.txt").write_text(IDEAL.read_text())
    figures = printed(run_cli(env=os.environ | {"SIGNOFF_DIR": str(tmp_path)}))
    assert figures["replica_ma"] == pytest.approx(0.575, rel=1e-6)


# Refused files

CASE_FAULTS = {
    "dac_missing_code.txt": "code 7 is missing",
    "dac_doubled_code.txt": "code 7 is doubled",
    "dac_garbled_value.txt": "line 6 is not a code and a current",
}

FAULTS = {
    "out_of_order": (lines_edit(lambda lines: lines[:4] + [lines[5], lines[4]] + lines[6:]),
                     "codes out of order"),
    "short": (lines_edit(lambda lines: lines[:12]), "12 codes, code 12 is missing"),
    "extra_code": (lambda text: text + " 1.6000000000e+01  9.0000000000e-04 \n", "not one of 0 to 15"),
    "fractional_code": (replace(" 3.0000000000e+00 ", " 3.5000000000e+00 "), "not one of 0 to 15"),
    "flat": (lines_edit(lambda lines: [f" {index}.0  5.75e-04\n" for index in range(16)]),
             "the LSB is 0"),
    "falling": (lines_edit(lambda lines: [f" {index}.0  {8.6e-4 - index * 3.6e-5:.6e}\n"
                                          for index in range(16)]), "the LSB is -"),
    "zero_at_code_0": (lines_edit(lambda lines: [" 0.0  0.0\n"] + lines[1:]), "code 0 gives 0 A"),
    "nan": (replace("4.6718750000e-04", "nan"), "not a code and a current"),
    "overflow": (replace("4.6718750000e-04", "4.6718750000e+999"), "not finite"),
    "three_fields": (replace("4.6718750000e-04", "4.6718750000e-04 1.0"), "not a code and a current"),
    "blank_line": (lambda text: text.replace("\n", "\n\n", 1), "line 2 is not a code"),
    "empty": (lambda text: "", "empty"),
    "cut_short": (lambda text: text.rstrip(" \n")[:-3], "ends inside a line"),
}


def check_refused(path, message):
    with pytest.raises(steps.StepError, match=message):
        steps.read(str(path))
    done = run_cli(str(path))
    assert done.returncode == 1
    assert message in done.stderr
    assert figure_lines(done.stdout) == []


@pytest.mark.parametrize("case", sorted(CASE_FAULTS))
def test_case_fails(case):
    check_refused(CASES / case, CASE_FAULTS[case])


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_fault_fails(tmp_path, fault):
    edit, message = FAULTS[fault]
    check_refused(derived(tmp_path, edit), message)


def test_missing_file(tmp_path):
    done = run_cli(str(tmp_path / "dac.txt"))
    assert done.returncode == 1
    assert "no such file" in done.stderr
    assert figure_lines(done.stdout) == []


def test_no_file_and_no_signoff_dir():
    fails_without_file("bonra.steps")
