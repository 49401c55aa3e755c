import numpy as np
import pytest

from python import adc

FULL_SCALE = 1.0
LSB = FULL_SCALE / 16


def quantise(levels, thresholds):
    return np.searchsorted(thresholds, levels, side="right")


def staircase(per_step=1):
    # Steps of an eighth LSB placed half a step off every ideal transition
    steps = (np.arange(-8 * 9, 8 * 9) + 0.5) * LSB / 8
    return np.repeat(steps, per_step)


def test_codes_weights_msb_first():
    bits = np.array([[0.3, -0.3, -0.3, 0.3], [-0.3, -0.3, -0.3, -0.3], [0.3, 0.3, 0.3, 0.3]])
    assert adc.codes(bits).tolist() == [9, 0, 15]


def test_codes_sign_follows_positive_side():
    assert adc.codes(np.array([[-0.2, 0.2, 0.2, 0.2]])).tolist() == [7]


@pytest.mark.parametrize("bits", [
    np.array([[0.3, 0.3, 0.01, 0.3]]),
    np.array([[0.3, np.nan, 0.3, 0.3]]),
    np.array([[0.3, 0.3, 0.3]]),
])
def test_codes_refuse_undecided_or_garbled(bits):
    with pytest.raises(ValueError):
        adc.codes(bits)


def test_ideal_ramp_has_no_error():
    levels = staircase(2)
    found = quantise(levels, adc.ideal_transitions(FULL_SCALE))
    transitions = adc.ramp_transitions(levels, found)
    assert adc.missing_codes(found) == 0
    assert np.allclose(transitions, adc.ideal_transitions(FULL_SCALE), atol=1e-12)


def test_shifted_transition_is_measured_with_its_sign():
    thresholds = adc.ideal_transitions(FULL_SCALE).copy()
    thresholds[4] += 0.25 * LSB
    thresholds[10] -= 0.5 * LSB
    levels = staircase()
    transitions = adc.ramp_transitions(levels, quantise(levels, thresholds))
    dnl, inl = adc.linearity(transitions, FULL_SCALE)
    assert inl[4] == pytest.approx(0.25) and inl[10] == pytest.approx(-0.5)
    assert adc.worst(inl) == pytest.approx(-0.5)
    assert dnl[3] == pytest.approx(0.25) and dnl[4] == pytest.approx(-0.25)


def test_worst_picks_magnitude_in_both_orders():
    assert adc.worst([0.2, -0.4]) == pytest.approx(-0.4)
    assert adc.worst([-0.4, 0.2]) == pytest.approx(-0.4)
    assert adc.worst([0.4, -0.2]) == pytest.approx(0.4)
    assert adc.worst([-0.2, 0.4]) == pytest.approx(0.4)


def test_missing_code_is_counted():
    thresholds = adc.ideal_transitions(FULL_SCALE).copy()
    thresholds[6] = thresholds[7]  # code 7 never appears
    levels = staircase()
    assert adc.missing_codes(quantise(levels, thresholds)) == 1


def test_falling_or_uneven_ramp_is_refused():
    levels = staircase()
    found = quantise(levels, adc.ideal_transitions(FULL_SCALE))
    with pytest.raises(ValueError):
        adc.ramp_transitions(levels[::-1], found[::-1])
    with pytest.raises(ValueError):
        adc.ramp_transitions(np.delete(levels, 40), np.delete(found, 40))
    with pytest.raises(ValueError):
        adc.ramp_transitions(levels[:-1], found)


def test_enob_of_ideal_quantiser_is_near_four_bits():
    count, cycles = 64, 31
    phase = 2 * np.pi * cycles * np.arange(count) / count
    levels = 0.499 * np.sin(phase + 0.3)
    found = quantise(levels, adc.ideal_transitions(FULL_SCALE))
    assert 3.8 < adc.enob(found, cycles) < 4.3


def test_enob_halves_with_half_the_bits():
    count, cycles = 256, 61
    phase = 2 * np.pi * cycles * np.arange(count) / count
    levels = 0.499 * np.sin(phase + 0.3)
    four = adc.enob(quantise(levels, adc.ideal_transitions(FULL_SCALE)), cycles)
    two = adc.enob(quantise(levels, adc.ideal_transitions(FULL_SCALE)[3::4]), cycles)
    assert 3.8 < four < 4.3 and 1.7 < two < 2.3


def test_enob_refuses_incoherent_or_short_records():
    found = np.arange(64) % 16
    with pytest.raises(ValueError):
        adc.enob(found, 32)
    with pytest.raises(ValueError):
        adc.enob(found[:8], 3)
    with pytest.raises(ValueError):
        adc.enob(np.full(64, np.nan), 31)


def test_crossings_find_falling_edges_of_a_clock():
    time = np.linspace(0, 10e-9, 10001)
    clock = np.sin(2 * np.pi * 500e6 * time)
    falls = adc.crossings(time, clock, rising=False)
    assert np.allclose(falls, (np.arange(5) + 0.5) * 2e-9, atol=1e-13)
    rises = adc.crossings(time, clock, rising=True)
    assert np.allclose(rises, np.arange(1, 5) * 2e-9, atol=1e-13)


def test_sample_refuses_instants_outside():
    with pytest.raises(ValueError):
        adc.sample([0, 1], [0, 1], [2])


def test_decided_spans_of_a_sine():
    time = np.linspace(0, 2, 200001)
    spans = adc.decided_spans(time, np.sin(2 * np.pi * time), 0.5)
    # sin is beyond +-0.5 from 1/12 to 5/12 of each period, and below from 7/12 to 11/12
    expected = np.array([[1, 5, 1], [7, 11, -1], [13, 17, 1], [19, 23, -1]]) / np.array([12, 12, 1])
    assert np.allclose(spans, expected, atol=1e-6)


def test_decided_spans_open_at_the_ends_stop_there():
    time = np.linspace(0, 1, 1001)
    spans = adc.decided_spans(time, np.cos(np.pi * time), 0.5)
    assert np.allclose(spans, [[0, 1 / 3, 1], [2 / 3, 1, -1]], atol=1e-6)


def test_swings_skip_a_dip_that_returns_to_the_same_side():
    time = np.linspace(0, 10, 10001)
    signal = np.where(time < 7, 0.3, -0.3)
    signal[(time > 2) & (time < 3)] = 0.01  # undecided, then back high: no swing
    instants, sides = adc.swings(time, signal, 0.05)
    assert sides.tolist() == [-1]
    assert instants[0] == pytest.approx(7.0, abs=2e-3)


def test_decided_spans_refuse_garbled_input():
    with pytest.raises(ValueError):
        adc.decided_spans([0, 1, 2], [0.1, np.nan, 0.1], 0.05)
    with pytest.raises(ValueError):
        adc.decided_spans([0, 1, 2], [0.1, 0.2], 0.05)
    with pytest.raises(ValueError):
        adc.decided_spans([0, 1, 2], [0.1, 0.2, 0.3], 0.0)
