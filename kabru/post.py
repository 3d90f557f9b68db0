"""Figures of the transistor benches, from the waveforms that each deck writes."""

import os
import sys
from pathlib import Path

import numpy as np

from kabru import measure
from kabru.measure import MeasurementError

TAP_NAMES = [f"v(tap{index})" for index in range(measure.TAPS)]

# input schedules, in step with the decks' pwl sources
TUNING_INPUTS = [0.6 + 0.05 * step for step in range(9)]
TUNING_FIRST, TUNING_PERIOD, TUNING_SETTLE = 1.5e-6, 1.0e-6, 0.25e-6
QUANTIZER_INPUTS = [0.6 + 0.1 * step for step in range(5)]
QUANTIZER_FIRST, QUANTIZER_PERIOD, QUANTIZER_SETTLE = 1.5e-6, 1.6e-6, 0.3e-6
CLOCKS = 64
CODE_NAMES = [f"v(code{bit})" for bit in range(4)]

# one register after the samplers: the code shown after clock edge m is the
# phase advance between edges m - 2 and m - 1
LATENCY = 1
READ_DELAY = 10e-9
TRACKING_START = 1.6e-6
TRACKING_CLOCKS = 256

# the final ring frequency is read over the end of the start-up record
STARTUP_TAIL = 1.0e-6

# steps of the tuning deck that time the input clip: (time, from, to), and the spans
# averaged before and after each
CLIP_STEPS = [(9.5e-6, 0.95, 1.0), (10.5e-6, 1.0, 1.05)]
CLIP_BEFORE, CLIP_AFTER = 50e-9, (150e-9, 200e-9)

# the pushing deck runs one core at each end of the supply range
PUSHING_LOW, PUSHING_HIGH = 1.62, 1.98
PUSHING_WINDOW = (1.8e-6, 2.8e-6)


def windows(first, period, settle, count):
    """Measurement window of each input step: it starts settle after the step."""
    return [(first + step * period + settle, first + (step + 1) * period) for step in range(count)]


def check_input(columns, name, window, expected):
    inside = (columns["time"] >= window[0]) & (columns["time"] < window[1])
    value = columns[name][inside]
    if len(value) == 0 or np.max(np.abs(value - expected)) > 1e-3:
        raise MeasurementError(f"{name} is not {expected:.3f} V in {window}")


def tuning(folder, supply):
    columns = measure.read_wrdata(folder / "tuning.dat",
                                  ["time", "v(vin_drive)", "v(tap0)", "v(xbench.vin)", "v(xbench.xcore.vclip)"])
    frequencies = []
    for level, window in zip(TUNING_INPUTS, windows(TUNING_FIRST, TUNING_PERIOD, TUNING_SETTLE, len(TUNING_INPUTS))):
        check_input(columns, "v(vin_drive)", window, level)
        frequencies.append(measure.frequency(columns["time"], columns["v(tap0)"], supply / 2, *window))
    frequencies = np.array(frequencies)
    for level, value in zip(TUNING_INPUTS, frequencies):
        print(f"freq_mhz_{round(level * 1000)}mv = {value / 1e6:.4f}")
    print(f"gain_mhz_per_v = {np.polyfit(TUNING_INPUTS, frequencies, 1)[0] / 1e6:.3f}")
    print(f"nonlinearity_pct = {measure.nonlinearity_pct(TUNING_INPUTS, frequencies):.4f}")
    clip(columns)


def phase(folder, supply):
    columns = measure.read_wrdata(folder / "phase.dat", ["time"] + TAP_NAMES)
    time = columns["time"]
    fractions = measure.phase_steps(time, [columns[name] for name in TAP_NAMES], supply / 2, time[0], time[-1])
    for tap, direction in measure.RING_ORDER:
        print(f"step_tap{tap}_{'rise' if direction > 0 else 'fall'} = {fractions[(tap, direction)]:.4f}")
    print(f"step_error_max = {measure.step_error_max(fractions):.4f}")


