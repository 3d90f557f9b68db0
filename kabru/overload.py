"""Figures of the overload bench, from the waveforms that benches/overload.sp writes.

    python3 -m kabru.overload     post command of the bench, in $SIGNOFF_DIR
"""

import os
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from kabru import measure
from kabru.measure import MeasurementError
from kabru.post import READ_DELAY, TAP_NAMES, check_input, shown_codes, window_codes

# An input level of a run: its input (None for the supply), the time of its step,
# its measurement window, whether it belongs to the rising sweep from 0.6 V to vdda,
# and whether it is a return to the range after an overload.
Level = namedtuple("Level", ["input", "step", "start", "stop", "sweep", "returning"])

# schedules of the two runs, in step with the deck's pwl sources
RUNS = {
    0: [
        Level(0.0, 1.4e-6, 2.3e-6, 3.6e-6, False, False),
        Level(0.6, 3.6e-6, 4.6e-6, 5.9e-6, True, True),
        Level(1.0, 5.9e-6, 6.2e-6, 7.5e-6, True, False),
        Level(1.1, 7.5e-6, 7.8e-6, 9.1e-6, True, False),
        Level(1.2, 9.1e-6, 9.4e-6, 10.7e-6, True, False),
    ],
    1: [
        Level(1.2, 0.0, 1.8e-6, 3.1e-6, True, False),
        Level(1.4, 3.1e-6, 3.4e-6, 4.7e-6, True, False),
        Level(1.6, 4.7e-6, 5.0e-6, 6.3e-6, True, False),
        Level(None, 6.3e-6, 6.6e-6, 7.9e-6, True, False),
        Level(0.6, 7.9e-6, 8.9e-6, 10.2e-6, False, True),
    ],
}

NAMES = ["time", "v(vin_drive)", "v(clk)", "i(vdda)"] + TAP_NAMES


def level_figures(columns, edges, codes, level, supply):
    """Ring frequency, 64-clock codes and their mean, and analog current of one level."""
    time = columns["time"]
    window = (level.start, level.stop)
    check_input(columns, "v(vin_drive)", window, supply if level.input is None else level.input)
    taps = [columns[name] for name in TAP_NAMES]
    shown = window_codes(edges, codes, window)
    return {
        "frequency": measure.tap_frequency(time, taps, supply / 2, *window),
        "codes": shown,
        "mean_code": float(np.mean(shown)),
        "current": -measure.window_mean(time, columns["i(vdda)"], *window),
    }


def recovery(edges, codes, level, settled):
    """Clocks after a return to the range until the code stays within one code of settled."""
    after = (edges > level.step) & (edges + READ_DELAY <= level.stop)
    return measure.recovery_clocks(codes[after], settled)


def overload(folder, supply, run):
    if run not in RUNS:
        raise MeasurementError(f"no overload run {run}")
    levels = RUNS[run]
    columns = measure.read_wrdata(folder / "overload.dat", NAMES)
    edges, codes = shown_codes(columns, supply)
    figures = [level_figures(columns, edges, codes, level, supply) for level in levels]

    for level, values in zip(levels, figures):
        name = f"{round(1000 * (supply if level.input is None else level.input))}mv"
        print(f"freq_mhz_{name} = {values['frequency'] / 1e6:.4f}")
        print(f"mean_code_{name} = {values['mean_code']:.4f}")
        print(f"current_ua_{name} = {1e6 * values['current']:.3f}")

    sweep = [values["mean_code"] for level, values in zip(levels, figures) if level.sweep]
    returns = [recovery(edges, codes, level, values["mean_code"])
               for level, values in zip(levels, figures) if level.returning]
    # codes of the settled window itself that lie more than one code from its mean: where
    # there are any, the recovery count runs on past the return
    strays = [int(np.count_nonzero(np.abs(values["codes"] - values["mean_code"]) > 1))
              for level, values in zip(levels, figures) if level.returning]
    frequencies = [values["frequency"] for values in figures]
    print(f"freq_min_mhz = {min(frequencies) / 1e6:.4f}")
    print(f"ring_ratio_max = {max(frequencies) / measure.SAMPLE_RATE:.5f}")
    print(f"code_rise_min = {np.min(np.diff(sweep)):.6f}")
    print(f"recovery_clocks = {max(returns)}")
    print(f"settled_strays = {max(strays)}")
    print(f"current_max_ua = {1e6 * max(values['current'] for values in figures):.3f}")


def main(arguments):
    return measure.run_post(arguments, __doc__, lambda: overload(
        Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
        int(float(os.environ["SIGNOFF_OVERLOAD_RUN"]))))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
