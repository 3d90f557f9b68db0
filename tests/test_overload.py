import math

import numpy as np
import pytest

from kabru import measure, overload
from kabru.measure import MeasurementError
from tests import synthetic
from tests.synthetic import SUPPLY

GRID = 0.5e-9
CLOCK_FIRST = 10.25e-9
CLOCK_PERIOD = 20e-9


def by_level(time, levels, values, before):
    """A waveform that takes values[k] from the step of level k on, and before it before the first."""
    index = np.searchsorted([level.step for level in levels], time, side="right") - 1
    return np.where(index < 0, before, np.array(values)[np.clip(index, 0, None)])


def record(folder, run, codes, currents):
    """An overload record of one run: codes[k] gives the codes shown after each clock of level k.

    The code after edge n is the ring's advance between edges n - 2 and n - 1, so the
    ring is built from the codes two clocks on; its frequency follows from them.
    """
    levels = overload.RUNS[run]
    stop = levels[-1].stop
    time = np.arange(0.0, stop + GRID, GRID)
    inputs = [SUPPLY if level.input is None else level.input for level in levels]
    edges = np.arange(CLOCK_FIRST, stop, CLOCK_PERIOD)
    shown = []
    for edge in edges:
        index = max(0, np.searchsorted([level.step for level in levels], edge, side="right") - 1)
        after = np.count_nonzero((edges > levels[index].step) & (edges <= edge)) - 1
        sequence = codes[index]
        shown.append(sequence[min(after, len(sequence) - 1)] if after >= 0 else sequence[-1])
    advances = shown[2:] + [shown[-1]] * 2
    taps = synthetic.taps_for_advances(time, edges, advances[:len(edges) - 1])

    columns = {
        "time": time,
        "v(vin_drive)": by_level(time, levels, inputs, 0.6),
        "v(clk)": synthetic.clock(time, edges),
        "i(vdda)": -by_level(time, levels, currents, currents[0]),
    }
    columns.update({f"v(tap{tap})": taps[tap] for tap in range(measure.TAPS)})
    synthetic.write(folder / "overload.dat", columns)


def ring_mhz(mean):
    """Ring frequency of a mean code, in MHz."""
    return mean * measure.SAMPLE_RATE / measure.PHASES / 1e6


def steady(mean):
    """A repeating code pattern of 64 clocks with the given mean, in sixty-fourths."""
    low = math.floor(mean)
    highs = round((mean - low) * 64)
    return [low + 1 if clock % 64 < highs else low for clock in range(4096)]


