"""Fits of the receiver model's blocks to their transistor runs."""

import math

import numpy as np
from scipy.optimize import least_squares
from scipy.signal import hilbert

CARRIER = 4e9
PULSE_A = 1.2636e19
NOISE_SECTIONS = 4
# the nine free parameters of a noise fit can take more than scipy's default of 900 evaluations to settle
NOISE_EVALUATIONS = 5000
NO_ZERO = 1e15


class FitError(Exception):
    pass


def _finite(name, *arrays):
    for array in arrays:
        if not len(array) or not np.all(np.isfinite(array)):
            raise FitError(f"{name}: empty or not finite")


def converged(result, name):
    """A least-squares fit that stopped on its evaluation limit or on bad input gives no parameters."""
    if not result.success:
        raise FitError(f"{name}: the fit did not converge ({result.message})")
    return result


# lna and balun

def lna_envelope(x, offset):
    """Envelope response sum r/(s - p) at offsets from the carrier, x = [p1, p2, r1, r2] as re, im pairs."""
    s = 2j * np.pi * offset
    poles = x[0:4:2] + 1j * x[1:4:2]
    residues = x[4:8:2] + 1j * x[5:8:2]
    return sum(r / (s - p) for p, r in zip(poles, residues))


def fit_lna(frequency, response):
    """Two complex envelope poles fitted to V(sqp, sqn) per port volt, weighted by the pulse's spectrum.

    The residues are linear in the response once the poles are fixed, so they are solved for at each step
    and only the poles are searched, from a grid of starts."""
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    _finite("lna response", frequency, response.real, response.imag)
    band = (frequency >= CARRIER - 1.8e9) & (frequency <= CARRIER + 1.8e9)
    if np.count_nonzero(band) < 20:
        raise FitError("lna response: too few points within 1.8 GHz of the carrier")
    offset = frequency[band] - CARRIER
    target = response[band]
    weight = np.exp(-(np.pi * offset) ** 2 / PULSE_A)
    s = 2j * np.pi * offset

    def residues(poles):
        basis = np.column_stack([weight / (s - p) for p in poles])
        solution, *_ = np.linalg.lstsq(basis, weight * target, rcond=None)
        return solution

    def residual(x):
        poles = 2 * np.pi * 1e9 * (x[0:4:2] + 1j * x[1:4:2])
        error = weight * (sum(r / (s - p) for p, r in zip(poles, residues(poles))) - target)
        return np.concatenate([error.real, error.imag]) / np.max(np.abs(target))

    best = None
    for damping in (0.4, 0.8, 1.2):
        for spread in (0.2, 0.5, 0.8):
            start = [-damping, spread, -damping, -spread]
            result = least_squares(residual, start, bounds=([-5, -3, -5, -3], [-0.01, 3, -0.01, 3]))
            if best is None or result.cost < best.cost:
                best = result
    converged(best, "lna response")
    poles = 2 * np.pi * 1e9 * (best.x[0:4:2] + 1j * best.x[1:4:2])
    found = residues(poles)
    x = np.array([poles[0].real, poles[0].imag, poles[1].real, poles[1].imag,
                  found[0].real, found[0].imag, found[1].real, found[1].imag])
    error = lna_envelope(x, offset) / target
    inner = np.abs(offset) <= 0.5e9
    names = ["LNA_P1_RE", "LNA_P1_IM", "LNA_P2_RE", "LNA_P2_IM", "LNA_R1_RE", "LNA_R1_IM", "LNA_R2_RE", "LNA_R2_IM"]
    return dict(zip(names, map(float, x))), float(np.max(np.abs(20 * np.log10(np.abs(error[inner])))))


# squarer

def squarer_response(params, power, dt):
    """DET - REF from the mean square of the squarer input, as the model's squarer steps it."""
    gain, compression, tau, slope = params
    drive = gain * power / (1.0 + compression * power)
    out = np.empty_like(drive)
    state = 0.0
    last = drive[0]
    for index, value in enumerate(drive):
        time_constant = tau * (1.0 + slope * state)
        a = math.exp(-dt / time_constant)
        state = a * state + (1.0 - a) * last + (value - last) * (1.0 - time_constant * (1.0 - a) / dt)
        last = value
        out[index] = state
    return out


