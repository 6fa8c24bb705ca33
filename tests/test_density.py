import numpy as np
import pytest

from lucimo.density import ones_density, sample_bits, triangular_weights


def test_repeating_patterns():
    assert ones_density(np.tile([1, 1, 1, 0], 64)) == pytest.approx(0.75, abs=1e-4)
    assert ones_density(np.tile([1, 0, 0, 1, 0, 0, 1, 0, 0, 0], 25)) == pytest.approx(0.3, abs=2e-3)
    assert ones_density(np.tile([0, 0, 0, 1], 64)) == pytest.approx(0.25, abs=1e-4)


def test_triangular_window_weights_the_middle():
    # Ones in the middle half only: weights 65..128 and 128..65 out of 2*(1+..+128).
    bits = np.zeros(256, dtype=int)
    bits[64:192] = 1
    assert ones_density(bits, window="constant") == pytest.approx(0.5)
    assert ones_density(bits) == pytest.approx(12352 / 16512)


def test_weights_rise_then_fall():
    weights = triangular_weights(6)
    assert weights * 12 == pytest.approx([1, 2, 3, 3, 2, 1])


def test_rejects_non_binary_stream():
    with pytest.raises(ValueError):
        ones_density([0, 1, 0.5])


def square_wave(bits, period=200e-9, vdd=1.2, edge=25e-9):
    times, values = [0.0], [0.0]
    for k, bit in enumerate(bits):
        times += [k * period + edge, k * period + edge + 1e-9]
        values += [values[-1], bit * vdd]
    times.append(len(bits) * period + edge)
    values.append(values[-1])
    return np.array(times), np.array(values)


def test_sampling_reads_after_the_edge():
    times, values = square_wave([1, 0, 0, 1, 1, 0])
    bits = sample_bits(times, values, 0.0, 200e-9, 6, 150e-9, 1.2)
    assert list(bits) == [1, 0, 0, 1, 1, 0]
    # Before the 25 ns edge the previous period's bit is still on the node.
    early = sample_bits(times, values, 200e-9, 200e-9, 5, 10e-9, 1.2)
    assert list(early) == [1, 0, 0, 1, 1]


def test_sampling_rejects_mid_level():
    times, values = square_wave([1, 0, 1, 0])
    values[4:6] = 0.5
    with pytest.raises(ValueError, match="between 20% and 80%"):
        sample_bits(times, values, 0.0, 200e-9, 4, 150e-9, 1.2)


def test_sampling_rejects_short_record():
    times, values = square_wave([1, 0, 1, 0])
    with pytest.raises(ValueError, match="window needs"):
        sample_bits(times, values, 0.0, 200e-9, 8, 150e-9, 1.2)