def startup(folder, supply):
    columns = measure.read_wrdata(folder / "startup.dat", ["time", "v(en)"] + TAP_NAMES)
    enable = measure.crossings(columns["time"], columns["v(en)"], supply / 2, 1)
    if len(enable) != 1:
        raise MeasurementError(f"enable rises {len(enable)} times, not once")
    taps = [columns[name] for name in TAP_NAMES]
    print(f"swing_time_us = {1e6 * measure.swing_time(columns['time'], taps, enable[0], supply):.4f}")
    settled = measure.settle_time(columns["time"], columns["v(tap0)"], supply / 2, enable[0], STARTUP_TAIL)
    print(f"settle_time_us = {1e6 * settled:.4f}")


def clock_edges(columns, supply):
    return measure.crossings(columns["time"], columns["v(clk)"], supply / 2, 1)


def shown_codes(columns, supply):
    """Clock edges from the third on, and the code the decoder shows after each.

    The codes come from the restorer outputs sampled at the clock's crossings of half
    supply through the decoder's map (measure.decoded_codes); the tracking bench runs
    the decoder RTL itself against the same taps.
    """
    edges = clock_edges(columns, supply)
    taps = [columns[name] for name in TAP_NAMES]
    return edges[2:], measure.decoded_codes(columns["time"], taps, supply / 2, edges)


def window_codes(edges, codes, window):
    """The first CLOCKS codes shown after the edges inside window; the last edge's code, shown
    READ_DELAY after it, must fall inside the window too."""
    inside = np.nonzero(edges >= window[0])[0][:CLOCKS]
    if len(inside) < CLOCKS or edges[inside[-1]] + READ_DELAY > window[1]:
        raise MeasurementError(f"fewer than {CLOCKS} clocks in {window}")
    return codes[inside]


def quantizer(folder, supply):
    names = ["time", "v(vin_drive)", "v(clk)"] + TAP_NAMES
    columns = measure.read_wrdata(folder / "quantizer.dat", names)
    time = columns["time"]
    edges, codes = shown_codes(columns, supply)
    means, ratios = [], []
    for level, window in zip(QUANTIZER_INPUTS, windows(QUANTIZER_FIRST, QUANTIZER_PERIOD, QUANTIZER_SETTLE, len(QUANTIZER_INPUTS))):
        check_input(columns, "v(vin_drive)", window, level)
        means.append(float(np.mean(window_codes(edges, codes, window))))
        ratios.append(measure.frequency(time, columns["v(tap0)"], supply / 2, *window) / measure.SAMPLE_RATE)
    for level, mean, ratio in zip(QUANTIZER_INPUTS, means, ratios):
        print(f"mean_code_{round(level * 1000)}mv = {mean:.4f}")
        print(f"ring_ratio_{round(level * 1000)}mv = {ratio:.4f}")
    print(f"code_rise_min = {np.min(np.diff(means)):.6f}")
    print(f"code_span = {means[-1] - means[0]:.4f}")
    print(f"ring_ratio_max = {max(ratios):.5f}")


def tracking(folder, supply):
    names = ["time", "v(clk)"] + TAP_NAMES + CODE_NAMES
    columns = measure.read_wrdata(folder / "tracking.dat", names)
    time = columns["time"]
    edges = clock_edges(columns, supply)
    first = np.searchsorted(edges, TRACKING_START)
    shown = edges[first:first + TRACKING_CLOCKS]
    if len(shown) < TRACKING_CLOCKS or shown[-1] + READ_DELAY > time[-1]:
        raise MeasurementError(f"fewer than {TRACKING_CLOCKS} clocks after {TRACKING_START} s")

    codes = measure.sample_code(time, [columns[name] for name in CODE_NAMES], supply / 2, shown + READ_DELAY)
    intervals = edges[first - LATENCY - 1:first - LATENCY + TRACKING_CLOCKS]
    phase_advances = measure.advances(time, [columns[name] for name in TAP_NAMES], supply / 2, intervals)
    errors = np.abs(codes - phase_advances)
    print(f"clocks = {len(codes)}")
    print(f"code_min = {codes.min()}")
    print(f"code_max = {codes.max()}")
    print(f"clocks_in_error = {np.count_nonzero(errors)}")
    print(f"code_error_max = {measure.code_error_max(codes, phase_advances)}")


