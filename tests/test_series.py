# Series resistance tests

import os

import pytest

from bonra import series
from commands import ROOT, figure_lines, run_module

LADDER = ROOT / "tests" / "cases" / "series_ladder.spice"


def star(arms, extra=""):
    lines = [".subckt star hub vss"]
    for number, ohms in enumerate(arms, 1):
        lines.append(f"R{number} hub n{number} {ohms}")
        lines.append(f"X{number} d{number} g n{number} vss sg13_lv_nmos w=5u l=0.13u")
    return "\n".join(lines + [extra, ".ends", ""])


def test_ladder_shares_and_farthest_finger():
    result = series.measure(LADDER.read_text(), "ladder", ["a"])
    shared, largest, count, _ = result["a"]
    # mean of min(i, j) over four fingers one ohm apart: 30 / 16
    assert shared == pytest.approx(1.875)
    assert largest == pytest.approx(4.0)
    assert count == 4


def test_star_in_both_orders():
    for arms in ((1, 2, 3), (3, 2, 1)):
        shared, largest, _, _ = series.measure(star(arms), "star", ["hub"])["hub"]
        assert shared == pytest.approx(6 / 9)
        assert largest == pytest.approx(3.0)


def test_huge_parallel_resistors_change_nothing():
    extra = "\n".join(f"Rs{number} hub n{number} 4e13" for number in (1, 2, 3))
    plain = series.measure(star((1, 2, 3)), "star", ["hub"])["hub"]
    shunted = series.measure(star((1, 2, 3), extra), "star", ["hub"])["hub"]
    assert shunted[0] == pytest.approx(plain[0], rel=1e-9)
    assert shunted[1] == pytest.approx(plain[1], rel=1e-9)


def test_bodies_are_left_out():
    extra = "R9 hub far 100\nX9 dd gg ss far sg13_lv_nmos w=5u l=0.13u"
    shared, largest, count, _ = series.measure(star((1, 1), extra), "star", ["hub"])["hub"]
    assert (shared, largest, count) == (pytest.approx(0.5), pytest.approx(1.0), 2)


def test_inner_net_from_its_driving_capacitor():
    text = """.subckt core rfin vss
X1 gp__plate rfin cap_cmim w=10u l=10u
R1 gp__plate gp__n1 2
R2 gp__n1 gp__t1 1
R3 gp__n1 gp__t2 3
X2 d1 gp__t1 s1 b sg13_lv_pmos w=5u l=0.13u
X3 d2 gp__t2 s2 b sg13_lv_pmos w=5u l=0.13u
X4 rfin vss cap_cmim w=10u l=10u
.ends
"""
    shared, largest, count, _ = series.measure(text, "core", ["gp:cap_cmim"])["gp"]
    assert shared == pytest.approx(2 + 4 / 4)
    assert largest == pytest.approx(5.0)
    assert count == 2


def test_capacitance_counts_other_nets_only():
    extra = "C1 n1 vss 2f\nC2 n2 hub 5f\nC3 n3 other 1.5f\nC4 other vss 7f"
    assert series.measure(star((1, 2, 3), extra), "star", ["hub"])["hub"][3] == pytest.approx(3.5e-15)


def test_port_on_the_device_itself_reads_zero():
    text = ".subckt one a vss\nX1 a g s vss sg13_lv_nmos w=5u l=0.13u\n.ends\n"
    assert series.measure(text, "one", ["a"])["a"] == (0.0, 0.0, 1, 0.0)


def test_net_without_device_fails():
    with pytest.raises(series.SeriesError, match="reaches no device"):
        series.measure(LADDER.read_text(), "ladder", ["c"])


def test_bad_input_fails():
    text = LADDER.read_text()
    with pytest.raises(series.SeriesError, match="cannot read"):
        series.measure(text, "garbled", ["a"])
    with pytest.raises(series.SeriesError, match="no subcircuit"):
        series.measure(text, "nokit_cell", ["a"])
    with pytest.raises(series.SeriesError, match="no port"):
        series.measure(text, "ladder", ["x"])
    unknown = ".subckt u a\nR1 a n 1\nX1 n a q5 npn13g2\n.ends\n"
    with pytest.raises(series.SeriesError, match="unknown device"):
        series.measure(unknown, "u", ["a"])
    with pytest.raises(series.SeriesError, match="not one"):
        series.measure(text, "ladder", ["a:cap_cmim"])
    with pytest.raises(series.SeriesError, match="twice"):
        series.measure(text, "ladder", ["a", "a:sg13_lv_nmos"])


def test_command_prints_figures():
    result = run_module("bonra.series", "ladder", "a", "--netlist", str(LADDER))
    assert result.returncode == 0, result.stderr
    assert figure_lines(result.stdout) == ["a_ohm = 1.875", "a_max_ohm = 4", "a_terminals = 4",
                                           "a_wiring_ff = 3"]


def test_command_fails_on_missing_or_garbled_input():
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_NETLIST"}
    result = run_module("bonra.series", "ladder", "a", env=env)
    assert result.returncode != 0 and "SIGNOFF_NETLIST" in result.stderr
    result = run_module("bonra.series", "ladder", "a", "--netlist", str(LADDER) + ".missing")
    assert result.returncode != 0 and figure_lines(result.stdout) == []
    result = run_module("bonra.series", "garbled", "a", "--netlist", str(LADDER))
    assert result.returncode != 0 and figure_lines(result.stdout) == []


def test_header_path_counts_its_own_channels_only():
    text = """.subckt dac vdd vloc vss
R1 vdd vdd__n1 1
R2 vdd__n1 vdd__s1 2
R3 vdd__n1 vdd__s2 4
R4 vdd vdd__m 10
X1 vloc hg__a vdd__s1 vdd__s1 sg13_lv_pmos w=10u l=0.4u
X2 vloc hg__b vdd__s2 vdd__s2 sg13_lv_pmos w=10u l=0.4u
X3 pd pd vdd__m vdd__m sg13_lv_pmos w=8u l=1u
X4 hg__a vdd__m cap_cmim w=10u l=10u
R5 hg hg__a 1
R6 hg hg__b 1
.ends
"""
    results = series.measure(text, "dac", ["vdd@hg", "vdd"])
    shared, largest, count, _ = results["vdd_hg"]
    # two sources 2 and 4 ohm past a common 1 ohm: 1 + (2 + 4) / 4
    assert shared == pytest.approx(2.5)
    assert largest == pytest.approx(5.0)
    assert count == 2
    assert results["vdd"][2] == 4
    assert results["vdd"][0] > shared


def test_header_path_without_its_gate_fails():
    with pytest.raises(series.SeriesError, match="no MOS gated by hg"):
        series.measure(star((1, 2)), "star", ["hub@hg"])
