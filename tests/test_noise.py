# Noise contributor post step tests

import math
import os
import pathlib
import subprocess

import pytest

from bonra import noise
from commands import fails_without_file, figure_lines, run_module

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TWO = CASES / "noise_two.log"
TWO_REVERSED = CASES / "noise_two_reversed.log"
REAL = CASES / "noise_tt.log"
MATCHED = CASES / "noise_matched.cir"
TWO_LINES = [
    "nf_db = 4.46887",
    "noise_share_pct = 64.0 at xcore.xmn1",
    "noise_share_pct = 36.0 at xcore.xrb",
    "noise_devices = 3",
]


def run_cli(*args, env=None):
    return run_module("bonra.noise", *args, env=env)


def derived(tmp_path, edit, source=TWO):
    """Write an edited copy of a case."""
    path = tmp_path / "run.log"
    path.write_text(edit(source.read_text()))
    return path


def replace(old, new):
    def edit(text):
        assert old in text
        return text.replace(old, new)
    return edit


def drop_lines(start):
    def edit(text):
        return "".join(line for line in text.splitlines(keepends=True) if not line.startswith(start))
    return edit


def synthetic(tmp_path, totals, spectrum, input_density=1e-9):
    lines = [f"{name} = {value:.10e}\n" for name, value in totals.items()]
    path = tmp_path / "run.log"
    path.write_text("".join(lines) + f"inoise_spectrum = {input_density:.10e}\n"
                    f"onoise_spectrum = {spectrum:.10e}\n")
    return path


def ngspice_log(tmp_path, deck_text):
    """Run a noise deck on one thread and return the path of its log."""
    (tmp_path / "case.cir").write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", "case.cir"], cwd=tmp_path, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    path = tmp_path / "run.log"
    path.write_text(result.stdout)
    return path


# Known answers

def test_two_devices():
    nf, devices, ranked = noise.read(str(TWO))
    # 1.2e-9 squared over 4 k 290 K 50 ohm is 1.7987
    assert nf == pytest.approx(4.46887, abs=1e-5)
    assert sorted(devices) == [
        "onoise_n.xdut.xcore.xmn1.nsg13_lv_nmos",
        "onoise_n.xdut.xcore.xrb.nr1",
        "onoise_r.xdut.xcore.xcp.r1",
    ]
    # 4e-9 and 3e-9 over 5e-9 give 16/25 and 9/25 of the output power
    assert [path for _, path in ranked] == ["xcore.xmn1", "xcore.xrb", "xcore.xcp"]
    assert ranked[0][0] == pytest.approx(64.0, abs=1e-9)
    assert ranked[1][0] == pytest.approx(36.0, abs=1e-9)
    assert ranked[2][0] == pytest.approx(0.0036, abs=1e-9)


def test_two_devices_cli():
    done = run_cli(str(TWO))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == TWO_LINES
    assert done.stderr == ""


def test_reversed_order_same_result():
    done = run_cli(str(TWO_REVERSED))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == TWO_LINES


def test_share_floor(tmp_path):
    # Shares of 99, 0.6 and 0.4 %, so the last one stays off the list but is counted
    path = synthetic(tmp_path, {
        "onoise_rmixer": math.sqrt(0.990e-18),
        "onoise_n.xdut.xgain.xmg.nsg13_lv_nmos": math.sqrt(0.006e-18),
        "onoise_n.xdut.xgain.xrg.nr1": math.sqrt(0.004e-18),
    }, 1e-9)
    done = run_cli(str(path))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [
        "nf_db = 3.51949",
        "noise_share_pct = 99.0 at rmixer",
        "noise_share_pct = 0.6 at xgain.xmg",
        "noise_devices = 3",
    ]


@pytest.mark.parametrize("error, passes", [(0.015, True), (-0.015, True), (0.025, False), (-0.025, False)])
def test_sum_tolerance(tmp_path, error, passes):
    # Off by the error in power, which is only half of it in density
    spectrum = 5e-9
    path = synthetic(tmp_path, {
        "onoise_n.xdut.xcore.xmn1.nsg13_lv_nmos": math.sqrt((16 + 25 * error) * 1e-18),
        "onoise_n.xdut.xcore.xrb.nr1": 3e-9,
    }, spectrum)
    done = run_cli(str(path))
    assert (done.returncode == 0) == passes, done.stderr
    if not passes:
        assert "garbled or incomplete" in done.stderr
        assert figure_lines(done.stdout) == []


@pytest.mark.parametrize("name, path", [
    ("onoise_n.xdut.xcore.xmn1.nsg13_lv_nmos", "xcore.xmn1"),
    ("onoise_n.xdut.xdac.xmpvb.nsg13_lv_pmos", "xdac.xmpvb"),
    ("onoise_n.xdut.xbuf.xrbb.nr1", "xbuf.xrbb"),
    ("onoise_r.xdut.xcore.xcp.r1", "xcore.xcp"),
    ("onoise_rsource", "rsource"),
    ("onoise_rmixer", "rmixer"),
])
def test_instance_names(name, path):
    assert noise.instance(name) == path


def test_real_log():
    done = run_cli(str(REAL))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    # NF from the log's own input-referred noise against 4 k 290 K 50 ohm
    expected = 10 * math.log10(1 + 1.0726909150e-09 ** 2 / (4 * 1.380649e-23 * 290 * 50))
    assert expected == pytest.approx(3.86844, abs=1e-5)
    assert lines[0] == f"nf_db = {expected:.6g}"
    assert lines[1:3] == ["noise_share_pct = 35.7 at xcore.xmp1",
                          "noise_share_pct = 21.2 at xcore.xmn1"]
    assert len(lines) == 15
    assert lines[-1] == "noise_devices = 100"
    shares = [float(line.split()[2]) for line in lines[1:-1]]
    assert shares == sorted(shares, reverse=True)
    assert min(shares) >= 0.5
    assert not any("rsource" in line for line in lines)


