"""Ones-density of the modulator's retimed bit."""

from pathlib import Path

import numpy as np


def triangular_weights(length):
    """Weights rising then falling linearly over the window, summing to one."""
    if length < 1:
        raise ValueError("window length must be at least 1")
    k = np.arange(length)
    weights = np.minimum(k + 1, length - k).astype(float)
    return weights / weights.sum()


def ones_density(bits, window="triangular"):
    """Weighted fraction of ones in a 0/1 bitstream."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("bitstream must be a non-empty 1-D sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bitstream must hold only 0 and 1")
    if window == "triangular":
        weights = triangular_weights(bits.size)
    elif window == "constant":
        weights = np.full(bits.size, 1.0 / bits.size)
    else:
        raise ValueError(f"unknown window {window!r}")
    return float(np.dot(weights, bits))


def read_waveform(path):
    """Read an ngspice wrdata file of "time value" rows."""
    path = Path(path)
    times, values = [], []
    with path.open() as stream:
        for number, line in enumerate(stream, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected two columns, got {len(fields)}")
            try:
                times.append(float(fields[0]))
                values.append(float(fields[1]))
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number pair: {line.strip()!r}") from None
    if len(times) < 2:
        raise ValueError(f"{path}: fewer than two samples")
    times = np.array(times)
    if np.any(np.diff(times) < 0):
        raise ValueError(f"{path}: time is not monotonic")
    return times, np.array(values)


def sample_bits(times, values, t_start, period, count, t_sample, vdd):
    """Read the bit at t_start + k*period + t_sample for k = 0 .. count-1.

    A sample between 20% and 80% of vdd is neither high nor low, and is an
    error rather than a guess, because it means the bit had not settled.
    """
    instants = t_start + np.arange(count) * period + t_sample
    if instants[0] < times[0] or instants[-1] > times[-1]:
        raise ValueError(
            f"waveform covers {times[0]:.4g} to {times[-1]:.4g} s, "
            f"the window needs {instants[0]:.4g} to {instants[-1]:.4g} s"
        )
    levels = np.interp(instants, times, values)
    undecided = (levels > 0.2 * vdd) & (levels < 0.8 * vdd)
    if np.any(undecided):
        first = int(np.argmax(undecided))
        raise ValueError(
            f"{int(undecided.sum())} samples between 20% and 80% of vdd, "
            f"first at {instants[first]:.6g} s ({levels[first]:.3f} V)"
        )
    return (levels >= 0.5 * vdd).astype(int)
