"""Two-tone intercept of the bonra LNA."""

import argparse
import math
import sys

import numpy as np
from scipy.interpolate import CubicSpline

from bonra.textfile import read_text, run_file

SOURCE_OHM = 50.0
MAIN_NODE = "v(rfout)"
TONE_DBM = -30.0
TONES_HZ = (2.40e9, 2.42e9)
WINDOW_S = (10e-9, 60e-9)
PERIOD_TOLERANCE = 1e-6
STEPS_PER_PERIOD = 6
GAUSS_POINTS = 4


class TwotoneError(Exception):
    pass


def read(path):
    """Read an ngspice wrdata record and return its column names and a table of values."""
    lines = read_text(path, TwotoneError, "row").splitlines()
    names = lines[0].split()
    if not names or names[0] != "time":
        raise TwotoneError(f"{path}: the first line does not name the time column")
    if len(names) < 2:
        raise TwotoneError(f"{path}: no node columns after time")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise TwotoneError(f"{path}: column {repeated[0]} is named twice")

    # Parse every row
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise TwotoneError(f"{path}: line {number} has {len(fields)} fields, "
                               f"the header names {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise TwotoneError(f"{path}: line {number} holds a field that is not a number: "
                               f"{line.strip()}") from None
    if not rows:
        raise TwotoneError(f"{path}: no time points")
    table = np.array(rows)

    # Check values and time order
    bad = np.argwhere(~np.isfinite(table))
    if len(bad):
        row, column = bad[0]
        raise TwotoneError(f"{path}: line {row + 2} gives {names[column]} as NaN or inf")
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        row = np.flatnonzero(steps <= 0)[0]
        raise TwotoneError(f"{path}: time is not strictly increasing at line {row + 3}")
    return names, table


def whole(count):
    return count >= 1 - PERIOD_TOLERANCE and abs(count - round(count)) <= PERIOD_TOLERANCE


def check_setup(time, tone_dbm, f1, f2, start, stop):
    """Refuse tones and windows that do not put every component on an exact bin."""
    for name, value in (("tone power", tone_dbm), ("f1", f1), ("f2", f2),
                        ("start", start), ("stop", stop)):
        if not math.isfinite(value):
            raise TwotoneError(f"{name} is {value}")

    # Check the tones
    if f1 <= 0 or f2 <= 0:
        raise TwotoneError(f"tones of {f1:g} and {f2:g} Hz, both must be positive")
    if f1 == f2:
        raise TwotoneError(f"f1 and f2 are both {f1:g} Hz")
    if f1 > f2:
        raise TwotoneError(f"f1 of {f1:g} Hz must lie below f2 of {f2:g} Hz")
    if 2 * f1 - f2 <= 0:
        raise TwotoneError(f"the lower product 2 f1 - f2 is {2 * f1 - f2:g} Hz")

    # Check the window against the beat period
    if stop <= start:
        raise TwotoneError(f"window from {start:g} to {stop:g} s is empty")
    beats = (stop - start) * (f2 - f1)
    if not whole(beats):
        raise TwotoneError(f"window of {(stop - start) * 1e9:g} ns holds {beats:.6g} beat periods, "
                           "it must hold a whole number")

    # Require whole periods of f1 as well, because a DC level leaks into every bin otherwise
    cycles = (stop - start) * f1
    if not whole(cycles):
        raise TwotoneError(f"window of {(stop - start) * 1e9:g} ns holds {cycles:.6g} periods "
                           "of f1, it must hold a whole number")

    # Check the record covers the window
    if start < time[0] or stop > time[-1]:
        raise TwotoneError(f"record spans {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns, "
                           f"the window needs {start * 1e9:g} to {stop * 1e9:g} ns")

    # Require a few steps per period of the third harmonic, because coarser
    # steps fold the harmonics into the bins through the interpolation
    limit = 1 / (STEPS_PER_PERIOD * 3 * f2)
    points = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    coarsest = np.max(np.diff(points))
    if coarsest > limit:
        raise TwotoneError(f"time step of {coarsest * 1e12:.4g} ps inside the window, "
                           f"the third harmonic of f2 needs {limit * 1e12:.4g} ps or less")


def amplitudes(time, values, freqs, start, stop):
    """Amplitude of every freq component from start to stop."""
    # Fit a cubic spline through the record, because straight lines between
    # uneven steps leak the tones into the product bins
    spline = CubicSpline(time, values)

    # Integrate by Gauss points on every record step inside the window, so each step holds one cubic
    inside = time[(time > start) & (time < stop)]
    edges = np.concatenate([[start], inside, [stop]])
    nodes, weights = np.polynomial.legendre.leggauss(GAUSS_POINTS)
    middle = (edges[1:] + edges[:-1]) / 2
    half = np.diff(edges) / 2
    points = (middle[:, None] + half[:, None] * nodes).ravel()
    scale = (half[:, None] * weights).ravel() * spline(points)

    return [2 * abs(np.sum(scale * np.exp(-2j * math.pi * freq * points))) / (stop - start)
            for freq in freqs]


