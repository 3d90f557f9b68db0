import math

import numpy as np
import pytest

from kabru import measure
from kabru.measure import MeasurementError
from tests import synthetic
from tests.synthetic import SUPPLY


def ring_waveforms(steps, periods, start=10e-9, resolution=0.05e-9):
    """Seven restorer outputs of an ideal ring whose 14 steps last the given times."""
    times = start + np.cumsum([0.0] + list(steps) * periods)
    time = np.arange(0.0, times[-1] + 5e-9, resolution)
    return time, synthetic.taps_from_events(time, times[:-1]), times


def test_crossings_rising_and_falling():
    time = np.linspace(0, 1e-6, 100001)
    value = 0.9 - 0.9 * np.cos(2 * np.pi * 5e6 * time)
    rising = measure.crossings(time, value, 0.9, 1)
    falling = measure.crossings(time, value, 0.9, -1)
    assert rising[0] == pytest.approx(50e-9, abs=1e-11)
    assert falling[0] == pytest.approx(150e-9, abs=1e-11)
    assert len(rising) == 5


def test_frequency_of_square_wave():
    time = np.linspace(0, 2e-6, 400001)
    value = np.where((time * 12.5e6) % 1 < 0.5, SUPPLY, 0.0)
    assert measure.frequency(time, value, 0.9, 0, 2e-6) == pytest.approx(12.5e6, rel=1e-3)


def test_stopped_ring_is_zero_hz():
    time = np.linspace(0, 1e-6, 1001)
    assert measure.frequency(time, np.full_like(time, 1.8), 0.9, 0, 1e-6) == 0.0


def test_nonlinearity_of_known_bow():
    x = np.array([0.6, 0.8, 1.0])
    y = np.array([10.0, 20.0 + 0.6, 30.0])
    # residuals -0.2, +0.4, -0.2 on a span of 20
    assert measure.nonlinearity_pct(x, y) == pytest.approx(2.0)
    assert measure.nonlinearity_pct(x[::-1], y[::-1]) == pytest.approx(2.0)
    assert measure.nonlinearity_pct(x, y[::-1]) == pytest.approx(2.0)


def test_nonlinearity_needs_points():
    with pytest.raises(MeasurementError):
        measure.nonlinearity_pct([0.6, 1.0], [1.0, 2.0])
    with pytest.raises(MeasurementError):
        measure.nonlinearity_pct([0.6, 0.8, 1.0], [1.0, 1.0, 1.0])


@pytest.mark.parametrize("long_step,short_step", [(3, 10), (10, 3)])
def test_phase_steps_find_the_long_and_short_step(long_step, short_step):
    step = 3e-9
    steps = [step] * 14
    steps[long_step] = 1.3 * step
    steps[short_step] = 0.8 * step
    time, taps, _ = ring_waveforms(steps, periods=6)
    fractions = measure.phase_steps(time, taps, 0.9, 0, time[-1])
    order = list(fractions)
    mean = sum(steps) / 14
    assert fractions[order[long_step]] == pytest.approx(1.3 * step / mean, abs=1e-3)
    assert fractions[order[short_step]] == pytest.approx(0.8 * step / mean, abs=1e-3)
    assert measure.step_error_max(fractions) == pytest.approx(1.3 * step / mean - 1, abs=1e-3)


def test_phase_steps_start_on_the_rising_edge_of_tap0():
    time, taps, _ = ring_waveforms([3e-9] * 14, periods=3)
    order = list(measure.phase_steps(time, taps, 0.9, 0, time[-1]))
    assert order[0] == (0, 1)
    assert order[1] == (1, -1)
    assert order[7] == (0, -1)


def test_phase_steps_refuse_a_swapped_tap():
    time, taps, _ = ring_waveforms([3e-9] * 14, periods=4)
    taps[2], taps[4] = taps[4], taps[2]
    with pytest.raises(MeasurementError):
        measure.phase_steps(time, taps, 0.9, 0, time[-1])


def test_phase_steps_refuse_a_stopped_ring():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasurementError):
        measure.phase_steps(time, [np.zeros_like(time)] * 7, 0.9, 0, 1e-6)


