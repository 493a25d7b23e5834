"""Datasheet plots of the bonra LNA."""

import argparse
import math
import pathlib
import re
import subprocess
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from scipy.interpolate import CubicSpline

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bonra import sparam, twotone
from bonra.textfile import read_text

CONFIG = "signoff/bonra.toml"
LIMITS = "signoff/bonra.limits.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ss_hot_low_rc"]
BENCHES = ["sparam", "nodes", "noise", "noise_sweep", "loop", "twotone"]
SIM_LOG = "sim.log"
DOC = ROOT / "doc"

COLORS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red",
          "ff_cold": "tab:cyan", "ff_hot": "tab:orange", "ss_hot_low_rc": "tab:purple"}
FIGSIZE = (6, 4)
DPI = 100
BAND_GHZ = (0.5, 2.5)
SPARAM_SPAN_HZ = (0.1e9, 6e9)
NOISE_POINTS = 60
NF_HZ = 2.4e9
NF_AGREEMENT_DB = 0.05
LOOP_SPAN_HZ = (1e3, 10e9)
MARGIN_AGREEMENT_DEG = 0.5
RESAMPLE_S = 1e-12
SPECTRUM_HZ = (2.30e9, 2.50e9)
SPECTRUM_AGREEMENT_DB = 0.1
SIZE_LIMIT_BYTES = 80_000


class PlotError(Exception):
    pass


def simulate(out):
    """Run every bench at every corner in one call and return what signoff printed."""
    # Run all benches in one call, because signoff empties the --out folder on every call
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(CORNERS),
               "--samples", "0", "-j", str(len(CORNERS)), "--out", out]
    print("plots: " + " ".join(command), flush=True)
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    lines = []
    for line in process.stdout:
        print("  " + line, end="", flush=True)
        lines.append(line)
    stdout = "".join(lines)

    # A missed row still leaves its curves to plot, a run that gave no value does not
    if process.wait() != 0:
        failed = [line for line in lines
                  if re.search(r"not measured|exited with|runs? failed|gave no value|error", line)]
        if failed or "missed" not in stdout:
            raise PlotError(f"signoff sim exited with {process.returncode}")
        print("plots: signoff sim reports missed rows, the curves are plotted as they are",
              flush=True)
    (ROOT / out / SIM_LOG).write_text(stdout)
    return stdout


def provenance(stdout):
    """Short form of what was simulated from layout, from signoff's closing line."""
    closing = [line for line in stdout.splitlines() if line.startswith("Not a sign-off.")]
    if not closing:
        raise PlotError("signoff sim printed no closing line")
    text = closing[-1].removeprefix("Not a sign-off.").split("; runs in")[0].strip()
    if text in ("Configured netlists", "Extracted netlists"):
        # every cell of the configuration ran on the netlist its layout key gives
        return "every cell extracted"
    if not text.startswith("Schematic of "):
        raise PlotError(f"signoff sim closing line not understood: {closing[-1]}")
    schematic = [cell.strip() for cell in text.removeprefix("Schematic of ").split(",")]
    cells = tomllib.loads((ROOT / CONFIG).read_text())["library"]["cells"]
    extracted = [cell for cell in cells if cell not in schematic]
    if not extracted:
        return "schematic"
    return f"schematic, {', '.join(extracted)} extracted"


def spec_limit(name, key):
    rows = tomllib.loads((ROOT / LIMITS).read_text()).get("spec", [])
    for row in rows:
        if row.get("name") == name and key in row:
            return float(row[key])
    raise PlotError(f"{LIMITS} has no {key} for the {name} row")


def run_folder(out, bench, corner):
    folder = ROOT / out / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"no run folder {folder.relative_to(ROOT)}")
    return folder