def source_amplitude(tone_dbm):
    """Open-circuit amplitude of one tone of tone_dbm available from the source."""
    return 2 * math.sqrt(2 * SOURCE_OHM * 1e-3 * 10 ** (tone_dbm / 10))


def measure(time, values, tone_dbm=TONE_DBM, f1=TONES_HZ[0], f2=TONES_HZ[1],
            start=WINDOW_S[0], stop=WINDOW_S[1]):
    """Return the intercepts, the IM3 level and the tone gain at one node."""
    check_setup(time, tone_dbm, f1, f2, start, stop)
    components = {"f1": f1, "f2": f2, "lower": 2 * f1 - f2, "upper": 2 * f2 - f1}
    found = dict(zip(components, amplitudes(time, values, components.values(), start, stop)))

    # Treat round-off as zero, because a constant column leaves 1e-15 of its level in a bin
    floor = 1e-12 * np.max(np.abs(values))
    for name, value in found.items():
        if not value > floor:
            raise TwotoneError(f"the {name} component at {components[name] / 1e9:g} GHz "
                               f"has zero amplitude")

    # Pair each product with its adjacent tone
    lower_dbc = 20 * math.log10(found["f1"] / found["lower"])
    upper_dbc = 20 * math.log10(found["f2"] / found["upper"])
    return {
        "lower_iip3_dbm": tone_dbm + lower_dbc / 2,
        "upper_iip3_dbm": tone_dbm + upper_dbc / 2,
        "iip3_dbm": tone_dbm + min(lower_dbc, upper_dbc) / 2,
        "im3_dbc": min(lower_dbc, upper_dbc),
        "tone_gain_db": 20 * math.log10(2 * found["f1"] / source_amplitude(tone_dbm)),
        "amplitudes": found,
    }


def figures(names, table, node=MAIN_NODE, tone_dbm=TONE_DBM, f1=TONES_HZ[0], f2=TONES_HZ[1],
            start=WINDOW_S[0], stop=WINDOW_S[1]):
    """Return the figures at node and the intercept at every other column."""
    if node not in names[1:]:
        raise TwotoneError(f"no column {node}, the record holds {' '.join(names[1:])}")
    time = table[:, 0]
    setup = {"tone_dbm": tone_dbm, "f1": f1, "f2": f2, "start": start, "stop": stop}
    check_setup(time, **setup)

    # Measure every node column
    results = {}
    for column, name in enumerate(names[1:], 1):
        try:
            results[name] = measure(time, table[:, column], **setup)
        except TwotoneError as error:
            raise TwotoneError(f"{name}: {error}") from None
    main_results = results.pop(node)
    main_figures = {name: main_results[name] for name in ("iip3_dbm", "im3_dbc", "tone_gain_db")}
    nodes = [(name, values["iip3_dbm"]) for name, values in results.items()]
    return main_figures, nodes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bonra.twotone",
                                     description="Print the LNA two-tone intercept.")
    parser.add_argument("file", nargs="?",
                        help="ngspice wrdata record, default $SIGNOFF_DIR/twotone.txt")
    parser.add_argument("--node", default=MAIN_NODE, help=f"column to measure, default {MAIN_NODE}")
    parser.add_argument("--tone-dbm", type=float, default=TONE_DBM,
                        help=f"available power of each tone, default {TONE_DBM:g} dBm")
    parser.add_argument("--f1", type=float, default=TONES_HZ[0],
                        help=f"lower tone, default {TONES_HZ[0]:g} Hz")
    parser.add_argument("--f2", type=float, default=TONES_HZ[1],
                        help=f"upper tone, default {TONES_HZ[1]:g} Hz")
    parser.add_argument("--start", type=float, default=WINDOW_S[0],
                        help=f"window start, default {WINDOW_S[0]:g} s")
    parser.add_argument("--stop", type=float, default=WINDOW_S[1],
                        help=f"window stop, default {WINDOW_S[1]:g} s")
    args = parser.parse_args(argv)
    try:
        path = run_file(args.file, "twotone.txt", TwotoneError)
        names, table = read(path)
        print(f"twotone: {path}, {len(table)} points, window {args.start * 1e9:g} to "
              f"{args.stop * 1e9:g} ns", file=sys.stderr)
        results, nodes = figures(names, table, args.node, tone_dbm=args.tone_dbm,
                                 f1=args.f1, f2=args.f2, start=args.start, stop=args.stop)
    except TwotoneError as error:
        print(f"twotone: error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    for name, value in nodes:
        print(f"node_iip3_dbm = {value:.6g} at {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
