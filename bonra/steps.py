"""Step error of the replica current DAC."""

import argparse
import math
import re
import sys

from bonra.textfile import read_text, run_file

CODES = 16
REPLICA_CODE = 8
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class StepError(Exception):
    pass


def parse(path):
    """Return the currents of codes 0 to 15, read from lines of code and current in amperes."""
    rows = []
    for number, line in enumerate(read_text(path, StepError, "line").splitlines(), 1):
        fields = line.split()
        if len(fields) != 2 or not all(NUMBER.fullmatch(field) for field in fields):
            raise StepError(f"{path}: line {number} is not a code and a current: {line.strip()}")
        code, current = (float(field) for field in fields)
        if not math.isfinite(code) or not math.isfinite(current):
            raise StepError(f"{path}: line {number} holds a value that is not finite")
        if not code.is_integer() or not 0 <= code < CODES:
            raise StepError(f"{path}: line {number} gives code {fields[0]}, not one of 0 to {CODES - 1}")
        rows.append((number, int(code), current))

    # Check every code is there exactly once, then their order
    lines = {}
    for number, code, _ in rows:
        if code in lines:
            raise StepError(f"{path}: code {code} is doubled, on lines {lines[code]} and {number}")
        lines[code] = number
    missing = [code for code in range(CODES) if code not in lines]
    if missing:
        raise StepError(f"{path}: {len(rows)} codes, code {missing[0]} is missing")
    for index, (number, code, _) in enumerate(rows):
        if code != index:
            raise StepError(f"{path}: codes out of order, line {number} gives code {code} "
                            f"where {index} is due")
    return [current for _, _, current in rows]


def figures(currents):
    """Largest step error in LSB, replica current at code 8 in mA, and full-scale ratio."""
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    if not lsb > 0:
        raise StepError(f"the LSB is {lsb:.6g} A, so the current does not rise from code 0 to 15")
    if not currents[0] > 0:
        raise StepError(f"code 0 gives {currents[0]:.6g} A, so the full-scale ratio is undefined")
    errors = [abs((high - low) / lsb - 1) for low, high in zip(currents, currents[1:])]

    # Name the worst step by the code it rises into, the lower one on a tie
    return {
        "step_error_lsb": max(errors),
        "worst_step_code": errors.index(max(errors)) + 1,
        "replica_ma": currents[REPLICA_CODE] * 1e3,
        "full_scale_ratio": currents[-1] / currents[0],
    }


def read(path):
    currents = parse(path)
    try:
        return figures(currents)
    except StepError as error:
        raise StepError(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bonra.steps",
                                     description="Print the step error of the replica current DAC.")
    parser.add_argument("file", nargs="?", help="codes and currents, default $SIGNOFF_DIR/dac.txt")
    args = parser.parse_args(argv)
    try:
        results = read(run_file(args.file, "dac.txt", StepError))
    except StepError as error:
        print(f"steps: error: {error}", file=sys.stderr)
        return 1
    for name in ("step_error_lsb", "worst_step_code", "replica_ma", "full_scale_ratio"):
        print(f"{name} = {results[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
