# Model fit tests

import math
import pathlib

import numpy as np
import pytest

from bonra import model, modelfit
from bonra.modelfit import FitError
from commands import figure_lines, run_module

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FREQ = np.logspace(6, 10, 161)


def test_input_branch_recovered():
    known = {"r_in": 44.0, "l_in": 8.6e-9, "c_in_series": 6.7e-12, "c_in": 0.56e-12, "g_in": 8.8e-3}
    z = 1 / modelfit.input_admittance(FREQ, *known.values())
    found, cost = modelfit.fit_input(FREQ, z)
    assert cost < 1e-4
    for name, value in known.items():
        assert found[name] == pytest.approx(value, rel=0.01), name


def test_output_recovered():
    z = 33.0 / (1 + 2j * math.pi * FREQ * 33.0 * 0.2e-12)
    found, _ = modelfit.fit_output(FREQ, z)
    assert found["r_out"] == pytest.approx(33.0, rel=0.01)
    assert found["c_out"] == pytest.approx(0.2e-12, rel=0.02)


@pytest.mark.parametrize("gain", [-1.25, 1.46])
def test_stage_gain_and_sign_recovered(gain):
    known = (gain, 1e-7, 3.6e-10, 7.0e-20, 2.5e-9)
    h = modelfit.stage(FREQ, *known)
    found, cost = modelfit.fit_stage("stage", FREQ, h, (0.3e9, 6e9))
    assert cost < 1e-3
    assert found[0] == pytest.approx(gain, rel=0.02)
    rf = modelfit.stage(np.array([2.4e9]), *found)[0] / modelfit.stage(np.array([2.4e9]), *known)[0]
    assert abs(20 * math.log10(abs(rf))) < 0.01
    assert abs(math.degrees(np.angle(rf))) < 0.5


def test_cubic_and_cross_terms_recovered():
    u, x = np.meshgrid(np.linspace(-0.03, 0.03, 25), np.linspace(-0.06, 0.06, 25))
    known = {(1, 0): 0.04, (0, 1): 0.0036, (2, 0): 0.023, (1, 1): -0.0116, (0, 2): 0.0024,
             (3, 0): 0.056, (0, 3): -0.049}
    values = sum(value * u ** i * x ** j for (i, j), value in known.items()) + 1e-3
    found = modelfit.polynomial2d("current", u, x, values, 0.03, 0.06)
    for term, value in known.items():
        assert found[term] == pytest.approx(value, rel=1e-3, abs=1e-9), term
    assert abs(found[(2, 1)]) < 1e-6


def test_normalized_keeps_sign():
    assert modelfit.normalized("stage", (-1.66, -1.76, 4.63)) == pytest.approx((1.06, -2.79), rel=0.01)
    with pytest.raises(FitError):
        modelfit.normalized("stage", (0.0, 1.0, 1.0))


def test_return_path_on_fixed_poles():
    s = 2j * math.pi * FREQ
    z = -35 * s * 4e-8 / ((1 + s * 4e-8) * (1 + s * 9e-10)) - 7 * s * 1e-10 / (1 + s * 1e-10)
    poles = modelfit.pole_frequencies()
    residues, direct, error = modelfit.fit_poles("return", FREQ, z, (1e6, 1e10), poles)
    assert error < 0.05
    for freq in (20e6, 2.4e9, 4.8e9):
        index = np.argmin(np.abs(FREQ - freq))
        fitted = modelfit.pole_sum(FREQ[index:index + 1], residues, direct, poles)[0]
        assert abs(fitted - z[index]) < 0.05 * abs(z[index]), freq


def test_noise_pair_recovered():
    zin = 84 - 5j
    en, current = 0.68e-9, 7.6e-12
    sources = (50.0, 400.0)
    spectra = [en ** 2 * abs(1 + zs / zin) ** 2 + current ** 2 * abs(zs) ** 2 for zs in sources]
    assert modelfit.noise_sources(sources, spectra, zin) == pytest.approx((en, current), rel=1e-6)

    # Swapped spectra cannot come from an uncorrelated pair
    with pytest.raises(FitError):
        modelfit.noise_sources(sources, spectra[::-1], zin)


@pytest.mark.parametrize("values", [
    np.array([1.0, np.nan, 3.0, 4.0]),
    np.array([1.0, 2.0, 3.0]),
])
def test_garbled_sweep_fails(values):
    with pytest.raises(FitError):
        modelfit.check_sweep("sweep", np.arange(4.0), values)


def test_sweep_out_of_order_fails():
    with pytest.raises(FitError):
        modelfit.check_sweep("sweep", np.array([0.0, 2.0, 1.0, 3.0]), np.zeros(4))


def test_sweep_short_of_span_fails():
    u, x = np.meshgrid(np.linspace(-0.01, 0.01, 25), np.linspace(-0.06, 0.06, 25))
    with pytest.raises(FitError):
        modelfit.polynomial2d("current", u, x, u + x, 0.03, 0.06)


def test_band_not_covered_fails():
    with pytest.raises(FitError):
        modelfit.fit_input(FREQ[FREQ < 1e9], np.full((FREQ < 1e9).sum(), 50.0 + 0j))


