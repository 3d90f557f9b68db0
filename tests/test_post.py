import numpy as np
import pytest
from scipy.signal import lfilter

from kabru import measure, post
from kabru.measure import MeasurementError
from tests import synthetic
from tests.synthetic import SUPPLY


def staircase(time, levels, first, period):
    index = np.clip(((time - first) // period).astype(int), 0, len(levels) - 1)
    return np.array(levels)[index]


def lagged(time, value, lag, tau=1e-9):
    """value through a first-order lag of tau, then delayed by lag."""
    share = (time[1] - time[0]) / tau
    filtered, _ = lfilter([share], [1, share - 1], value, zi=[(1 - share) * value[0]])
    return np.interp(time - lag, time, filtered)


def tuning_file(folder, bow_at=None, clip_lag=0.5e-9, clip_gain=0.98):
    """A tuning record: a ring at known frequencies at each input, and the two clip steps
    at the end, where the core's vin pin follows the input through 1 ns and vclip follows
    the pin clip_lag later with its changes scaled by clip_gain."""
    stop = post.CLIP_STEPS[-1][0] + post.CLIP_AFTER[1] + 10e-9
    time = np.arange(0, stop, 0.05e-9)
    frequencies = [10e6 + 40e6 * (level - 0.6) for level in post.TUNING_INPUTS]
    if bow_at is not None:
        frequencies[bow_at] += 0.3e6
    inputs = post.TUNING_INPUTS + [post.CLIP_STEPS[-1][2]]
    steps = post.TUNING_FIRST + post.TUNING_PERIOD * np.arange(1, len(inputs))
    level = np.searchsorted(steps, time, side="left")
    vin = np.array(inputs)[level]
    rate = np.array(frequencies + [frequencies[-1]])[level]
    phase = np.cumsum(rate) * (time[1] - time[0])
    tap = np.where(phase % 1 < 0.5, SUPPLY, 0.0)
    pin = lagged(time, vin, 0.0)
    clip = inputs[0] - 0.02 + clip_gain * (lagged(time, vin, clip_lag) - inputs[0])
    synthetic.write(folder / "tuning.dat", {"time": time, "v(vin_drive)": vin, "v(tap0)": tap,
                                            "v(xbench.vin)": pin, "v(xbench.xcore.vclip)": clip})
    return frequencies


@pytest.mark.parametrize("bow_at", [2, 6])
def test_tuning_reports_the_bow(tmp_path, capsys, bow_at):
    frequencies = tuning_file(tmp_path, bow_at)
    post.tuning(tmp_path, SUPPLY)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = measure.nonlinearity_pct(post.TUNING_INPUTS, frequencies)
    assert float(figures["nonlinearity_pct"]) == pytest.approx(expected, rel=0.05)
    assert float(figures["freq_mhz_600mv"]) == pytest.approx(10.0, rel=2e-3)
    assert float(figures["freq_mhz_1000mv"]) == pytest.approx(26.0, rel=2e-3)


def test_tuning_refuses_a_wrong_schedule(tmp_path):
    tuning_file(tmp_path)
    path = tmp_path / "tuning.dat"
    text = path.read_text().replace("v(vin_drive)", "v(spare)")
    path.write_text(text)
    with pytest.raises(MeasurementError):
        post.tuning(tmp_path, SUPPLY)


def quantized_record(time, events, clock, codes_from_phase):
    taps = synthetic.taps_from_events(time, events)
    edges = np.arange(clock / 2, time[-1], clock)
    phase_at = np.searchsorted(events, edges - 1e-15)
    codes = codes_from_phase(phase_at)
    bits = []
    for bit in range(4):
        levels = ((codes >> bit) & 1) * SUPPLY
        bits.append(np.concatenate(([0.0], levels))[np.searchsorted(edges, time, side="right")])
    return taps, edges, bits


def test_tracking_finds_a_code_off_by_two(tmp_path, capsys):
    time = np.arange(0, 7e-6, 0.05e-9)
    events = synthetic.ring_event_times(lambda t: 2.6e-9 + 1.0e-9 * np.sin(2 * np.pi * 1e5 * t), 0.3e-6, 7e-6)
    clock = 20e-9
    wrong = {}

    def codes(phase_at):
        # shown after edge m: the advance from edge m - 2 to edge m - 1
        advance = np.diff(phase_at, prepend=phase_at[0])
        shown = np.concatenate(([0], advance[:-1]))
        wrong["index"] = len(shown) // 2
        shown[wrong["index"]] += 2
        return shown

    taps, edges, bits = quantized_record(time, events, clock, codes)
    columns = {"time": time, "v(clk)": synthetic.clock(time, edges)}
    columns.update({f"v(tap{index})": tap for index, tap in enumerate(taps)})
    columns.update({f"v(code{bit})": value for bit, value in enumerate(bits)})
    synthetic.write(tmp_path / "tracking.dat", columns)
    post.tracking(tmp_path, SUPPLY)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures["code_error_max"] == "2"
    assert figures["clocks_in_error"] == "1"
    assert int(figures["code_max"]) > int(figures["code_min"])


def test_startup_time_from_enable(tmp_path, capsys):
    time = np.arange(0, 3e-6, 0.1e-9)
    events = synthetic.ring_event_times(lambda t: 5e-9, 0.7e-6, 3e-6)
    taps = synthetic.taps_from_events(time, events)
    enable = np.where(time > 0.2e-6, SUPPLY, 0.0)
    columns = {"time": time, "v(en)": enable}
    columns.update({f"v(tap{index})": tap for index, tap in enumerate(taps)})
    synthetic.write(tmp_path / "startup.dat", columns)
    post.startup(tmp_path, SUPPLY)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # tap6 completes its first swing 6 steps after the first event
    assert float(figures["swing_time_us"]) == pytest.approx(0.5 + 0.03 + 0.0001, abs=0.002)
    # a steady ring is settled at the end of its first whole period, 14 steps after its first rise
    assert float(figures["settle_time_us"]) == pytest.approx(0.5 + 0.07, abs=0.002)


def test_missing_record_fails(tmp_path):
    for bench in post.BENCHES.values():
        with pytest.raises(MeasurementError):
            bench(tmp_path, SUPPLY)


@pytest.mark.parametrize("start", [0.3e-6, 0.3e-6 + 7.5e-9])
def test_phase_names_steps_by_their_opening_edge(tmp_path, capsys, start):
    time = np.arange(0, 1.4e-6, 0.05e-9)
    lengths = [3e-9] * 14
    lengths[10] = 4.5e-9
    lengths[3] = 1.5e-9
    events = 0.1e-6 + np.cumsum([0.0] + [lengths[index % 14] for index in range(400)])
    events = events[events < 1.4e-6]
    taps = synthetic.taps_from_events(time, events)
    keep = time >= start
    columns = {"time": time[keep]}
    columns.update({f"v(tap{index})": tap[keep] for index, tap in enumerate(taps)})
    synthetic.write(tmp_path / "phase.dat", columns)
    post.phase(tmp_path, SUPPLY)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # the first event is tap0 rising, so step 10 opens on tap3 rising and step 3 on tap3 falling
    assert float(figures["step_tap3_rise"]) == pytest.approx(1.5, abs=0.01)
    assert float(figures["step_tap3_fall"]) == pytest.approx(0.5, abs=0.01)
    assert float(figures["step_error_max"]) == pytest.approx(0.5, abs=0.01)



@pytest.mark.parametrize("sign", [1, -1])
def test_bleed_reports_the_error_bow(tmp_path, capsys, sign):
    vin = np.linspace(0.6, 1.0, 9)
    ir = 0.8e-6 + 10e-6 * (vin - 0.6)
    # a 0.02 uA bow in I_b less I_R on a 4 uA span of I_b: 0.5% peak, about 0.33% from the best line
    ib = ir + 0.2e-6 + sign * 0.02e-6 * ((vin - 0.8) / 0.2) ** 2
    synthetic.write(tmp_path / "bleed.dat", {"v-sweep": vin, "v(vin_drive)": vin, "ir": ir, "ib": ib})
    post.bleed(tmp_path, SUPPLY)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = 100 * measure.line_deviation(vin, ib - ir)[0] / measure.line_deviation(vin, ib)[1]
    assert float(figures["error_bow_pct"]) == pytest.approx(expected, rel=1e-3)
    assert 0.2 < float(figures["error_bow_pct"]) < 0.4
    assert float(figures["ib_0v6_ua"]) == pytest.approx(1.0 + sign * 0.02, rel=1e-3)


def test_bleed_refuses_a_short_sweep(tmp_path):
    vin = np.linspace(0.6, 0.9, 7)
    synthetic.write(tmp_path / "bleed.dat", {"v-sweep": vin, "v(vin_drive)": vin, "ir": vin, "ib": vin})
    with pytest.raises(MeasurementError):
        post.bleed(tmp_path, SUPPLY)


def pushing_file(folder, low, high):
    time = np.arange(0, 2.6e-6, 0.05e-9)
    columns = {"time": time}
    for name, rate in (("v(tap0_low)", low), ("v(tap0_high)", high)):
        columns[name] = np.where((time * rate) % 1 < 0.5, 1.62 if "low" in name else 1.98, 0.0)
    synthetic.write(folder / "pushing.dat", columns)


@pytest.mark.parametrize("low,high", [(30e6, 33e6), (33e6, 30e6)])
def test_pushing_is_the_change_over_the_lower_frequency(tmp_path, capsys, low, high):
    pushing_file(tmp_path, low, high)
    post.pushing(tmp_path, SUPPLY)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["pushing_pct"]) == pytest.approx(10.0, rel=2e-3)
    assert float(figures["freq_mhz_1v62"]) == pytest.approx(low / 1e6, rel=1e-3)


def test_pushing_fails_on_a_stopped_ring(tmp_path):
    pushing_file(tmp_path, 30e6, 0.0)
    with pytest.raises(MeasurementError):
        post.pushing(tmp_path, SUPPLY)


def quantizer_file(folder, means):
    """A quantizer record whose ring advances a steady pattern of each level's mean code."""
    edges = 10.25e-9 + 20e-9 * np.arange(476)
    time = np.arange(0, 9.52e-6, 0.1e-9)
    steps = [post.QUANTIZER_FIRST + post.QUANTIZER_PERIOD * k for k in range(1, 5)]
    advances = []
    for edge in edges[:-1]:
        mean = means[np.searchsorted(steps, edge)]
        low = int(np.floor(mean))
        advances.append(low + 1 if len(advances) % 8 < round((mean - low) * 8) else low)
    taps = synthetic.taps_for_advances(time, edges, advances)
    columns = {"time": time, "v(vin_drive)": staircase(time, post.QUANTIZER_INPUTS, post.QUANTIZER_FIRST, post.QUANTIZER_PERIOD),
               "v(clk)": synthetic.clock(time, edges)}
    columns.update({f"v(tap{index})": tap for index, tap in enumerate(taps)})
    synthetic.write(folder / "quantizer.dat", columns)


@pytest.mark.parametrize("means, span, rise", [
    ([2.5, 4.25, 6.0, 7.75, 9.5], 7.0, 1.75),
    ([2.5, 4.25, 4.0, 7.75, 9.5], 7.0, -0.25),
])
def test_quantizer_means_come_from_the_decoded_taps(tmp_path, capsys, means, span, rise):
    quantizer_file(tmp_path, means)
    post.quantizer(tmp_path, SUPPLY)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["mean_code_600mv"]) == pytest.approx(means[0])
    assert float(figures["code_span"]) == pytest.approx(span)
    assert float(figures["code_rise_min"]) == pytest.approx(rise)
    assert float(figures["ring_ratio_max"]) == pytest.approx(9.5 / 14, rel=0.01)


