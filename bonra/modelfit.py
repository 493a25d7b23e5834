"""Parameter fits of the bonra Verilog-A model."""

import math

import numpy as np
from scipy.optimize import least_squares


class FitError(Exception):
    pass


def check_sweep(name, x, values, least=3):
    x = np.asarray(x, dtype=float)
    values = np.asarray(values)
    if x.ndim != 1 or len(x) < least:
        raise FitError(f"{name}: {len(np.atleast_1d(x))} points, at least {least} are needed")
    if values.shape != x.shape:
        raise FitError(f"{name}: {values.shape} values against {x.shape} points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(values))):
        raise FitError(f"{name}: the sweep holds NaN or inf")
    if np.any(np.diff(x) <= 0):
        raise FitError(f"{name}: the swept variable is not strictly increasing")
    return x, values


def polynomial2d(name, u, x, values, span_u, span_x, degree=5):
    """Taylor coefficients {(i, j): c} of values in u and x about zero, from a fit of total degree."""
    u, x, values = (np.asarray(item, dtype=float).ravel() for item in (u, x, values))
    if not (len(u) == len(x) == len(values)):
        raise FitError(f"{name}: {len(u)}, {len(x)} and {len(values)} points do not match")
    if not (np.all(np.isfinite(u)) and np.all(np.isfinite(x)) and np.all(np.isfinite(values))):
        raise FitError(f"{name}: the sweep holds NaN or inf")
    terms = [(i, j) for i in range(degree + 1) for j in range(degree + 1 - i)]
    if len(np.unique(u)) <= degree or len(np.unique(x)) <= degree:
        raise FitError(f"{name}: a degree-{degree} fit needs more than {degree} levels of each variable")
    for variable, span, label in ((u, span_u, "u"), (x, span_x, "x")):
        if variable.min() > -0.9 * span or variable.max() < 0.9 * span:
            raise FitError(f"{name}: {label} spans {variable.min():.3g} to {variable.max():.3g}, "
                           f"the fit needs +-{span:g}")

    # Fit in units of the spans, so the normal equations stay well conditioned
    basis = np.stack([(u / span_u) ** i * (x / span_x) ** j for i, j in terms], axis=1)
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ coefficients
    swing = np.ptp(values)
    if swing == 0 or np.max(np.abs(residual)) > 1e-3 * swing:
        raise FitError(f"{name}: a degree-{degree} polynomial leaves a residual of "
                       f"{np.max(np.abs(residual)):.3g} against a swing of {swing:.3g}")
    return {(i, j): value / (span_u ** i * span_x ** j)
            for (i, j), value in zip(terms, coefficients)}


def normalized(name, coefficients):
    """Second and third order relative to the first."""
    first, second, third = coefficients
    if first == 0:
        raise FitError(f"{name}: zero first-order term")
    return second / first, third / first


def complex_data(name, freq, values, band):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=complex)
    freq, values = check_sweep(name, freq, values)
    inside = (freq >= band[0]) & (freq <= band[1])
    if freq[0] > band[0] * 1.05 or freq[-1] < band[1] / 1.05:
        raise FitError(f"{name}: data span {freq[0]:g} to {freq[-1]:g} Hz, "
                       f"the fit needs {band[0]:g} to {band[1]:g} Hz")
    if inside.sum() < 8:
        raise FitError(f"{name}: {inside.sum()} points in the fit band")
    return freq[inside], values[inside]