@pytest.mark.parametrize("errors,worst", [((0.2, -0.3), 0.3), ((-0.2, 0.3), 0.3), ((0.25, -0.1), 0.25)])
def test_step_error_max_takes_either_sign(errors, worst):
    fractions = {(tap, 1): 1.0 for tap in range(14)}
    fractions[(0, 1)] += errors[0]
    fractions[(5, 1)] += errors[1]
    assert measure.step_error_max(fractions) == pytest.approx(worst)


def test_advances_count_crossings_between_edges():
    step = 3e-9
    time, taps, events = ring_waveforms([step] * 14, periods=3)
    edges = np.array([events[0] - 1e-9, events[0] + 4.5 * step, events[0] + 10.5 * step])
    assert list(measure.advances(time, taps, 0.9, edges)) == [5, 6]


def test_sample_code_weights_bits_least_first():
    time = np.array([0.0, 1.0])
    bits = [np.full(2, SUPPLY), np.zeros(2), np.zeros(2), np.full(2, SUPPLY)]
    assert list(measure.sample_code(time, bits, 0.9, [0.5])) == [9]


@pytest.mark.parametrize("codes,phase_advances", [([3, 5, 7], [3, 5, 5]), ([7, 5, 3], [5, 5, 3]), ([3, 5, 5], [3, 7, 5])])
def test_code_error_max_in_any_order(codes, phase_advances):
    assert measure.code_error_max(codes, phase_advances) == 2


def test_code_error_counts_a_wrapped_code():
    assert measure.code_error_max([0], [14]) == 14


def test_swing_time_takes_the_slowest_tap():
    time = np.linspace(0, 4e-6, 4001)
    first = np.interp(time, [0, 0.5e-6, 0.6e-6, 4e-6], [0, 0, SUPPLY, SUPPLY])
    second = np.interp(time, [0, 1.2e-6, 1.3e-6, 4e-6], [SUPPLY, SUPPLY, 0, 0])
    for taps in ([first, second], [second, first]):
        assert measure.swing_time(time, taps, 0.1e-6, SUPPLY) == pytest.approx(1.19e-6, abs=2e-9)


def test_swing_time_of_a_stuck_tap_is_infinite():
    time = np.linspace(0, 4e-6, 4001)
    assert math.isinf(measure.swing_time(time, [np.zeros_like(time)], 0.1e-6, SUPPLY))


def test_read_wrdata(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 1.5 2.5\n 1e-9 1.5 2.5\n 2e-9 2 3\n")
    columns = measure.read_wrdata(path, ["time", "v(b)"])
    assert list(columns["time"]) == [0, 1e-9, 2e-9]
    assert list(columns["v(b)"]) == [2, 2.5, 3]


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n 0 1\n",
    " time v(a)\n 0 1\n 1e-9 x\n",
    " time v(a)\n 0 1\n 1e-9\n",
    " time v(b)\n 0 1\n 1e-9 2\n",
    " time v(a)\n 1e-9 1\n 0 2\n",
])
def test_read_wrdata_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        measure.read_wrdata(path, ["time", "v(a)"])


def test_read_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_wrdata(tmp_path / "absent.dat", ["time"])


def test_bow_share_uses_the_signal_span():
    x = np.array([0.6, 0.8, 1.0])
    error = np.array([0.0, 0.03, 0.0])
    signal = np.array([1.0, 2.0, 3.0])
    # the error's residuals are -0.01, +0.02, -0.01 against a signal span of 2
    assert measure.bow_share_pct(x, error, signal) == pytest.approx(1.0)
    assert measure.bow_share_pct(x[::-1], error[::-1], signal[::-1]) == pytest.approx(1.0)
    assert measure.bow_share_pct(x, error, 2 * signal) == pytest.approx(0.5)


def test_bow_share_refuses_a_flat_signal():
    with pytest.raises(MeasurementError):
        measure.bow_share_pct([0.6, 0.8, 1.0], [0.0, 0.1, 0.0], [1.0, 1.0, 1.0])


def frequency_step(first, second, switch, stop, resolution=0.25e-9):
    """A square wave at one frequency until switch, then at another."""
    edges = list(np.arange(20e-9, switch + 1e-12, 0.5 / first))
    while edges[-1] < stop:
        edges.append(edges[-1] + 0.5 / second)
    time = np.arange(0.0, stop, resolution)
    phase = np.searchsorted(edges, time, side="right")
    return time, np.where(phase % 2 == 1, SUPPLY, 0.0), np.array(edges)