def bleed(folder, supply):
    columns = measure.read_wrdata(folder / "bleed.dat", ["v(vin_drive)", "ir", "ib"])
    vin = columns["v(vin_drive)"]
    if len(vin) != 9 or abs(vin[0] - 0.6) > 1e-6 or abs(vin[-1] - 1.0) > 1e-6:
        raise MeasurementError("the sweep is not nine inputs from 0.6 to 1.0 V")
    # I_b less I_R is the offset, flat when the bleed copy cancels the bleed at every input
    error = columns["ib"] - columns["ir"]
    print(f"ir_0v6_ua = {1e6 * columns['ir'][0]:.4f}")
    print(f"ib_0v6_ua = {1e6 * columns['ib'][0]:.4f}")
    print(f"error_bow_pct = {measure.bow_share_pct(vin, error, columns['ib']):.4f}")


def pushing(folder, supply):
    names = ["time", "v(tap0_low)", "v(tap0_high)"]
    columns = measure.read_wrdata(folder / "pushing.dat", names)
    time = columns["time"]
    low = measure.frequency(time, columns["v(tap0_low)"], PUSHING_LOW / 2, *PUSHING_WINDOW)
    high = measure.frequency(time, columns["v(tap0_high)"], PUSHING_HIGH / 2, *PUSHING_WINDOW)
    print(f"freq_mhz_1v62 = {low / 1e6:.4f}")
    print(f"freq_mhz_1v98 = {high / 1e6:.4f}")
    print(f"pushing_pct = {measure.change_pct(low, high):.4f}")


def step_delay(time, driven, follower, step, before, after):
    """Delay from driven to follower at the half-way point of a step at step, and the
    follower's settled change over the driven one's. before is the span averaged ahead of
    the step and after the (start, stop) span averaged after it, both from step."""
    def settled(value, start, stop):
        return measure.window_mean(time, value, step + start, step + stop)

    halfway = []
    for value in (driven, follower):
        low, high = settled(value, -before, 0.0), settled(value, *after)
        if abs(high - low) < 1e-3:
            raise MeasurementError(f"no step at {step} s")
        direction = 1 if high > low else -1
        times = measure.crossings(time, value, (low + high) / 2, direction)
        # a step drawn as a jump may cross on the sample at the step itself
        times = times[(times > step - 1e-9) & (times < step + after[0])]
        if len(times) == 0:
            raise MeasurementError(f"no half-way crossing after {step} s")
        halfway.append((times[0], high - low))
    (driven_time, driven_change), (follower_time, follower_change) = halfway
    return follower_time - driven_time, follower_change / driven_change


def clip(columns):
    """Delay and gain of the input clip at each of CLIP_STEPS, from vin_drive, the core's vin
    pin and vclip; prints them and the longest delay."""
    delays = []
    for step, _, level in CLIP_STEPS:
        check_input(columns, "v(vin_drive)", (step + CLIP_AFTER[0], step + CLIP_AFTER[1]), level)
        delay, gain = step_delay(columns["time"], columns["v(xbench.vin)"], columns["v(xbench.xcore.vclip)"],
                                 step, CLIP_BEFORE, CLIP_AFTER)
        print(f"clip_delay_ns_{round(level * 1000)}mv = {1e9 * delay:.4f}")
        print(f"clip_gain_{round(level * 1000)}mv = {gain:.4f}")
        delays.append(delay)
    print(f"clip_delay_ns_max = {1e9 * max(delays):.4f}")


BENCHES = {"bleed": bleed, "pushing": pushing, "quantizer": quantizer, "tracking": tracking, "tuning": tuning, "phase": phase, "startup": startup}


def main(arguments):
    usage = f"usage: python3 -m kabru.post {{{','.join(BENCHES)}}}"
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(usage, file=sys.stderr)
        return 2
    return measure.run_post([], usage, lambda: BENCHES[arguments[0]](Path(os.environ["SIGNOFF_DIR"]),
                                                                     float(os.environ["SIGNOFF_VDD"])))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