def test_garbled_files_fail(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_columns(str(CASES / "model_garbled_sweep.txt"), 1)
    with pytest.raises(model.ModelError):
        model.read_columns(str(CASES / "model_short_row.txt"), 1, complex_values=True)
    with pytest.raises(model.ModelError):
        model.read_columns(str(tmp_path / "missing.txt"), 1)


def test_capacitors_named_from_the_top():
    text = """.subckt inner a b vss
xc1 a n cap_cmim w=1u l=1u
xc2 n vss cap_cmim w=1u l=1u
xr1 n b vss rsil w=1u l=1u
.ends
.subckt top in out vss
xi in out vss inner
xc3 out vss cap_cmim w=1u l=1u
.ends
"""
    cells = model.subcircuits(text)
    found = model.capacitors(cells, "top", "xdut", {"in": "rfin", "out": "rfout", "vss": "0"})
    assert found == [("xdut.xi.xc1", "rfin", "xdut.xi.n", "rfin", "xdut.xi.n"),
                     ("xdut.xi.xc2", "xdut.xi.n", "0", "xdut.xi.n", "0"),
                     ("xdut.xc3", "rfout", "0", "rfout", "0")]


def test_capacitors_on_pieces_of_a_resistive_net():
    text = """.subckt inner a b vss
xc1 a__t1 n__t2 cap_cmim w=1u l=1u
xc2 n__t3 vss__t4 cap_cmim w=1u l=1u
rw1 a a__t1 0.5
.ends
.subckt top in out vss
xi in out vss inner
.ends
"""
    cells = model.subcircuits(text)
    found = model.capacitors(cells, "top", "xdut", {"in": "rfin", "out": "rfout", "vss": "0"})
    assert found == [("xdut.xi.xc1", "xdut.xi.a__t1", "xdut.xi.n__t2", "rfin", "xdut.xi.n"),
                     ("xdut.xi.xc2", "xdut.xi.n__t3", "xdut.xi.vss__t4", "xdut.xi.n", "0")]


def test_bench_line_missing_fails():
    with pytest.raises(model.ModelError):
        model.bench_text(str(ROOT / "benches" / "sparam.sp"), "", "", [("no such line", "x")])


def test_command_without_run_folder_fails():
    env = {"PATH": "/usr/bin:/bin"}
    result = run_module("bonra.model", env=env)
    assert result.returncode != 0
    assert figure_lines(result.stdout) == []
    assert "SIGNOFF_DIR" in result.stderr


def test_poor_fit_gives_its_error():
    # An inductive output cannot be an R with a shunt C, so the fit must report a large error
    z = 30 + 2j * math.pi * FREQ * 2e-9
    found, cost = modelfit.fit_output(FREQ, z)
    assert set(found) == {"r_out", "c_out"}
    assert cost > 0.05


def test_resonant_return_recovered():
    s = 2j * math.pi * FREQ
    w = 2 * math.pi * 8e6
    peak = (120 - 40 * s / w) / (1 + s / (w * 1.5) + (s / w) ** 2)
    paths = {"gain": (FREQ, peak - 7 * s * 1e-10 / (1 + s * 1e-10)), "loc": (FREQ, 0.5 * peak + 3)}
    poles = modelfit.pole_frequencies()

    # Real poles alone cannot follow the peak, the shared pair can
    assert modelfit.fit_poles("gain", *paths["gain"], (1e6, 1e10), poles)[2] > 0.05
    f0, q, fits = modelfit.fit_returns(paths, (1e6, 1e10), poles)
    assert f0 == pytest.approx(8e6, rel=0.06)
    assert q == pytest.approx(1.5, rel=0.15)
    for key, (residues, direct, pair, error) in fits.items():
        assert error < 0.02, key
    residues, direct, pair, _ = fits["gain"]
    at_peak = np.array([8e6])
    fitted = (modelfit.pole_sum(at_peak, residues, direct, poles)
              + modelfit.resonance(at_peak, f0, q) @ pair)[0]
    expected = paths["gain"][1][np.argmin(np.abs(FREQ - 8e6))]
    assert abs(fitted - expected) < 0.03 * abs(expected)


def test_gate_coupling_recovered():
    h = modelfit.highpass(FREQ, 0.70, 1 / (2 * math.pi * 35e6), 0.18, 1 / (2 * math.pi * 400e6))
    gain, tau, gain2, tau2, cost = modelfit.fit_highpass("gate", FREQ, h, (1e6, 6e9))
    assert (gain, gain2) == (pytest.approx(0.70, rel=1e-3), pytest.approx(0.18, rel=1e-3))
    assert 1 / (2 * math.pi * tau) == pytest.approx(35e6, rel=1e-3)
    assert 1 / (2 * math.pi * tau2) == pytest.approx(400e6, rel=1e-3)
    assert cost < 1e-5


def test_single_gate_corner_recovered():
    h = modelfit.highpass(FREQ, 0.88, 1 / (2 * math.pi * 35e6))
    gain, tau, gain2, tau2, cost = modelfit.fit_highpass("gate", FREQ, h, (1e6, 6e9))
    at_rf = modelfit.highpass(np.array([2.4e9]), gain, tau, gain2, tau2)[0]
    assert abs(at_rf) == pytest.approx(0.88, rel=1e-3)
    assert cost < 1e-3
