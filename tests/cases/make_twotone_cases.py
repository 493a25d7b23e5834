"""Two-tone record generator."""

import pathlib

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
SEED = 2402
STOP_S = 60e-9
STEP_S = (10e-12, 20e-12)
F1, F2 = 2.40e9, 2.42e9
LOWER, UPPER = 2 * F1 - F2, 2 * F2 - F1
TONE_DBM = -30.0
SOURCE_OHM = 50.0

# Cubic nodes, the second with twice the third-order term
GAIN = 10.0
CUBIC_IIP3_DBM = -6.0
RFOUT_DC = 0.36
GATE_DC = 0.63

# Plain sums of four sinusoids, larger tone at f1
SUM_AMPLITUDES = {
    "twotone_lower.txt": {F1: 0.2, F2: 0.16, LOWER: 2e-3, UPPER: 5e-4},
    "twotone_upper.txt": {F1: 0.2, F2: 0.16, LOWER: 5e-4, UPPER: 2e-3},
}


def matched_amplitude(dbm):
    """Amplitude across a matched 50 ohm load of dbm available power."""
    return np.sqrt(2 * SOURCE_OHM * 1e-3 * 10 ** (dbm / 10))


def time_points(rng):
    """Time from 0 to STOP_S with jittered steps, rounded as ngspice prints it."""
    steps = rng.uniform(*STEP_S, size=int(1.2 * STOP_S / STEP_S[0]))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < STOP_S - STEP_S[0] / 2]
    time = np.append(time, STOP_S)
    return np.array([float(f"{value:.8e}") for value in time])


def cubic(time, third):
    amplitude = matched_amplitude(TONE_DBM)
    tones = amplitude * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))
    return GAIN * tones + third * tones ** 3


def write(name, time, columns):
    path = HERE / name
    lines = ["".join(f" {label:<15}" for label in ["time", *columns]) + "\n"]
    table = np.column_stack([time, *columns.values()])
    lines += ["".join(f"{value: .8e} " for value in row) + "\n" for row in table]
    path.write_text("".join(lines))
    print(f"make_twotone_cases: {name}, {len(time)} points, {path.stat().st_size // 1000} kB")


def main():
    rng = np.random.default_rng(SEED)

    # Set a3 so that sqrt(4/3 |a1/a3|) is the matched amplitude at CUBIC_IIP3_DBM
    third = -4 / 3 * GAIN / matched_amplitude(CUBIC_IIP3_DBM) ** 2
    time = time_points(rng)
    write("twotone_cubic.txt", time, {
        "v(rfout)": RFOUT_DC + cubic(time, third),
        "v(xdut.g)": GATE_DC + cubic(time, 2 * third),
    })

    # Give every sinusoid its own phase
    for name, amplitudes in SUM_AMPLITUDES.items():
        time = time_points(rng)
        phases = rng.uniform(0, 2 * np.pi, size=len(amplitudes))
        values = RFOUT_DC + sum(amplitude * np.cos(2 * np.pi * freq * time + phase)
                                for (freq, amplitude), phase in zip(amplitudes.items(), phases))
        write(name, time, {"v(rfout)": values})


if __name__ == "__main__":
    main()
