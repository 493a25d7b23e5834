"""Noise contributors of the bonra LNA."""

import argparse
import math
import re
import sys

from bonra.textfile import read_text, run_file

PREFIX = "onoise_"
SPECTRUM = "onoise_spectrum"
INPUT = "inoise_spectrum"
SOURCE = "onoise_rsource"
BOLTZMANN = 1.380649e-23
STANDARD_KELVIN = 290.0
SOURCE_OHM = 50.0
SUM_TOLERANCE = 0.02
SHARE_FLOOR_PCT = 0.5
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class NoiseError(Exception):
    pass


def read_lines(path):
    return read_text(path, NoiseError, "line").splitlines()


def parse(path):
    """Return every onoise_ name and inoise_spectrum with the list of values printed for it."""
    values = {}
    for number, line in enumerate(read_lines(path), 1):
        if not line.startswith((PREFIX, INPUT)):
            continue
        name, equals, value = line.partition(" = ")
        name, value = name.rstrip(), value.strip()
        if not equals or not NUMBER.fullmatch(value):
            raise NoiseError(f"{path}: line {number} holds no number: {line.strip()}")
        density = float(value)
        if not math.isfinite(density) or density < 0:
            raise NoiseError(f"{path}: line {number} gives {name} a density of {value}")
        values.setdefault(name, []).append(density)
    return values


def is_mechanism(name, names):
    # A mechanism line extends its device's name with "_" and the mechanism
    return any(name[:index] in names for index, char in enumerate(name)
               if char == "_" and index > len(PREFIX))


def totals(values):
    """Return the output noise density of every device and of the whole circuit."""
    if SPECTRUM not in values:
        raise NoiseError(f"no {SPECTRUM} line, so the noise summary is missing")
    devices = {}
    for name, densities in values.items():
        if name in (SPECTRUM, INPUT) or is_mechanism(name, values):
            continue
        devices[name] = densities
    if not devices:
        raise NoiseError("no device totals among the onoise_ lines")

    # Refuse a repeated total, since a second summary in one log cannot be told apart
    for name, densities in [(SPECTRUM, values[SPECTRUM]), *devices.items()]:
        if len(densities) > 1:
            raise NoiseError(f"{name} is printed {len(densities)} times")
    return {name: densities[0] for name, densities in devices.items()}, values[SPECTRUM][0]


def instance(name):
    """Instance path of a device, for example xcore.xmn1 for onoise_n.xdut.xcore.xmn1.nsg13_lv_nmos."""
    name = name[len(PREFIX):]
    if not re.match(r"[a-z]\.", name, re.IGNORECASE):
        return name
    parts = name[2:].split(".")
    if parts[0] == "xdut":
        parts = parts[1:]

    # Drop the element inside the PDK cell, because every DUT device is a PDK subcircuit call
    if len(parts) > 1:
        parts = parts[:-1]
    return ".".join(parts)


def shares(devices, spectrum):
    """Return (share in percent, instance) of every device, largest first."""
    total = spectrum ** 2
    if total == 0:
        raise NoiseError(f"{SPECTRUM} is zero")
    summed = math.fsum(density ** 2 for density in devices.values())
    if abs(summed - total) > SUM_TOLERANCE * total:
        raise NoiseError(f"device totals add up to {100 * summed / total:.2f} % of {SPECTRUM} "
                         f"squared, so the noise summary is garbled or incomplete")

    # Add up devices that share one instance path
    power = {}
    for name, density in devices.items():
        path = instance(name)
        power[path] = power.get(path, 0.0) + density ** 2
    return sorted(((100 * value / total, path) for path, value in power.items()),
                  key=lambda item: (-item[0], item[1]))


def noise_figure_db(input_density, source_ohm=SOURCE_OHM):
    """NF from the input-referred noise of a circuit whose source resistor is noiseless.

    The source's own noise is 4 k T0 R with T0 = 290 K, whatever the circuit's temperature.
    """
    if not math.isfinite(input_density) or input_density <= 0:
        raise NoiseError(f"{INPUT} of {input_density} cannot give a noise figure")
    if not math.isfinite(source_ohm) or source_ohm <= 0:
        raise NoiseError(f"source resistance of {source_ohm} ohm cannot give a noise figure")
    return 10 * math.log10(1 + input_density ** 2 / (4 * BOLTZMANN * STANDARD_KELVIN * source_ohm))


def input_density(values, devices):
    """Input-referred noise density, refused when the source resistor makes noise of its own."""
    if INPUT not in values:
        raise NoiseError(f"no {INPUT} line, so the input-referred noise is missing")
    if len(values[INPUT]) > 1:
        raise NoiseError(f"{INPUT} is printed {len(values[INPUT])} times")

    # A noisy source would be counted twice, once in the input noise and once in 4 k T0 R
    if SOURCE in devices:
        raise NoiseError(f"{SOURCE} makes noise, so the source resistor is not noiseless")
    return values[INPUT][0]


def read(path, source_ohm=SOURCE_OHM):
    """Read an ngspice noise log and return its NF in dB, device totals and ranked shares."""
    values = parse(path)
    try:
        devices, spectrum = totals(values)
        nf = noise_figure_db(input_density(values, devices), source_ohm)
        return nf, devices, shares(devices, spectrum)
    except NoiseError as error:
        raise NoiseError(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bonra.noise",
                                     description="Print the LNA's noise figure and the devices that set its output noise.")
    parser.add_argument("log", nargs="?", help="ngspice log, default $SIGNOFF_DIR/run.log")
    parser.add_argument("--source-ohm", type=float, default=SOURCE_OHM,
                        help="resistance of the noiseless source, default 50")
    args = parser.parse_args(argv)
    try:
        nf, devices, ranked = read(run_file(args.log, "run.log", NoiseError), args.source_ohm)
    except NoiseError as error:
        print(f"noise: error: {error}", file=sys.stderr)
        return 1
    print(f"nf_db = {nf:.6g}")
    for share, path in ranked:
        if share >= SHARE_FLOOR_PCT:
            print(f"noise_share_pct = {share:.1f} at {path}")
    print(f"noise_devices = {len(devices)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
