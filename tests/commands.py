# Command-line runs of the measurement modules

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def run_module(module, *args, env=None):
    return subprocess.run([sys.executable, "-m", module, *args], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figure_lines(stdout):
    return [line for line in stdout.splitlines() if " = " in line]
