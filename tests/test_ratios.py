# Replica ratio tests

import pytest

from bonra import ratios
from bonra.model import subcircuits
from commands import fails_without_file

NETLIST = """.subckt lna_core rfin x vloc vrep vgp fbn vbg vss
X0 x rfin vss vss sg13_lv_nmos w=5u l=0.13u
X1 vss rfin x vss sg13_lv_nmos w=5u l=0.13u
X2 xr xr vss vss sg13_lv_nmos w=5u l=0.13u
X3 gr vbg sr vss sg13_lv_nmos w=5.5u l=0.13u
X4 x gp vloc vloc sg13_lv_pmos w=5u l=0.13u
X5 fs rfin vss vss sg13_lv_nmos w=5u l=0.13u
X6 x__label1xt3 rfin__label0xt9 vss__label5xt2 vss__label5xt1 sg13_lv_nmos w=5u l=0.13u
.ends
.subckt lna_gain x g vloc vbg vss
XMg g gb s vss sg13_lv_nmos w=275u l=0.13u ng=50 m=1
.ends
"""


def test_fingers_found_in_either_orientation():
    cells = subcircuits(NETLIST)
    assert ratios.devices(cells, "lna_core", "nmos", "rfin", {"x", "vss"}) == ["x0", "x1", "x6"]
    assert ratios.devices(cells, "lna_core", "nmos", "vbg", {"gr", "sr"}) == ["x3"]


def test_missing_device_fails():
    cells = subcircuits(NETLIST)
    with pytest.raises(ratios.RatioError):
        ratios.devices(cells, "lna_core", "pmos", "vgp", {"xr", "vrep"})
    with pytest.raises(ratios.RatioError):
        ratios.devices(cells, "lna_buffer", "nmos", "bg", {"vdd", "rfout"})


def values_for(found, main, replica):
    values = {}
    for stage in ratios.STAGES:
        for role, total in (("main", main), ("replica", replica)):
            names = found[stage, role]
            # Alternate the sign, as fingers drawn the other way round report negative current
            for index, name in enumerate(names):
                values[name] = (-1) ** index * total / len(names)
    levels = {"vdd": 1.2, "xdut.vloc": 0.88, "xdut.x": 0.59, "xdut.g": 0.61,
              "xdut.xgain.s": 0.07, "xdut.xdac.vbgd": 0.8, "xdut.vsense": 0.877}
    values.update({f"v({net})": level for net, level in levels.items()})
    return values


def test_ratio_of_summed_fingers():
    found = ratios.probes(subcircuits(NETLIST))
    results = ratios.figures(found, values_for(found, 2.5e-3, 0.25e-3))
    assert results["inverter_ratio"] == pytest.approx(10.0)
    assert results["gain_ratio"] == pytest.approx(10.0)
    assert results["inverter_main_ma"] == pytest.approx(2.5)
    assert results["header_port_vsd_v"] == pytest.approx(0.32)
    assert "header_vsd_v" not in results
    assert results["mp1_vsd_v"] == pytest.approx(0.29)
    assert results["mn1_vds_v"] == pytest.approx(0.59)
    assert results["mg_vds_v"] == pytest.approx(0.54)
    assert results["vloc_drop_v"] == pytest.approx(0.003)


DAC = """.subckt lna_dac vdd vss vloc hg_port
X0 vloc__n1 hg__a vdd__s1 vdd sg13_lv_pmos w=10u l=0.4u
X1 vdd__s2 hg__b vloc vdd sg13_lv_pmos w=10u l=0.4u
X2 pd pd vdd vdd sg13_lv_pmos w=8u l=1u
.ends
"""
TOP = """.subckt bonra_lna rfin rfout vdd vss
xdac vdd vss vloc hg_port lna_dac
.ends
"""


def test_header_fingers_named_as_the_bench_sees_them():
    fingers = ratios.header_fingers(subcircuits(DAC), subcircuits(TOP)["bonra_lna"])
    assert sorted(fingers) == [("xdut.xdac.vdd__s1", "xdut.xdac.vloc__n1"),
                               ("xdut.xdac.vdd__s2", "xdut.vloc")]


def test_header_vsd_is_the_worst_finger_in_either_order():
    found = ratios.probes(subcircuits(NETLIST))
    values = values_for(found, 2.5e-3, 0.25e-3)
    values.update({"v(xdut.xdac.a)": 1.19, "v(xdut.xdac.b)": 1.18, "v(xdut.xdac.c)": 0.89})
    for fingers in ([("xdut.xdac.a", "xdut.vloc"), ("xdut.xdac.b", "xdut.xdac.c")],
                    [("xdut.xdac.b", "xdut.xdac.c"), ("xdut.xdac.a", "xdut.vloc")]):
        assert ratios.figures(found, values, fingers)["header_vsd_v"] == pytest.approx(0.29)


def test_dead_replica_fails():
    found = ratios.probes(subcircuits(NETLIST))
    with pytest.raises(ratios.RatioError):
        ratios.figures(found, values_for(found, 2.5e-3, 0.0))


def test_unprinted_or_garbled_value_fails():
    log = "@n.xdut.xcore.x0.nsg13_lv_nmos[ids] = 1.2e-03\nv(vdd) = 1.2a\n"
    assert ratios.read_values(log, ["@n.xdut.xcore.x0.nsg13_lv_nmos[ids]"]) == {
        "@n.xdut.xcore.x0.nsg13_lv_nmos[ids]": pytest.approx(1.2e-3)}
    with pytest.raises(ratios.RatioError):
        ratios.read_values(log, ["v(vdd)"])
    with pytest.raises(ratios.RatioError):
        ratios.read_values(log, ["v(xdut.x)"])


def test_command_without_run_folder_fails():
    fails_without_file("bonra.ratios")