def fit_squarer(time, sq, det, centres, dt=10e-12):
    """Conversion, compression and pole of the squarer from its own input and output around single pulses."""
    _finite("squarer run", time, sq, det)
    if np.any(np.diff(time) <= 0):
        raise FitError("squarer run: time does not increase")
    grid = np.arange(time[0], time[-1], dt)
    sq = np.interp(grid, time, sq)
    det = np.interp(grid, time, det)
    pieces = []
    for centre in centres:
        window = (grid > centre - 3e-9) & (grid < centre + 6e-9)
        before = (grid > centre - 4e-9) & (grid < centre - 3e-9)
        if not np.any(window) or not np.any(before):
            raise FitError(f"squarer run: no samples around the pulse at {1e9 * centre:.1f} ns")
        envelope = np.abs(hilbert(sq[window] - np.mean(sq[before])))
        pieces.append((0.5 * envelope ** 2, det[window] - np.mean(det[before])))
    scale = max(np.max(np.abs(y)) for _, y in pieces)
    if not scale > 0:
        raise FitError("squarer run: det - ref does not move")

    def residual(x):
        return np.concatenate([(squarer_response((x[0], x[1], 1e-9 * x[2], x[3]), p, dt) - y) / np.max(np.abs(y))
                               for p, y in pieces])

    gain0 = np.trapezoid(pieces[0][1]) / np.trapezoid(pieces[0][0])
    if not gain0 > 0:
        raise FitError("squarer run: det - ref falls as the input power rises")
    result = converged(least_squares(residual, [gain0, 0.0, 0.4, 0.0], bounds=([0, -5, 0.02, -30], [1e3, 50, 5, 30])),
                       "squarer run")
    gain, compression, tau, slope = result.x
    return {"SQ_GAIN": gain, "SQ_COMPRESSION": compression, "SQ_TAU": 1e-9 * tau, "SQ_TAU_SLOPE": slope}, \
        float(np.sqrt(np.mean(result.fun ** 2)))


# baseband and coupling

def baseband_response(x, frequency):
    gain, tau, f0, q, f3 = x
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * f0 * 1e9
    return gain * (s * tau * 1e-9 / (1 + s * tau * 1e-9)) / (1 + s / (w0 * q) + (s / w0) ** 2) \
        / (1 + s / (2 * np.pi * f3 * 1e9))


def fit_baseband(frequency, response):
    """Gain, pole pair, real pole and coupling high-pass from DET - REF to INP - INN."""
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    _finite("baseband response", frequency, response.real, response.imag)
    band = (frequency >= 1e5) & (frequency <= 3e9)
    if np.count_nonzero(band) < 20:
        raise FitError("baseband response: too few points from 100 kHz to 3 GHz")
    frequency = frequency[band]
    response = response[band]

    def residual(x):
        error = (baseband_response(x, frequency) - response) / np.abs(response)
        return np.concatenate([error.real, error.imag])

    start = [np.max(np.abs(response)), 50, 0.35, 0.7, 3]
    result = converged(least_squares(residual, start, bounds=([0, 1, 0.01, 0.2, 0.1], [1e3, 1e4, 10, 5, 100])),
                       "baseband response")
    gain, tau, f0, q, f3 = result.x
    error = baseband_response(result.x, frequency) / response
    inner = frequency <= 1e9
    return {"BB_GAIN": gain, "COUPLING_TAU": 1e-9 * tau, "BB_F0": 1e9 * f0, "BB_Q": q, "BB_F3": 1e9 * f3}, \
        float(np.max(np.abs(20 * np.log10(np.abs(error[inner])))))


def fit_limit(differential, output, span=0.08):
    """Input-referred tanh limit of the baseband from its DC transfer, over the span that pulses reach."""
    differential = np.asarray(differential, float)
    output = np.asarray(output, float)
    _finite("baseband transfer", differential, output)
    inside = np.abs(differential) <= span
    small = np.abs(differential) <= 0.01
    if np.count_nonzero(small) < 5 or np.count_nonzero(inside) < 20:
        raise FitError("baseband transfer: too few points about zero")
    differential = differential[inside]
    output = output[inside] - np.interp(0.0, differential, output[inside])
    slope = np.polyfit(differential[np.abs(differential) <= 0.01], output[np.abs(differential) <= 0.01], 1)[0]
    if not slope > 0:
        raise FitError("baseband transfer: no gain about zero")

    def residual(x):
        return (slope * x[0] * np.tanh(differential / x[0]) - output) / np.max(np.abs(output))

    result = converged(least_squares(residual, [0.05], bounds=([1e-3], [10])), "baseband transfer")
    return {"BB_LIMIT": float(result.x[0])}


