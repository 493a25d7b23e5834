"""Input 1 dB compression point of the bonra LNA."""

import argparse
import math
import os
import sys

import numpy as np

from bonra import twotone
from bonra.model import TOP_NETLIST, ModelError, Runner, read_columns, top_cell

FREQUENCIES_HZ = (0.9e9, 2.4e9)
LEVELS_DBM = tuple(range(-30, -3, 2))
SETTLE_S = 5e-9
PERIODS = 12
STEP_S = 4e-12
COMPRESSION_DB = 1.0


class CompressionError(Exception):
    pass


def p1db(levels, gains, compression=COMPRESSION_DB):
    """Input level at which the gain has fallen by compression from its value at the lowest level.

    The level is interpolated linearly between the two steps around the crossing.
    """
    levels = np.asarray(levels, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if levels.shape != gains.shape or len(levels) < 3:
        raise CompressionError(f"{len(levels)} levels against {len(gains)} gains, "
                               "at least 3 of each are needed")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(gains))):
        raise CompressionError("a level or gain is NaN or inf")
    order = np.argsort(levels)
    levels, gains = levels[order], gains[order]
    if np.any(np.diff(levels) == 0):
        raise CompressionError("a level is repeated")
    drop = gains[0] - gains
    beyond = np.flatnonzero(drop >= compression)
    if len(beyond) == 0:
        raise CompressionError(f"the gain falls by {drop.max():.2f} dB at most up to "
                               f"{levels[-1]:g} dBm, short of {compression:g} dB")
    index = beyond[0]
    low, high = drop[index - 1], drop[index]
    return levels[index - 1] + (compression - low) / (high - low) * (levels[index] - levels[index - 1])


def tone_gain(time, values, frequency, tone_dbm, start, stop):
    """Gain of one tone from the source's open-circuit amplitude to the node."""
    amplitude, = twotone.amplitudes(time, values, [frequency], start, stop)
    if not amplitude > 0:
        raise CompressionError(f"no {frequency / 1e9:g} GHz component at {tone_dbm:g} dBm")
    return 20 * math.log10(2 * amplitude / twotone.source_amplitude(tone_dbm))


def sweep(runner, frequency):
    """Tone gain at every level, one transient from the operating point for each."""
    stop = SETTLE_S + PERIODS / frequency
    gains = []
    for level in LEVELS_DBM:
        name = f"tone_{frequency / 1e9:g}g_{-level}"
        amplitude = twotone.source_amplitude(level)
        body = (f"vsource source 0 dc 0 sin(0 {amplitude:.9g} {frequency:g})\n"
                "rsource source port1 50\ncblock1 port1 rfin 100p\ncpad rfin 0 150f\n"
                # KLU runs these transients several times faster, with the same figures
                ".options klu")
        control = f"tran 1p {stop:.6g} 0 {STEP_S:g}\nwrdata {name}.txt v(rfout)"
        runner.bench(name, body, control, [f"{name}.txt"])
        time, (values,) = read_columns(runner.path(f"{name}.txt"), 1)
        gains.append(tone_gain(time, values, frequency, level, SETTLE_S, stop))
        print(f"compression: {frequency / 1e9:g} GHz at {level} dBm, gain {gains[-1]:.3f} dB",
              flush=True)
    return gains


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bonra.compression",
                                     description="Print the input 1 dB compression points.")
    parser.parse_args(argv)
    results = {}
    try:
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise CompressionError(f"{' '.join(missing)} not set, run it as a signoff command bench")
        folder, header, netlist = (os.environ[name] for name in names)
        runner = Runner(folder, header, netlist, top_cell(TOP_NETLIST))
        for frequency in FREQUENCIES_HZ:
            gains = sweep(runner, frequency)
            label = f"{frequency / 1e9:g}".replace(".", "g")
            results[f"p1db_{label}_dbm"] = p1db(LEVELS_DBM, gains)
            results[f"gain_{label}_db"] = gains[0]
    except (CompressionError, ModelError, twotone.TwotoneError, OSError) as error:
        print(f"compression: error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
