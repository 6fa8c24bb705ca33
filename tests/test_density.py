import numpy as np
import pytest

from lucimo.density import (
    conserved_weights, corrected_density, ones_density, sample_bits, triangular_weights,
)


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


def first_order_loop(xin, periods, start=0.1):
    """Bits (0/1) and states of x[n+1] = x[n] + xin - y[n], y = +1 or -1."""
    state, states, bits = start, [start], []
    for _ in range(periods):
        bit = 1.0 if state >= 0 else 0.0
        bits.append(bit)
        state += xin - (2 * bit - 1)
        states.append(state)
    return np.array(bits), np.array(states)[:, None]


@pytest.mark.parametrize("periods", [17, 32])
def test_first_order_loop_is_exact(periods):
    # The window alone is off by up to 1/periods; the corrected density is exact.
    bits, states = first_order_loop(0.3, periods)
    weights = conserved_weights([[1.0]], [-1.0])
    assert weights == pytest.approx([-1.0])
    assert corrected_density(bits, states, weights) == pytest.approx(0.65, abs=1e-12)
    assert abs(ones_density(bits) - 0.65) > 1e-4
    assert abs(corrected_density(bits, states, 2 * weights) - 0.65) > 1e-4
    assert abs(corrected_density(bits, states, -weights) - 0.65) > 1e-4


def test_weights_pick_the_integrator_in_either_order():
    # a leaky state (0.5) beside the integrator, listed both ways round
    for matrix, kick, expected in (
        ([[0.5, 0.0], [0.2, 1.0]], [1.0, -2.0], [-0.25, -0.625]),
        ([[1.0, 0.2], [0.0, 0.5]], [-2.0, 1.0], [-0.625, -0.25]),
    ):
        weights = conserved_weights(matrix, kick)
        assert weights @ np.array(kick) == pytest.approx(1.0)
        assert weights @ np.array(matrix) == pytest.approx(weights)
        assert weights == pytest.approx(expected)


def test_second_integrator_does_not_count():
    # x1 integrates the bits, x2 integrates x1; only x1 holds conserved charge.
    weights = conserved_weights([[1.0, 0.0], [0.5, 1.0]], [-1.0, 0.0])
    assert weights == pytest.approx([-1.0, 0.0])


def test_loop_without_integrator_fails():
    with pytest.raises(ValueError, match="no integrator"):
        conserved_weights([[0.9, 0.0], [0.0, 0.5]], [1.0, 1.0])


def test_bits_that_miss_the_integrator_fail():
    with pytest.raises(ValueError, match="do not reach"):
        conserved_weights([[1.0, 0.0], [0.0, 0.5]], [0.0, 1.0])


def test_states_of_the_wrong_shape_fail():
    bits, states = first_order_loop(0.3, 16)
    with pytest.raises(ValueError, match="need 17 states"):
        corrected_density(bits, states[:-1], [-1.0])
    with pytest.raises(ValueError, match="need 17 states"):
        corrected_density(bits, np.hstack([states, states]), [-1.0])
    states[3, 0] = np.nan
    with pytest.raises(ValueError, match="finite"):
        corrected_density(bits, states, [-1.0])