# noise

def section_response(poles, zeros, frequency):
    out = np.ones_like(frequency)
    for p, z in zip(poles, zeros):
        out = out * (1 + (frequency / z) ** 2) / (1 + (frequency / p) ** 2)
    return out


def fit_noise(prefix, frequency, density, low=1e5, high=3e9):
    """Level g and four pole-zero pairs with s(f) = g^2 prod (1 + (f/z)^2)/(1 + (f/p)^2), fitted in log."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    _finite(f"{prefix} noise", frequency, density)
    band = (frequency >= low) & (frequency <= high) & (density > 0)
    if np.count_nonzero(band) < 20:
        raise FitError(f"{prefix} noise: too few points from {low:g} to {high:g} Hz")
    frequency = frequency[band]
    target = np.log(density[band] ** 2)
    edges = np.log10([low, high])

    def unpack(x):
        poles = 10 ** x[1:1 + NOISE_SECTIONS]
        zeros = poles * 10 ** x[1 + NOISE_SECTIONS:]
        return x[0], poles, zeros

    def residual(x):
        level, poles, zeros = unpack(x)
        return 2 * level + np.log(section_response(poles, zeros, frequency)) - target

    start = np.concatenate([[0.5 * target[0]], np.linspace(edges[0] + 0.5, edges[1], NOISE_SECTIONS),
                            np.full(NOISE_SECTIONS, 0.5)])
    result = converged(least_squares(residual, start, max_nfev=NOISE_EVALUATIONS), f"{prefix} noise")
    level, poles, zeros = unpack(result.x)
    zeros = np.where(zeros > 1e3 * high, NO_ZERO, zeros)
    params = {f"{prefix}_NOISE_LEVEL": math.exp(level)}
    for index, (p, z) in enumerate(sorted(zip(poles, zeros)), start=1):
        params[f"{prefix}_NOISE_P{index}"] = p
        params[f"{prefix}_NOISE_Z{index}"] = z
    error_db = 10 / math.log(10) * np.max(np.abs(result.fun))
    return params, float(error_db)


def noise_density(params, prefix, frequency):
    poles = [params[f"{prefix}_NOISE_P{index}"] for index in range(1, NOISE_SECTIONS + 1)]
    zeros = [params[f"{prefix}_NOISE_Z{index}"] for index in range(1, NOISE_SECTIONS + 1)]
    return params[f"{prefix}_NOISE_LEVEL"] * np.sqrt(section_response(poles, zeros, np.asarray(frequency, float)))


# comparator aperture

APERTURE_LIMIT = 1e-9


def aperture_level(time, signal, base_time, edge, delay):
    """The comparator's decision level: the signal at the clock edge plus the delay, above its level at base_time."""
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    return float(np.interp(edge + delay, time, signal) - np.interp(base_time, time, signal))


def fit_aperture(time, signal, base_time, edge, decided, limit=APERTURE_LIMIT, step=1e-12):
    """The delay after the clock edge at which the signal, clock held low, reaches the level that the running
    comparator decides on. The pair integrates after its edge, so the earliest delay from 0 to the limit is taken."""
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    _finite("aperture waveform", time, signal)
    if not math.isfinite(decided):
        raise FitError(f"aperture: decided level {decided}")
    if edge < time[0] or edge + limit > time[-1] or not time[0] <= base_time <= time[-1]:
        raise FitError("aperture: the waveform does not span the clock edge and the delays searched")
    delays = np.arange(0.0, limit + step / 2, step)
    levels = np.interp(edge + delays, time, signal) - np.interp(base_time, time, signal)
    crossed = np.flatnonzero(np.diff(np.sign(levels - decided)) != 0)
    if levels[0] == decided:
        return 0.0
    if not len(crossed):
        raise FitError(f"aperture: the signal never reaches the decided level of {1e3 * decided:.3f} mV within "
                       f"{1e9 * limit:g} ns of the edge ({1e3 * levels.min():.3f} to {1e3 * levels.max():.3f} mV)")
    first = crossed[0]
    fraction = (decided - levels[first]) / (levels[first + 1] - levels[first])
    return float(delays[first] + fraction * step)