@pytest.mark.parametrize("first,second", [(10e6, 20e6), (20e6, 10e6)])
def test_settle_time_ends_at_the_last_period_off_frequency(first, second):
    time, value, edges = frequency_step(first, second, 1.0e-6, 3.0e-6)
    rising = edges[0::2]
    # the last period holding a half period of the first frequency ends on the next rising edge
    last_first_edge = np.arange(20e-9, 1.0e-6 + 1e-12, 0.5 / first)[-1]
    last_off = rising[rising > last_first_edge][0]
    settled = measure.settle_time(time, value, 0.9, 0.1e-6, 0.5e-6)
    assert settled == pytest.approx(last_off - 0.1e-6, abs=1e-9)


def test_settle_time_of_a_steady_ring_is_its_first_period():
    time = np.arange(0.0, 2e-6, 0.5e-9)
    value = np.where((time * 25e6) % 1 < 0.5, SUPPLY, 0.0)
    assert measure.settle_time(time, value, 0.9, 0.1e-6, 0.5e-6) < 0.2e-6


def test_settle_time_of_a_stopped_ring_is_infinite():
    time = np.linspace(0, 2e-6, 2001)
    assert measure.settle_time(time, np.zeros_like(time), 0.9, 0.1e-6, 0.5e-6) == math.inf


def test_settle_time_needs_a_tail_inside_the_record():
    time = np.linspace(0, 2e-6, 2001)
    with pytest.raises(MeasurementError):
        measure.settle_time(time, np.zeros_like(time), 0.9, 0.1e-6, 2.5e-6)


# the decoder's map and the codes it shows, from taps sampled at the clock edges

def advancing_record(advances):
    edges = 10.25e-9 + 20e-9 * np.arange(len(advances) + 1)
    time = np.arange(0, edges[-1] + 20e-9, 0.05e-9)
    return time, edges, synthetic.taps_for_advances(time, edges, advances)


def test_decoded_codes_are_the_advance_two_edges_back():
    advances = [2, 5, 1, 3, 0, 13, 7, 4]
    time, edges, taps = advancing_record(advances)
    codes = measure.decoded_codes(time, taps, SUPPLY / 2, edges)
    # the code after edge n is the advance between edges n - 2 and n - 1; a swapped
    # difference would give 12, 9, 13, ... and one edge late would shift the list
    assert list(codes) == advances[:len(edges) - 2]


def test_sampled_phases_follow_the_ring_through_a_turn():
    time, edges, taps = advancing_record([1] * 15)
    assert list(measure.sampled_phases(time, taps, SUPPLY / 2, edges)) == [k % 14 for k in range(16)]


def test_the_map_keeps_the_lower_phase_on_a_tie():
    # y = 0b0000010 is one bit from phase 0 (0000000) and one from phase 2 (0000011)
    assert measure.nearest_phase(0b0000010) == 0
    assert [measure.nearest_phase(measure.valid_state(phase)) for phase in range(14)] == list(range(14))


def test_decoding_refuses_missing_taps_and_edges():
    time, edges, taps = advancing_record([3] * 6)
    with pytest.raises(MeasurementError):
        measure.decoded_codes(time, taps[:6], SUPPLY / 2, edges)
    with pytest.raises(MeasurementError):
        measure.decoded_codes(time, taps, SUPPLY / 2, edges[:2])
    with pytest.raises(MeasurementError):
        measure.sampled_phases(time, taps, SUPPLY / 2, [time[-1] + 1e-9])
    with pytest.raises(MeasurementError):
        measure.valid_state(14)


def test_run_post_exit_codes(capsys):
    def missing():
        raise KeyError("SIGNOFF_DIR")

    def failed():
        raise MeasurementError("no crossing")

    assert measure.run_post([], "usage", lambda: print("figure = 1")) == 0
    assert measure.run_post(["extra"], "usage", lambda: None) == 2
    assert measure.run_post([], "usage", missing) == 1
    assert measure.run_post([], "usage", failed) == 1
    assert "no crossing" in capsys.readouterr().err
