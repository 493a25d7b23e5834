# Counted DC sweeps of the model bench

import subprocess

import numpy as np
import pytest

from bonra import model

DECK = """* counted sweep
vin a 0 dc 0
ra a 0 1k
vx b 0 dc 0
rb b 0 1k
.control
set num_threads=1
dc {words}
wrdata sweep.txt v(a) v(b)
.endc
.end
"""


def swept(folder, words):
    """Rows that ngspice writes for a two-source DC sweep."""
    (folder / "sweep.sp").write_text(DECK.format(words=words))
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return np.loadtxt(folder / "sweep.txt", ndmin=2)


# Operating points of the fit at ff_hot, the second written one digit lower
@pytest.mark.parametrize("rfin, x", [(0.554936874, 0.555414095), (0.554936874, 0.555414094),
                                     (0.524936875, 0.495414099)])
def test_sweep_keeps_every_point(tmp_path, rfin, x):
    words = (f"{model.sweep_words('vin', rfin, model.INPUT_SPAN_V, model.SWEEP_STEPS)} "
             f"{model.sweep_words('vx', x, model.X_SPAN_V, model.SWEEP_STEPS)}")
    table = swept(tmp_path, words)
    assert len(table) == 625
    assert table[0, 1] == pytest.approx(rfin - 0.03, abs=1e-9)
    assert table[-1, 1] == pytest.approx(rfin + 0.03, abs=1e-9)
    assert table[-1, 3] == pytest.approx(x + 0.06, abs=1e-9)


def test_stop_on_last_point_drops_it(tmp_path):
    table = swept(tmp_path, "vin 0.524936874 0.584936874 0.0025 vx 0.495414095 0.615414094 0.005")
    assert len(table) == 600


def test_sweep_words_known_answer():
    assert model.sweep_words("vx", 0.5, 0.06, 25) == "vx 0.44 0.5625 0.005"
    assert model.sweep_words("iload", 0.0, 20e-6, 3) == "iload -2e-05 3e-05 2e-05"


@pytest.mark.parametrize("span, points", [(0.06, 1), (0.0, 25), (-0.06, 25)])
def test_sweep_words_refuses_no_span(span, points):
    with pytest.raises(model.ModelError):
        model.sweep_words("vx", 0.5, span, points)