def solve(name, residual, start, lower, upper):
    """Least squares on the logarithm of each positive parameter, and its relative RMS error."""
    start = np.asarray(start, dtype=float)
    result = least_squares(residual, start, bounds=(lower, upper), x_scale="jac",
                           max_nfev=4000, xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise FitError(f"{name}: the fit did not converge ({result.message})")
    cost = math.sqrt(np.mean(result.fun ** 2))
    if not math.isfinite(cost):
        raise FitError(f"{name}: the fit gives no finite error")
    return result.x, cost


def band_weights(freq, band, weight):
    """Weight the signal band above the rest of the fit."""
    return np.where((freq >= band[0]) & (freq <= band[1]), weight, 1.0)


def input_admittance(freq, r, l, c_series, c, g):
    s = 2j * math.pi * np.asarray(freq)
    return g + s * c + 1 / (r + s * l + 1 / (s * c_series))


def fit_input(freq, z, band=(0.3e9, 3.0e9), start=(36.0, 1.6e-9, 10e-12, 0.3e-12, 2e-3),
              signal_band=(0.5e9, 2.5e9), weight=3.0):
    """Series R-L-C branch with shunt C and G, fitted to the input impedance."""
    freq, z = complex_data("input impedance", freq, z, band)
    weights = band_weights(freq, signal_band, weight)

    def residual(log_values):
        model = 1 / input_admittance(freq, *np.exp(log_values))
        error = weights * (model - z) / np.abs(z)
        return np.concatenate([error.real, error.imag]) / math.sqrt(np.mean(weights ** 2))

    start = np.log(start)
    lower = np.log([1.0, 1e-11, 1e-13, 1e-16, 1e-9])
    upper = np.log([1e3, 1e-7, 1e-9, 1e-11, 1e-1])
    values, cost = solve("input impedance", residual, start, lower, upper)
    r, l, c_series, c, g = np.exp(values)
    return {"r_in": r, "l_in": l, "c_in_series": c_series, "c_in": c, "g_in": g}, cost


def fit_output(freq, z, band=(0.3e9, 3.0e9)):
    """Output resistance with its shunt capacitance."""
    freq, z = complex_data("output impedance", freq, z, band)

    def residual(log_values):
        r, c = np.exp(log_values)
        error = (r / (1 + 2j * math.pi * freq * r * c) - z) / np.abs(z)
        return np.concatenate([error.real, error.imag])

    start = np.log([np.abs(z[0]), 1e-13])
    values, cost = solve("output impedance", residual, start, np.log([0.1, 1e-17]),
                         np.log([1e5, 1e-10]))
    r, c = np.exp(values)
    return {"r_out": r, "c_out": c}, cost


def stage(freq, gain, tau_hp, b1, b2, tau_zero):
    """Gain with a second-order denominator, a zero and a coupling high-pass, as the model builds it."""
    s = 2j * math.pi * np.asarray(freq)
    return gain * (1 + s * tau_zero) / (1 + s * b1 + s * s * b2) * s * tau_hp / (1 + s * tau_hp)


def fit_stage(name, freq, h, band, signal_band=(0.5e9, 2.5e9), weight=3.0):
    """Fit stage() to a complex transfer, trying either sign of gain."""
    freq, h = complex_data(name, freq, h, band)
    weights = band_weights(freq, signal_band, weight)
    tau = 1 / (2 * math.pi * math.sqrt(band[0] * band[1]))
    best, failure = None, None
    for sign in (1.0, -1.0):

        def unpack(values, sign=sign):
            return (sign * math.exp(values[0]), math.exp(values[1]), math.exp(values[2]),
                    math.exp(values[3]), values[4] * tau)

        def residual(values, unpack=unpack):
            error = weights * (stage(freq, *unpack(values)) - h) / np.abs(h)
            return np.concatenate([error.real, error.imag]) / math.sqrt(np.mean(weights ** 2))

        lower = [-20, math.log(tau / 1e3), math.log(tau / 1e3), math.log(tau * tau / 1e6), -1e3]
        upper = [20, math.log(tau * 1e6), math.log(tau * 1e3), math.log(tau * tau * 1e6), 1e3]

        # Start from a few pole pairs, because the denominator has local minima
        for b1_scale, b2_scale in ((1, 1), (0.3, 0.03), (3, 3), (0.3, 0.3), (3, 0.3)):
            start = [math.log(np.max(np.abs(h))), math.log(100 * tau), math.log(b1_scale * tau),
                     math.log(b2_scale * tau * tau), 0.0]
            try:
                values, cost = solve(name, residual, start, lower, upper)
            except FitError as error:
                failure = error
                continue
            if best is None or cost < best[1]:
                best = (unpack(values), cost)
    if best is None:
        raise failure
    return best


def highpass(freq, gain, tau, gain2=0.0, tau2=1.0):
    """Sum of two first-order high-passes, each with its own gain and time constant."""
    s = 2j * math.pi * np.asarray(freq)
    return gain * s * tau / (1 + s * tau) + gain2 * s * tau2 / (1 + s * tau2)


def fit_highpass(name, freq, h, band):
    """Gains and time constants of two first-order high-passes, fitted to a complex transfer."""
    freq, h = complex_data(name, freq, h, band)

    def residual(log_values):
        error = (highpass(freq, *np.exp(log_values)) - h) / np.abs(h)
        return np.concatenate([error.real, error.imag])

    # Start one corner near the bottom of the band and one a decade and a half above it
    top = np.max(np.abs(h))
    tau = 1 / (2 * math.pi * band[0] * 30)
    start = np.log([0.7 * top, tau, 0.3 * top, tau / 30])
    lower = np.log([1e-4, tau / 1e4, 1e-4, tau / 1e5])
    upper = np.log([1e3, tau * 1e3, 1e3, tau * 1e2])
    values, cost = solve(name, residual, start, lower, upper)
    gain, tau, gain2, tau2 = np.exp(values)
    if tau2 > tau:
        gain, tau, gain2, tau2 = gain2, tau2, gain, tau
    return gain, tau, gain2, tau2, cost


def pole_frequencies(count=16, lowest=1e5, per_decade=3):
    """Real poles of the return transimpedances, as the model places them."""
    return lowest * 10.0 ** (np.arange(count) / per_decade)


def pole_sum(freq, residues, direct, poles):
    s = 2j * math.pi * np.asarray(freq)[:, None]
    return np.sum(residues / (1 + s / (2 * math.pi * poles)), axis=1) + direct


def resonance(freq, f0, q):
    """Resonant pair of the return transimpedances: 1/D and (s/w0)/D, D = 1 + s/(w0 q) + (s/w0)^2."""
    s = 2j * math.pi * np.asarray(freq) / (2 * math.pi * f0)
    denominator = 1 + s / q + s * s
    return np.stack([1 / denominator, s / denominator], axis=1)


def fit_returns(paths, band, poles, f0_grid=np.logspace(6, 8, 41), q_grid=np.linspace(0.4, 4.0, 19)):
    """Fixed real poles and one resonant pair shared by every return path.

    The pair's frequency and Q are taken from a grid, as the pair that leaves the smallest error
    on the worst path. Returns (f0, q, {path: (residues, direct, pair, error)}).
    """
    best = None
    for f0 in f0_grid:
        for q in q_grid:
            fits = {key: fit_poles(key, freq, z, band, poles, pair=(f0, q))
                    for key, (freq, z) in paths.items()}
            worst = max(fit[3] for fit in fits.values())
            if best is None or worst < best[0]:
                best = (worst, f0, q, fits)
    return best[1], best[2], best[3]


def fit_poles(name, freq, z, band, poles, pair=None):
    """Real residues and a direct term on fixed poles, weighted to the transimpedance's size.

    The error of each point is taken against its own size plus a tenth of the peak, so the
    response is held in phase where it is small as well as at its peak.
    """
    freq, z = complex_data(name, freq, z, band)
    weight = 1 / (np.abs(z) + 0.1 * np.max(np.abs(z)))
    s = 2j * math.pi * freq[:, None]
    columns = [1 / (1 + s / (2 * math.pi * poles)), np.ones((len(freq), 1))]
    if pair is not None:
        columns.append(resonance(freq, *pair))
    basis = np.concatenate(columns, axis=1)
    weighted = basis * weight[:, None]
    target = z * weight
    values, *_ = np.linalg.lstsq(np.concatenate([weighted.real, weighted.imag]),
                                 np.concatenate([target.real, target.imag]), rcond=None)
    error = np.max(np.abs(basis @ values - z) * weight)
    if not np.all(np.isfinite(values)) or not math.isfinite(error):
        raise FitError(f"{name}: the fixed-pole fit gives no finite residue")
    count = len(poles)
    residues, direct = values[:count], values[count]
    if pair is None:
        return residues, direct, error
    return residues, direct, values[count + 1:], error


def noise_sources(zs_list, spectra, zin):
    """White input noise voltage and current from source-referred spectra at two source impedances.

    A spectrum in V^2/Hz at the source, less the source's own noise, is
    en^2 |1 + Zs/Zin|^2 + in^2 |Zs|^2 for an uncorrelated pair.
    """
    if len(zs_list) != 2 or len(spectra) != 2:
        raise FitError("noise needs exactly two source impedances")
    rows = [[abs(1 + zs / zin) ** 2, abs(zs) ** 2] for zs in zs_list]
    if not all(math.isfinite(value) and value > 0 for value in spectra):
        raise FitError(f"noise spectra {spectra} are not all positive")
    en2, in2 = np.linalg.solve(np.array(rows), np.array(spectra, dtype=float))
    if en2 < 0 or in2 < 0:
        raise FitError(f"noise fit gives en^2 = {en2:.3g} and in^2 = {in2:.3g}, "
                       "an uncorrelated pair cannot give these spectra")
    return math.sqrt(en2), math.sqrt(in2)