def figures(capsys):
    return {name: value for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# run 1 climbs 1.2, 1.4, 1.6 V and the supply, then returns to 0.6 V
HIGH_MEANS = [11.75, 12.25, 12.5, 12.8125, 3.25]
HIGH_CURRENTS = [42e-6, 50e-6, 44e-6, 45e-6, 20e-6]


def high_codes(recovery=None):
    codes = [steady(mean) for mean in HIGH_MEANS]
    if recovery is not None:
        codes[-1] = recovery + codes[-1]
    return codes


def test_run_figures_follow_the_known_ring(tmp_path, capsys):
    record(tmp_path, 1, high_codes([13, 13, 9, 5, 3]), HIGH_CURRENTS)
    overload.overload(tmp_path, SUPPLY, 1)
    result = figures(capsys)
    assert float(result["freq_mhz_1400mv"]) == pytest.approx(ring_mhz(12.25), rel=0.01)
    assert float(result["freq_mhz_1800mv"]) == pytest.approx(ring_mhz(12.8125), rel=0.01)
    assert float(result["freq_min_mhz"]) == pytest.approx(ring_mhz(3.25), rel=0.01)
    assert float(result["ring_ratio_max"]) == pytest.approx(12.8125 / 14, rel=0.01)
    assert float(result["mean_code_1200mv"]) == pytest.approx(11.75)
    assert float(result["code_rise_min"]) == pytest.approx(0.25)
    assert float(result["current_max_ua"]) == pytest.approx(50.0, rel=1e-3)
    assert float(result["current_ua_600mv"]) == pytest.approx(20.0, rel=1e-3)
    # 13, 13, 9 and 5 are more than a code from 3.25, so the fifth clock is the first good one
    assert result["recovery_clocks"] == "5"


@pytest.mark.parametrize("late, expected", [([3, 13, 3], 3), ([13, 3, 13, 13], 5), ([], 1)])
def test_recovery_waits_for_the_last_code_out(tmp_path, capsys, late, expected):
    record(tmp_path, 1, high_codes(late), HIGH_CURRENTS)
    overload.overload(tmp_path, SUPPLY, 1)
    assert figures(capsys)["recovery_clocks"] == str(expected)


@pytest.mark.parametrize("highest", [0, 3])
def test_current_and_rate_take_the_highest_level(tmp_path, capsys, highest):
    currents = [30e-6] * 5
    currents[highest] = 58e-6
    codes = high_codes()
    codes[highest] = steady(13.25)
    record(tmp_path, 1, codes, currents)
    overload.overload(tmp_path, SUPPLY, 1)
    result = figures(capsys)
    assert float(result["current_max_ua"]) == pytest.approx(58.0, rel=1e-3)
    assert float(result["ring_ratio_max"]) == pytest.approx(13.25 / 14, rel=0.01)


@pytest.mark.parametrize("falling", [1, 3])
def test_a_fall_of_two_counts_is_seen(tmp_path, capsys, falling):
    means = list(HIGH_MEANS)
    means[falling] = means[falling - 1] - 2 / 64
    codes = [steady(mean) for mean in means]
    record(tmp_path, 1, codes, HIGH_CURRENTS)
    overload.overload(tmp_path, SUPPLY, 1)
    assert float(figures(capsys)["code_rise_min"]) == pytest.approx(-2 / 64)


def test_a_stopped_ring_at_0v_reads_zero(tmp_path, capsys):
    means = [0.0, 3.375, 10.625, 11.5, 12.25]
    codes = [steady(mean) for mean in means]
    codes[1] = [0] * 12 + [1, 2] + codes[1]
    record(tmp_path, 0, codes, [10e-6, 20e-6, 34e-6, 36e-6, 40e-6])
    overload.overload(tmp_path, SUPPLY, 0)
    result = figures(capsys)
    assert float(result["freq_mhz_0mv"]) == 0.0
    assert float(result["freq_min_mhz"]) == 0.0
    assert result["recovery_clocks"] == "15"
    assert float(result["code_rise_min"]) == pytest.approx(0.75)


def test_a_slow_ring_at_0v_is_read_from_every_tap(tmp_path, capsys):
    # one step every fourth clock: a ring at a quarter step a clock
    codes = [[1, 0, 0, 0] * 1024] + [steady(mean) for mean in [3.375, 10.625, 11.5, 12.25]]
    record(tmp_path, 0, codes, [10e-6, 20e-6, 34e-6, 36e-6, 40e-6])
    overload.overload(tmp_path, SUPPLY, 0)
    assert float(figures(capsys)["freq_mhz_0mv"]) == pytest.approx(ring_mhz(0.25), rel=0.01)


def test_a_code_still_out_at_the_end_never_recovers(tmp_path, capsys):
    # the last clocks after the 64-clock window jump away from the settled code
    codes = high_codes()
    codes[-1] = codes[-1][:113] + [13] * 100
    record(tmp_path, 1, codes, HIGH_CURRENTS)
    overload.overload(tmp_path, SUPPLY, 1)
    assert figures(capsys)["recovery_clocks"] == "inf"


def test_a_wrong_schedule_or_record_fails(tmp_path):
    record(tmp_path, 1, high_codes(), HIGH_CURRENTS)
    with pytest.raises(MeasurementError):
        overload.overload(tmp_path, SUPPLY, 0)
    with pytest.raises(MeasurementError):
        overload.overload(tmp_path, SUPPLY, 2)
    path = tmp_path / "overload.dat"
    path.write_text(path.read_text().replace("i(vdda)", "i(vccd)"))
    with pytest.raises(MeasurementError):
        overload.overload(tmp_path, SUPPLY, 1)
    path.write_text("time v(vin_drive)\n0 0.6\n1e-9 nan\n")
    with pytest.raises(MeasurementError):
        overload.overload(tmp_path, SUPPLY, 1)
    with pytest.raises(MeasurementError):
        overload.overload(tmp_path / "missing", SUPPLY, 1)


def test_the_bench_needs_its_run(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv("SIGNOFF_OVERLOAD_RUN", raising=False)
    assert overload.main([]) == 1


def test_tap_frequency_counts_whole_periods_of_unequal_steps():
    time = np.arange(0, 3e-6, 0.05e-9)
    shares = [1.3, 0.7] * 7
    events, when, index = [], 0.1e-6, 0
    while when < time[-1]:
        events.append(when)
        when += shares[index % 14] / (14 * 5e6)
        index += 1
    taps = synthetic.taps_from_events(time, np.array(events))
    assert measure.tap_frequency(time, taps, SUPPLY / 2, 0.2e-6, 2.9e-6) == pytest.approx(5e6, rel=1e-3)
    # less than a period: the four steps seen, two of each share
    assert measure.tap_frequency(time, taps, SUPPLY / 2, 0.195e-6, 0.27e-6) == pytest.approx(5e6, rel=1e-2)
    assert measure.tap_frequency(time, taps, SUPPLY / 2, 0.2e-6, 0.2e-6 + 1e-9) == 0.0
    flat = [np.full_like(time, SUPPLY if tap % 2 else 0.0) for tap in range(7)]
    assert measure.tap_frequency(time, flat, SUPPLY / 2, 0.2e-6, 2.9e-6) == 0.0


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 1e-6, 101)
    value = 1e6 * time
    assert measure.window_mean(time, value, 0.2e-6, 0.6e-6) == pytest.approx(0.4)
    assert measure.window_mean(time, value, 0.0, 1e-6) == pytest.approx(0.5)
    with pytest.raises(MeasurementError):
        measure.window_mean(time, value, 0.5e-6, 1.2e-6)
    with pytest.raises(MeasurementError):
        measure.window_mean(time, value, 0.6e-6, 0.2e-6)


def test_recovery_clocks_known_answers():
    assert measure.recovery_clocks([0, 0, 1, 3, 3, 4, 3], 3.2) == 4
    assert measure.recovery_clocks([3, 0, 3, 3], 3.2) == 3
    assert measure.recovery_clocks([3, 4, 3], 3.2) == 1
    assert measure.recovery_clocks([3, 3, 0], 3.2) == math.inf
    # exactly one code away is back
    assert measure.recovery_clocks([5, 4, 2], 3.0) == 2
    with pytest.raises(MeasurementError):
        measure.recovery_clocks([], 3.0)


def test_a_stray_code_in_the_settled_window_is_counted(tmp_path, capsys):
    # one code two away from the settled mean, ten clocks into the 64-clock window
    codes = high_codes()
    settle_clocks = round((overload.RUNS[1][-1].start - overload.RUNS[1][-1].step) / CLOCK_PERIOD)
    codes[-1] = list(codes[-1])
    codes[-1][settle_clocks + 10] = 6
    record(tmp_path, 1, codes, HIGH_CURRENTS)
    overload.overload(tmp_path, SUPPLY, 1)
    result = figures(capsys)
    assert result["settled_strays"] == "1"
    assert int(result["recovery_clocks"]) == settle_clocks + 12


def test_a_clean_settled_window_has_no_strays(tmp_path, capsys):
    record(tmp_path, 1, high_codes([13, 13, 9, 5, 3]), HIGH_CURRENTS)
    overload.overload(tmp_path, SUPPLY, 1)
    assert figures(capsys)["settled_strays"] == "0"
