"""S-parameter figures of the bonra LNA."""

import argparse
import sys

import numpy as np
import skrf

from bonra.textfile import read_text, run_file

GAIN_BAND = (0.5e9, 2.5e9)
K_BAND = (10e6, 20e9)
REFERENCE_OHM = 50.0
SWAP_LIMIT_DB = 1.0


class SparamError(Exception):
    pass


def db(values):
    # Floor at -600 dB so an ideal match prints a number rather than -inf
    return 20 * np.log10(np.maximum(np.abs(values), 1e-30))


def worst(freq, values, mode):
    """Return the lowest ("min") or highest ("max") value and its frequency."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if np.isnan(values).any():
        raise SparamError("NaN among the values to pick from")
    key = values if mode == "min" else -values
    # Break ties on the lower frequency so the pick never depends on sample order
    index = np.lexsort((freq, key))[0]
    return values[index], freq[index]


def flatness(freq, values):
    """Highest less lowest value, with the frequencies of both."""
    highest, high_freq = worst(freq, values, "max")
    lowest, low_freq = worst(freq, values, "min")
    return highest - lowest, high_freq, low_freq


def band(freq, values, low, high):
    """Samples from low to high, with edges inside the grid interpolated onto it."""
    inside = (freq > low) & (freq < high)
    edges = [edge for edge in (low, high) if freq[0] <= edge <= freq[-1]]
    return (np.concatenate([freq[inside], edges]),
            np.concatenate([values[inside], np.interp(edges, freq, values)]))


def check_records(path):
    text = read_text(path, SparamError, "record")

    # Check every data line holds one full two-port record
    records = 0
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("!")[0].split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 9:
            raise SparamError(f"{path}: line {number} has {len(fields)} fields, "
                              "a two-port record has 9")
        records += 1
    if records == 0:
        raise SparamError(f"{path}: no frequency records")


def read(path):
    """Read and check an ngspice wrs2p Touchstone file."""
    check_records(path)
    try:
        network = skrf.Network(path)
    except Exception as error:
        raise SparamError(f"{path}: scikit-rf cannot read it ({error})") from error

    # Check ports, reference and values
    if network.nports != 2:
        raise SparamError(f"{path}: {network.nports}-port data, expected a two-port")
    if not np.allclose(network.z0, REFERENCE_OHM):
        raise SparamError(f"{path}: reference impedance is not {REFERENCE_OHM:g} ohm")
    if not np.all(np.isfinite(network.s)):
        raise SparamError(f"{path}: S-parameters hold NaN or inf")

    # Check the frequency grid
    freq = network.f
    if len(freq) < 2:
        raise SparamError(f"{path}: a single frequency record")
    if np.any(np.diff(freq) <= 0):
        raise SparamError(f"{path}: frequencies are not strictly increasing")
    if freq[0] > GAIN_BAND[0] or freq[-1] < GAIN_BAND[1]:
        raise SparamError(f"{path}: grid spans {freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz, "
                          "gain and match need 0.5 to 2.5 GHz")

    # Accept a top edge that the next grid step would pass, because ngspice
    # ends a dec sweep on the last step below its stop (19.95 GHz for 10meg to 20g)
    if freq[0] > K_BAND[0] or freq[-1] ** 2 / freq[-2] <= K_BAND[1]:
        raise SparamError(f"{path}: grid spans {freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz, "
                          "K needs 0.01 to 20 GHz")
    return network


def figures(network):
    freq = network.f
    s11, s21, s12, s22 = (network.s[:, row, column] for row, column in
                          ((0, 0), (1, 0), (0, 1), (1, 1)))
    z11, z21 = network.z[:, 0, 0], network.z[:, 1, 0]

    # Check the port order
    swap_freq, swap_db = band(freq, db(s12) - db(s21), *GAIN_BAND)
    excess, where = worst(swap_freq, swap_db, "max")
    if excess > SWAP_LIMIT_DB:
        raise SparamError(f"|S12| exceeds |S21| by {excess:.2f} dB at {where / 1e9:g} GHz, "
                          "ports look swapped")

    # Gain into the mixer load and input match
    gain = db(2 * z21 / (z11 + REFERENCE_OHM))
    s21_min, s21_freq = worst(*band(freq, gain, *GAIN_BAND), "min")
    s21_flatness, s21_max_freq, _ = flatness(*band(freq, gain, *GAIN_BAND))
    s11_max, _ = worst(*band(freq, db(s11), *GAIN_BAND), "max")

    # Rollett stability factor
    with np.errstate(divide="ignore", invalid="ignore"):
        k = ((1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(s11 * s22 - s12 * s21) ** 2)
             / (2 * abs(s12 * s21)))
    inside = (freq >= K_BAND[0]) & (freq <= K_BAND[1])
    k_min, k_freq = worst(freq[inside], k[inside], "min")

    results = {
        "s21_min_db": s21_min,
        "s21_min_freq_ghz": s21_freq / 1e9,
        "s11_max_db": s11_max,
        "k_min": k_min,
        "k_min_freq_ghz": k_freq / 1e9,
        "s21_2g4_db": np.interp(2.4e9, freq, gain),
        "s21_flatness_db": s21_flatness,
        "s21_max_freq_ghz": s21_max_freq / 1e9,
    }
    for name, value in results.items():
        if not np.isfinite(value):
            raise SparamError(f"{name} is not finite")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bonra.sparam",
                                     description="Print the LNA S-parameter figures.")
    parser.add_argument("file", nargs="?",
                        help="Touchstone file, default $SIGNOFF_DIR/sparam.s2p")
    args = parser.parse_args(argv)
    try:
        results = figures(read(run_file(args.file, "sparam.s2p", SparamError)))
    except SparamError as error:
        print(f"sparam: error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