def test_quantizer_refuses_a_record_without_its_taps(tmp_path):
    quantizer_file(tmp_path, [2.5, 4.25, 6.0, 7.75, 9.5])
    path = tmp_path / "quantizer.dat"
    path.write_text(path.read_text().replace("v(tap6)", "v(code0)"))
    with pytest.raises(MeasurementError):
        post.quantizer(tmp_path, SUPPLY)


@pytest.mark.parametrize("lag, gain", [(0.5e-9, 0.9), (2e-9, 1.0), (-0.3e-9, 1.0)])
def test_clip_delay_and_gain_of_a_known_follower(tmp_path, capsys, lag, gain):
    tuning_file(tmp_path, clip_lag=lag, clip_gain=gain)
    post.tuning(tmp_path, SUPPLY)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["clip_delay_ns_1000mv"]) == pytest.approx(lag * 1e9, abs=0.02)
    assert float(figures["clip_delay_ns_1050mv"]) == pytest.approx(lag * 1e9, abs=0.02)
    assert float(figures["clip_gain_1050mv"]) == pytest.approx(gain, rel=0.01)
    assert float(figures["clip_delay_ns_max"]) == pytest.approx(lag * 1e9, abs=0.02)


@pytest.mark.parametrize("lags", [(0.3e-9, 0.8e-9), (0.8e-9, 0.3e-9)])
def test_clip_takes_the_longer_delay(capsys, lags):
    time = np.arange(9.4e-6, 10.71e-6, 0.05e-9)
    columns = {"time": time}
    drive, follower = np.full_like(time, 0.95), np.full_like(time, 0.95)
    for (step, low, high), lag in zip(post.CLIP_STEPS, lags):
        drive = np.where(time > step, high, drive)
        follower = np.where(time > step + lag, high, follower)
    columns.update({"v(vin_drive)": drive, "v(xbench.vin)": drive, "v(xbench.xcore.vclip)": follower})
    post.clip(columns)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["clip_delay_ns_1000mv"]) == pytest.approx(lags[0] * 1e9, abs=0.03)
    assert float(figures["clip_delay_ns_max"]) == pytest.approx(max(lags) * 1e9, abs=0.03)


def test_clip_refuses_a_follower_that_never_moves(tmp_path):
    tuning_file(tmp_path)
    path = tmp_path / "tuning.dat"
    header, data = measure.read_table(path)
    data[:, header.index("v(xbench.xcore.vclip)")] = 0.9
    synthetic.write(path, dict(zip(header, data.T)))
    with pytest.raises(MeasurementError):
        post.tuning(tmp_path, SUPPLY)