def printed(log, name):
    """The one value that a deck echoed as name = number."""
    text = read_text(str(log), PlotError, "line")
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise PlotError(f"{log}: {name} is printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise PlotError(f"{log}: {name} is not a number: {found[0]}") from None
    if not math.isfinite(value):
        raise PlotError(f"{log}: {name} is {found[0]}")
    return value


def read_table(path, columns, header=None):
    """Rows of an ngspice wrdata file, checked for shape and finite values."""
    lines = read_text(str(path), PlotError, "row").splitlines()
    first = 1
    if header is not None:
        if lines[0].split() != header:
            raise PlotError(f"{path}: header is '{lines[0].strip()}', expected '{' '.join(header)}'")
        lines, first = lines[1:], 2

    # Parse every row
    rows = []
    for number, line in enumerate(lines, first):
        fields = line.split()
        if len(fields) != columns:
            raise PlotError(f"{path}: line {number} has {len(fields)} fields, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise PlotError(f"{path}: line {number} holds a field that is not a number") from None
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{path}: NaN or inf among the values")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise PlotError(f"{path}: frequency is not strictly increasing")
    return table


def check_span(path, freq, low, high):
    # Allow round-off in the printed grid edges
    if freq[0] > low * (1 + 1e-6) or freq[-1] < high * (1 - 1e-6):
        raise PlotError(f"{path}: grid spans {freq[0]:g} to {freq[-1]:g} Hz, "
                        f"the plot needs {low:g} to {high:g} Hz")


def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=FIGSIZE, dpi=DPI, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def finish(figure, caption, name):
    figure.text(0.01, 0.01, caption, fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path = DOC / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > SIZE_LIMIT_BYTES:
        raise PlotError(f"{path.relative_to(ROOT)} is {size} bytes, over {SIZE_LIMIT_BYTES}")
    print(f"plots: wrote {path.relative_to(ROOT)}, {size / 1000:.1f} kB", flush=True)


def shade_band(axis):
    axis.axvspan(*BAND_GHZ, color="0.9", zorder=0)


def limit_line(axis, value, label):
    axis.plot(BAND_GHZ, (value, value), "k--", linewidth=1, label=label)


def caption(source, bench, corners):
    return f"{source}, signoff sim {bench}, {', '.join(corners)}"


def plot_sparam(out, source):
    s21_limit = spec_limit("gain", "min")
    s11_limit = spec_limit("input_match", "max")
    figure, (top, bottom) = new_figure(2)

    for corner in CORNERS:
        path = run_folder(out, "sparam", corner) / "sparam.s2p"
        network = sparam.read(str(path))
        freq = network.f
        check_span(path, freq, *SPARAM_SPAN_HZ)
        results = sparam.figures(network)
        print(f"plots: sparam {corner}: S21 {results['s21_min_db']:.2f} dB lowest in band "
              f"at {results['s21_min_freq_ghz']:.2f} GHz, S11 {results['s11_max_db']:.2f} dB "
              "highest in band", flush=True)

        # Plot the gain into the mixer load and the input match
        z11, z21 = network.z[:, 0, 0], network.z[:, 1, 0]
        gain = sparam.db(2 * z21 / (z11 + sparam.REFERENCE_OHM))
        match = sparam.db(network.s[:, 0, 0])
        inside = (freq >= SPARAM_SPAN_HZ[0]) & (freq <= SPARAM_SPAN_HZ[1])
        top.plot(freq[inside] / 1e9, gain[inside], color=COLORS[corner], linewidth=1.2, label=corner)
        bottom.plot(freq[inside] / 1e9, match[inside], color=COLORS[corner], linewidth=1.2)

    # Draw the band, limits and labels
    for axis in (top, bottom):
        shade_band(axis)
        axis.grid(True, color="0.85", linewidth=0.5)
    limit_line(top, s21_limit, f"limit {s21_limit:g} dB")
    limit_line(bottom, s11_limit, f"limit {s11_limit:g} dB")
    top.set_ylabel("S21 into mixer (dB)")
    bottom.set_ylabel("S11 (dB)")
    bottom.set_xlabel("Frequency (GHz)")
    bottom.set_xlim(SPARAM_SPAN_HZ[0] / 1e9, SPARAM_SPAN_HZ[1] / 1e9)
    top.set_title("Gain into the mixer load and input match", fontsize=10)
    top.legend(fontsize=7, ncol=2, loc="upper right")
    bottom.legend(fontsize=7, loc="lower right")
    finish(figure, caption(source, "sparam", CORNERS), "s21_s11.png")


def plot_nodes(out, source):
    """Gain of the input stage and of the gain stage across the band at every corner."""
    figure, (top, bottom) = new_figure(2)
    for corner in CORNERS:
        path = run_folder(out, "nodes", corner) / "nodes.txt"
        # Columns: frequency, gain into rfin, x/rfin, g/x, rfout/g, S21
        table = read_table(path, 6)
        freq = table[:, 0]
        check_span(path, freq, BAND_GHZ[0] * 1e9, BAND_GHZ[1] * 1e9)
        top.plot(freq / 1e9, table[:, 2], color=COLORS[corner], linewidth=1.2, label=corner)
        bottom.plot(freq / 1e9, table[:, 3], color=COLORS[corner], linewidth=1.2)
        print(f"plots: nodes {corner}: x/rfin {table[0, 2]:.2f} to {table[-1, 2]:.2f} dB, "
              f"g/x {table[0, 3]:.2f} to {table[-1, 3]:.2f} dB", flush=True)
    for axis in (top, bottom):
        axis.grid(True, color="0.85", linewidth=0.5)
    top.set_ylabel("x / rfin (dB)")
    bottom.set_ylabel("g / x (dB)")
    bottom.set_xlabel("Frequency (GHz)")
    bottom.set_xlim(*BAND_GHZ)
    top.set_title("Gain of the input stage and of the peaking gain stage", fontsize=10)
    top.legend(fontsize=7, ncol=2, loc="upper right")
    finish(figure, caption(source, "nodes", CORNERS), "stage_gain.png")


def plot_noise(out, source):
    nf_limit = spec_limit("noise_figure", "max")
    figure, (axis,) = new_figure()

    for corner in CORNERS:
        folder = run_folder(out, "noise_sweep", corner)
        table = read_table(folder / "nf.txt", 2, header=["frequency", "nf"])
        freq, nf = table[:, 0], table[:, 1]
        if len(freq) != NOISE_POINTS:
            raise PlotError(f"{folder / 'nf.txt'}: {len(freq)} frequencies, expected {NOISE_POINTS}")
        check_span(folder / "nf.txt", freq, *SPARAM_SPAN_HZ)

        # Check the sweep against its own echo and against the noise bench
        swept = float(np.interp(NF_HZ, freq, nf))
        echoed = printed(folder / "run.log", "nf_2g4_db")
        single = printed(run_folder(out, "noise", corner) / "post.log", "nf_db")
        print(f"plots: noise {corner}: NF at 2.4 GHz {swept:.4f} dB from the sweep, "
              f"{single:.4f} dB from the noise bench", flush=True)
        if abs(swept - echoed) > 1e-3:
            raise PlotError(f"{folder / 'nf.txt'}: {swept:.4f} dB at 2.4 GHz, "
                            f"the deck printed {echoed:.4f} dB")
        if abs(swept - single) > NF_AGREEMENT_DB:
            raise PlotError(f"noise_sweep {corner} gives {swept:.4f} dB at 2.4 GHz, the noise bench "
                            f"{single:.4f} dB, more than {NF_AGREEMENT_DB} dB apart")

        axis.plot(freq / 1e9, nf, color=COLORS[corner], linewidth=1.2, label=corner)

    # Draw the band, limit and labels
    shade_band(axis)
    limit_line(axis, nf_limit, f"limit {nf_limit:g} dB")
    axis.grid(True, color="0.85", linewidth=0.5)
    axis.set_xlim(SPARAM_SPAN_HZ[0] / 1e9, SPARAM_SPAN_HZ[1] / 1e9)
    axis.set_ylim(bottom=0)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("NF (dB)")
    axis.set_title("Noise figure, source at 290 K", fontsize=10)
    axis.legend(fontsize=7, ncol=2, loc="upper right")
    finish(figure, caption(source, "noise_sweep", CORNERS), "nf.png")


def plot_twotone(out, source):
    path = run_folder(out, "twotone", "tt") / "twotone.txt"
    names, table = twotone.read(str(path))
    if twotone.MAIN_NODE not in names[1:]:
        raise PlotError(f"{path}: no column {twotone.MAIN_NODE}")
    time, values = table[:, 0], table[:, names.index(twotone.MAIN_NODE)]
    start, stop = twotone.WINDOW_S
    f1, f2 = twotone.TONES_HZ
    twotone.check_setup(time, twotone.TONE_DBM, f1, f2, start, stop)
    reference = twotone.measure(time, values)

    # Resample the window uniformly and take the spectrum
    count = round((stop - start) / RESAMPLE_S)
    grid = start + RESAMPLE_S * np.arange(count)
    samples = CubicSpline(time, values)(grid)
    amplitude = 2 * np.abs(np.fft.rfft(samples)) / count
    freq = np.fft.rfftfreq(count, RESAMPLE_S)
    level = 20 * np.log10(np.maximum(amplitude, 1e-30))

    # Check the tone and product bins against bonra.twotone
    components = {"f1": f1, "f2": f2, "lower": 2 * f1 - f2, "upper": 2 * f2 - f1}
    found = {}
    for name, tone in components.items():
        index = round(tone * count * RESAMPLE_S)
        found[name] = level[index]
        expected = 20 * math.log10(reference["amplitudes"][name])
        if abs(found[name] - expected) > SPECTRUM_AGREEMENT_DB:
            raise PlotError(f"{path}: the {name} bin reads {found[name]:.2f} dBV, bonra.twotone "
                            f"{expected:.2f} dBV")
    print(f"plots: twotone tt: tones {found['f1']:.2f} and {found['f2']:.2f} dBV, products "
          f"{found['lower']:.2f} and {found['upper']:.2f} dBV, IIP3 {reference['iip3_dbm']:.2f} dBm",
          flush=True)

    # Draw stems from 2.30 to 2.50 GHz
    inside = (freq >= SPECTRUM_HZ[0] - 1) & (freq <= SPECTRUM_HZ[1] + 1)
    floor = 10 * math.floor(level[inside].min() / 10) - 10
    figure, (axis,) = new_figure()
    axis.stem(freq[inside] / 1e9, level[inside], bottom=floor, basefmt=" ",
              linefmt="C0-", markerfmt="C0o")
    labels = {"f1": ("f1 2.40 GHz", "right", -4), "f2": ("f2 2.42 GHz", "left", 4),
              "lower": ("2f1-f2 2.38 GHz", "right", -4), "upper": ("2f2-f1 2.44 GHz", "left", 4)}
    for name, tone in components.items():
        text, align, shift = labels[name]
        axis.annotate(f"{text}\n{found[name]:.1f} dBV", (tone / 1e9, found[name]),
                      xytext=(shift, 4), textcoords="offset points", ha=align, fontsize=7)
    axis.text(0.02, 0.95, f"IM3 {reference['im3_dbc']:.1f} dB below the tones, "
              f"IIP3 {reference['iip3_dbm']:.1f} dBm",
              transform=axis.transAxes, fontsize=8, va="top")
    axis.grid(True, color="0.85", linewidth=0.5)
    axis.set_xlim(SPECTRUM_HZ[0] / 1e9 - 0.005, SPECTRUM_HZ[1] / 1e9 + 0.005)
    axis.set_ylim(floor, max(found.values()) + 30)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("v(rfout) amplitude (dBV)")
    axis.set_title(f"Two-tone output spectrum, {twotone.TONE_DBM:g} dBm per tone, "
                   f"{start * 1e9:g} to {stop * 1e9:g} ns", fontsize=10)
    finish(figure, caption(source, "twotone", ["tt"]), "twotone_spectrum.png")


def crossover(freq, gain_db, phase_deg):
    """First falling 0 dB crossing and the phase there, interpolated in log frequency."""
    falls = np.flatnonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))
    if not len(falls):
        raise PlotError("the loop gain never falls through 0 dB")
    index = falls[0]
    share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    log_freq = np.log10(freq[index]) + share * np.log10(freq[index + 1] / freq[index])
    phase = phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
    return 10 ** log_freq, phase


def plot_loop(out, source):
    margin_limit = spec_limit("loop_phase_margin", "min")
    figure, (top, bottom) = new_figure(2)

    for corner in CORNERS:
        folder = run_folder(out, "loop", corner)
        path = folder / "loop.txt"

        # Read frequency, loop_db, frequency and loop_deg
        table = read_table(path, 4)
        if not np.array_equal(table[:, 0], table[:, 2]):
            raise PlotError(f"{path}: the two frequency columns differ")
        freq, gain, phase = table[:, 0], table[:, 1], table[:, 3]
        check_span(path, freq, *LOOP_SPAN_HZ)

        # Check the margin against the one the deck printed
        cross_hz, cross_deg = crossover(freq, gain, phase)
        margin = 180 + cross_deg
        echoed = printed(folder / "run.log", "phase_margin_deg")
        print(f"plots: loop {corner}: crossover {cross_hz / 1e6:.2f} MHz, phase margin "
              f"{margin:.2f} deg, the deck printed {echoed:.2f} deg", flush=True)
        if abs(margin - echoed) > MARGIN_AGREEMENT_DEG:
            raise PlotError(f"{path}: phase margin {margin:.2f} deg, the deck printed {echoed:.2f} deg")

        color = COLORS[corner]
        top.semilogx(freq, gain, color=color, linewidth=1.2, label=f"{corner}, PM {echoed:.1f} deg")
        bottom.semilogx(freq, phase, color=color, linewidth=1.2)
        top.plot(cross_hz, 0, "o", color=color, markersize=4)
        bottom.plot(cross_hz, cross_deg, "o", color=color, markersize=4)

    # Draw the references and labels
    top.axhline(0, color="0.4", linewidth=0.8, linestyle=":")
    bottom.axhline(-180, color="0.4", linewidth=0.8, linestyle=":")
    bottom.axhline(margin_limit - 180, color="k", linewidth=1, linestyle="--",
                   label=f"{margin_limit:g} deg margin")
    for axis in (top, bottom):
        axis.grid(True, which="major", color="0.85", linewidth=0.5)
    top.set_ylabel("Loop gain (dB)")
    bottom.set_ylabel("Loop phase (deg)")
    bottom.set_xlabel("Frequency (Hz)")
    bottom.set_xlim(*LOOP_SPAN_HZ)
    top.set_title("Replica loop gain and phase, crossover marked", fontsize=10)
    top.legend(fontsize=7, loc="lower left")
    bottom.legend(fontsize=7, loc="lower left")
    finish(figure, caption(source, "loop", CORNERS), "loop.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the datasheet curves of the bonra LNA.")
    parser.add_argument("--out", default="build/plots", help="signoff run folder, default build/plots")
    parser.add_argument("--reuse", action="store_true",
                        help="plot the runs already in the run folder instead of simulating")
    args = parser.parse_args(argv)

    try:
        # Simulate, or read back the last run's output
        if args.reuse:
            stdout = read_text(str(ROOT / args.out / SIM_LOG), PlotError, "line")
            print(f"plots: reusing the runs in {args.out}", flush=True)
        else:
            stdout = simulate(args.out)
        source = provenance(stdout)

        # Draw every plot
        plot_sparam(args.out, source)
        plot_nodes(args.out, source)
        plot_noise(args.out, source)
        plot_twotone(args.out, source)
        plot_loop(args.out, source)
    except (PlotError, sparam.SparamError, twotone.TwotoneError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    print("plots: done", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
