# Command-line runs of the measurement modules

import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def run_module(module, *args, env=None):
    return subprocess.run([sys.executable, "-m", module, *args], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figure_lines(stdout):
    return [line for line in stdout.splitlines() if " = " in line]


def fails_without_file(module):
    """Run module with neither a file nor SIGNOFF_DIR, and check that it fails cleanly."""
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = run_module(module, env=env)
    assert result.returncode != 0
    assert figure_lines(result.stdout) == []
    assert "SIGNOFF_DIR" in result.stderr
