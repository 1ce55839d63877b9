import argparse
import math
import sys

import numpy as np

from .raw import RawFileError, read_raw, signal

SERIES_LIMIT = 0.1
SERIES_TERMS = 10


def phasor(t, v, freq, start, cycles):
    """Peak phasor of v at freq over whole periods from start.

    v is taken as linear between samples and v * exp(-jwt) is integrated
    exactly on each interval, so a non-uniform time grid needs no resampling.
    v = A cos(wt + phi) gives A exp(j phi).
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("time and signal must be 1-D arrays of one length")
    if freq <= 0:
        raise ValueError("frequency must be positive")
    if int(cycles) != cycles or cycles < 1:
        raise ValueError("cycles must be a positive whole number")
    stop = start + cycles / freq
    span = stop - start
    if start < t[0] or stop > t[-1] + 1e-6 * span:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the data "
                         f"({t[0]:.4g} to {t[-1]:.4g} s)")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not monotonic")
    stop = min(stop, t[-1])

    # clip to the window, with interpolated end points
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v.real)], v.real[inside],
                             [np.interp(stop, t, v.real)]))
    if np.iscomplexobj(v):
        values = values + 1j * np.concatenate(([np.interp(start, t, v.imag)], v.imag[inside],
                                               [np.interp(stop, t, v.imag)]))

    omega = 2 * math.pi * freq
    step = np.diff(times)
    first, second = _segment_weights(omega * step)
    rotation = np.exp(-1j * omega * (times[:-1] - start))
    integral = np.sum(step * rotation * (values[:-1] * first + values[1:] * second))
    return 2 * integral / span * np.exp(-1j * omega * start)


def _segment_weights(theta):
    """Integrals of (1 - u) exp(-j theta u) and u exp(-j theta u) over u in 0..1."""
    s = 1j * theta
    small = np.abs(theta) < SERIES_LIMIT
    safe = np.where(small, 1.0, s)
    decay = np.exp(-safe)
    whole = (1 - decay) / safe
    second = -decay / safe + (1 - decay) / safe**2
    first = whole - second

    # power series where the closed form cancels
    series_first = np.zeros_like(s)
    series_second = np.zeros_like(s)
    power = np.ones_like(s)
    for n in range(SERIES_TERMS):
        series_first += power / ((n + 1) * (n + 2))
        series_second += power / (n + 2)
        power = power * (-s) / (n + 1)
    return np.where(small, series_first, first), np.where(small, series_second, second)


def imbalance_db(i_phasor, q_phasor):
    """20 log10 |I|/|Q|, positive when I is larger."""
    return 20 * math.log10(abs(i_phasor) / abs(q_phasor))


def quadrature_deg(i_phasor, q_phasor):
    """Phase by which Q lags I, in (-180, 180]."""
    return math.degrees(np.angle(i_phasor * np.conj(q_phasor)))


def phase_error_deg(i_phasor, q_phasor):
    """Departure of the I-Q phase separation from 90 degrees, either sideband."""
    return abs(quadrature_deg(i_phasor, q_phasor)) - 90.0


def sideband(i_phasor, q_phasor):
    """+1 when Q lags I (I = cos, Q = sin), -1 when Q leads, 0 when in phase."""
    return int(np.sign((i_phasor * np.conj(q_phasor)).imag))


def rejection_db(i_phasor, q_phasor):
    """20 log10 |a + jb| / |a - jb|, positive for the +1 sideband."""
    wanted = abs(i_phasor + 1j * q_phasor)
    image = abs(i_phasor - 1j * q_phasor)
    if image == 0:
        return math.inf
    if wanted == 0:
        return -math.inf
    return 20 * math.log10(wanted / image)


def tone_figures(i_phasor, q_phasor):
    return {
        "imbalance_db": imbalance_db(i_phasor, q_phasor),
        "phase_error_deg": phase_error_deg(i_phasor, q_phasor),
        "sideband": sideband(i_phasor, q_phasor),
        "rejection_db": rejection_db(i_phasor, q_phasor),
        "i_amplitude": float(abs(i_phasor)),
        "q_amplitude": float(abs(q_phasor)),
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.tone",
                                     description="I/Q tone figures from an ngspice raw file")
    parser.add_argument("raw")
    parser.add_argument("--freq", type=float, required=True)
    parser.add_argument("--i", dest="i_nodes", required=True, help="node, or pair p,n")
    parser.add_argument("--q", dest="q_nodes", required=True, help="node, or pair p,n")
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--plot", default=None, help="plot name when the file holds several")
    options = parser.parse_args(arguments)

    try:
        vectors = read_raw(options.raw, options.plot if options.plot else -1)
        time = signal(vectors, "time").real
        i_phasor = phasor(time, signal(vectors, options.i_nodes).real, options.freq,
                          options.start, options.cycles)
        q_phasor = phasor(time, signal(vectors, options.q_nodes).real, options.freq,
                          options.start, options.cycles)
    except (RawFileError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in tone_figures(i_phasor, q_phasor).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
