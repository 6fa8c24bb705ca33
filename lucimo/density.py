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


def conserved_weights(matrix, kick, tolerance=1e-6):
    """Weights c of the loop's conserved charge, scaled so that c . kick = 1.

    For a sampled loop x[n+1] = M x[n] + m y[n] + (input) whose filter holds
    a pure integrator, c is the left eigenvector of M for the eigenvalue 1.
    Summed over a record, c . (x[N] - x[0]) = sum(y) + N c . (input), so the
    change of c . x is exactly the bits that the record still owes.
    """
    matrix = np.asarray(matrix, dtype=float)
    kick = np.asarray(kick, dtype=float)
    if matrix.ndim != 2 or matrix.shape[0] != matrix.shape[1] or kick.shape != matrix.shape[:1]:
        raise ValueError("the period map must be square and the kick match it")
    values, vectors = np.linalg.eig(matrix.T)
    index = int(np.argmin(np.abs(values - 1.0)))
    if abs(values[index] - 1.0) > tolerance:
        raise ValueError(f"the loop has no integrator: nearest eigenvalue {values[index]:.6g}")
    weights = np.real(vectors[:, index])
    scale = float(weights @ kick)
    if abs(scale) < tolerance * np.abs(weights).max() * np.abs(kick).max():
        raise ValueError("the bits do not reach the loop's integrator")
    return weights / scale


def corrected_density(bits, states, weights):
    """Triangular-window density corrected by the charge that the loop still holds.

    states holds the loop's states at the record's N + 1 sampling edges, the
    last one after the last bit. The triangular window is the sum of boxcars
    of M = (N + 1) // 2 periods, and each boxcar is corrected by the change
    of weights . x across it, half of it in 0/1 bits.
    """
    bits = np.asarray(bits, dtype=float)
    states = np.asarray(states, dtype=float)
    weights = np.asarray(weights, dtype=float)
    if states.ndim != 2 or states.shape[0] != bits.size + 1 or states.shape[1] != weights.size:
        raise ValueError(
            f"need {bits.size + 1} states of {weights.size} values for {bits.size} bits, "
            f"got an array of shape {states.shape}"
        )
    if not np.all(np.isfinite(states)) or not np.all(np.isfinite(weights)):
        raise ValueError("states and weights must be finite")
    length = bits.size
    boxcar = (length + 1) // 2
    count = length + 1 - boxcar
    change = (states[boxcar:boxcar + count] - states[:count]).sum(axis=0) @ weights
    return ones_density(bits) - 0.5 * change / (boxcar * count)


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