# Known answers from ngspice

def test_matched_resistor_at_27c(tmp_path):
    # A 50 ohm load at 300.15 K behind a noiseless 50 ohm source reads 10 log10(1 + 300.15/290)
    path = ngspice_log(tmp_path, MATCHED.read_text())
    assert noise.read(str(path))[0] == pytest.approx(3.0856, abs=0.001)


def test_matched_resistor_at_85c(tmp_path):
    path = ngspice_log(tmp_path, MATCHED.read_text().replace(".temp 27", ".temp 85"))
    assert noise.read(str(path))[0] == pytest.approx(3.4928, abs=0.001)


def test_source_resistance_option(tmp_path):
    # The same 50 ohm load judged against a 100 ohm source gives 1 + 300.15/580
    path = ngspice_log(tmp_path, MATCHED.read_text())
    done = run_cli(str(path), "--source-ohm", "100")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0] == "nf_db = 1.81129"


def test_instance_temperature_is_not_290k(tmp_path):
    # ngspice-45 gives a resistor with temp=16.85 the noise of 317 K, so the old form of the
    # bench read 2.89 dB here, and bonra.noise refuses a log whose source makes noise
    text = MATCHED.read_text().replace("noisy=0", "temp=16.85")
    path = ngspice_log(tmp_path, text)
    lines = dict(line.split(" = ") for line in path.read_text().splitlines()
                 if line.startswith("onoise_") and " = " in line)
    old_reading = 10 * math.log10(float(lines["onoise_spectrum"]) ** 2
                                  / float(lines["onoise_rsource"]) ** 2)
    assert old_reading == pytest.approx(2.89, abs=0.01)
    with pytest.raises(noise.NoiseError, match="not noiseless"):
        noise.read(str(path))


@pytest.mark.parametrize("density, ohms", [(0.0, 50.0), (-1e-9, 50.0), (math.nan, 50.0),
                                           (1e-9, 0.0), (1e-9, -50.0)])
def test_noise_figure_refuses(density, ohms):
    with pytest.raises(noise.NoiseError):
        noise.noise_figure_db(density, ohms)


def test_default_log_from_signoff_dir(tmp_path):
    (tmp_path / "run.log").write_text(TWO.read_text())
    done = run_cli(env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == TWO_LINES


# Refused logs

FAULTS = {
    "no_spectrum": (drop_lines("onoise_spectrum"), "no onoise_spectrum"),
    "no_input": (drop_lines("inoise_spectrum"), "no inoise_spectrum"),
    "input_twice": (lambda text: text + "inoise_spectrum = 1.2000000000e-09\n", "printed 2 times"),
    "input_garbled": (replace("inoise_spectrum = 1.2000000000e-09", "inoise_spectrum = 1.2e-09e"),
                      "holds no number"),
    "input_zero": (replace("inoise_spectrum = 1.2000000000e-09", "inoise_spectrum = 0.0"),
                   "cannot give a noise figure"),
    "noisy_source": (lambda text: text + "onoise_rsource = 1.0000000000e-12\n", "not noiseless"),
    "no_totals": (lambda text: "onoise_spectrum = 5.0e-09\n", "no device totals"),
    "empty": (lambda text: "", "empty"),
    "blank": (lambda text: "\n  \n", "empty"),
    "total_halved": (replace("nr1 = 3.0000000000e-09", "nr1 = 1.5000000000e-09"), "garbled"),
    "device_missing": (drop_lines("onoise_n.xdut.xcore.xrb"), "garbled"),
    "bad_value": (replace("nmos = 4.0000000000e-09", "nmos = 4.0000000000e-09x"), "holds no number"),
    "nan_value": (replace("nr1 = 3.0000000000e-09", "nr1 = nan"), "holds no number"),
    "negative_value": (replace("nr1 = 3.0000000000e-09", "nr1 = -3.0000000000e-09"), "density"),
    "no_equals": (replace("onoise_r.xdut.xcore.xcp.r1 = ", "onoise_r.xdut.xcore.xcp.r1 "), "holds no number"),
    "cut_short": (lambda text: text[:text.index("onoise_spectrum") + 20], "ends inside a line"),
    "printed_twice": (lambda text: text + text, "printed 2 times"),
    "zero_spectrum": (replace("onoise_spectrum = 5.0000000000e-09", "onoise_spectrum = 0.0"), "zero"),
}


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_fault_fails(tmp_path, fault):
    edit, message = FAULTS[fault]
    path = derived(tmp_path, edit)
    with pytest.raises(noise.NoiseError, match=message):
        noise.read(str(path))
    done = run_cli(str(path))
    assert done.returncode == 1
    assert message in done.stderr
    assert figure_lines(done.stdout) == []


def test_missing_file(tmp_path):
    done = run_cli(str(tmp_path / "run.log"))
    assert done.returncode == 1
    assert "no such file" in done.stderr
    assert figure_lines(done.stdout) == []


def test_directory_given(tmp_path):
    done = run_cli(str(tmp_path))
    assert done.returncode == 1
    assert "no such file" in done.stderr


def test_no_log_and_no_signoff_dir():
    fails_without_file("bonra.noise")


def test_bad_option_exit_code():
    done = run_cli("--no-such-option")
    assert done.returncode == 2
    assert figure_lines(done.stdout) == []
