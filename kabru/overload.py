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
from kabru.post import CLOCKS, CODE_NAMES, READ_DELAY, TAP_NAMES, check_input, clock_edges

# An input level of a run: its input (None for the supply), the time of its step,
# its measurement window, whether it belongs to the rising sweep from 0.6 V to vdda,
# and whether it is a return to the range after an overload.
Level = namedtuple("Level", ["input", "step", "start", "stop", "sweep", "returning"])

# schedules of the two runs, in step with the deck's pwl sources
RUNS = {
    0: [
        Level(0.0, 1.4e-6, 2.5e-6, 4.0e-6, False, False),
        Level(0.6, 4.0e-6, 5.0e-6, 6.3e-6, True, True),
        Level(0.8, 6.3e-6, 6.6e-6, 7.9e-6, True, False),
        Level(1.0, 7.9e-6, 8.2e-6, 9.5e-6, True, False),
        Level(1.1, 9.5e-6, 9.8e-6, 11.1e-6, True, False),
        Level(1.2, 11.1e-6, 11.4e-6, 12.7e-6, True, False),
    ],
    1: [
        Level(1.2, 0.0, 1.4e-6, 2.7e-6, True, False),
        Level(1.4, 2.7e-6, 3.0e-6, 4.3e-6, True, False),
        Level(1.6, 4.3e-6, 4.6e-6, 5.9e-6, True, False),
        Level(None, 5.9e-6, 6.2e-6, 7.5e-6, True, False),
        Level(0.6, 7.5e-6, 8.5e-6, 9.8e-6, False, True),
    ],
}

NAMES = ["time", "v(vin_drive)", "v(clk)", "i(vdda)"] + TAP_NAMES + CODE_NAMES


def level_figures(columns, edges, level, supply):
    """Ring frequency, 64-clock mean code and analog current of one level."""
    time = columns["time"]
    window = (level.start, level.stop)
    check_input(columns, "v(vin_drive)", window, supply if level.input is None else level.input)
    taps = [columns[name] for name in TAP_NAMES]
    shown = edges[edges >= level.start][:CLOCKS]
    if len(shown) < CLOCKS or shown[-1] + READ_DELAY > level.stop:
        raise MeasurementError(f"fewer than {CLOCKS} clocks in {window}")
    codes = measure.sample_code(time, [columns[name] for name in CODE_NAMES], supply / 2, shown + READ_DELAY)
    return {
        "frequency": measure.tap_frequency(time, taps, supply / 2, *window),
        "mean_code": float(np.mean(codes)),
        "current": -measure.window_mean(time, columns["i(vdda)"], *window),
    }


def recovery(columns, edges, level, settled, supply):
    """Clocks after a return to the range until the code stays within one code of settled."""
    shown = edges[(edges > level.step) & (edges + READ_DELAY <= level.stop)]
    codes = measure.sample_code(columns["time"], [columns[name] for name in CODE_NAMES], supply / 2,
                                shown + READ_DELAY)
    return measure.recovery_clocks(codes, settled)


def overload(folder, supply, run):
    if run not in RUNS:
        raise MeasurementError(f"no overload run {run}")
    levels = RUNS[run]
    columns = measure.read_wrdata(folder / "overload.dat", NAMES)
    edges = clock_edges(columns, supply)
    figures = [level_figures(columns, edges, level, supply) for level in levels]

    for level, values in zip(levels, figures):
        name = f"{round(1000 * (supply if level.input is None else level.input))}mv"
        print(f"freq_mhz_{name} = {values['frequency'] / 1e6:.4f}")
        print(f"mean_code_{name} = {values['mean_code']:.4f}")
        print(f"current_ua_{name} = {1e6 * values['current']:.3f}")

    sweep = [values["mean_code"] for level, values in zip(levels, figures) if level.sweep]
    returns = [recovery(columns, edges, level, values["mean_code"], supply)
               for level, values in zip(levels, figures) if level.returning]
    frequencies = [values["frequency"] for values in figures]
    print(f"freq_min_mhz = {min(frequencies) / 1e6:.4f}")
    print(f"ring_ratio_max = {max(frequencies) / measure.SAMPLE_RATE:.5f}")
    print(f"code_rise_min = {np.min(np.diff(sweep)):.6f}")
    print(f"recovery_clocks = {max(returns)}")
    print(f"current_max_ua = {1e6 * max(values['current'] for values in figures):.3f}")


def main(arguments):
    if arguments:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        supply = float(os.environ["SIGNOFF_VDD"])
        run = int(float(os.environ["SIGNOFF_OVERLOAD_RUN"]))
        overload(folder, supply, run)
    except (KeyError, ValueError) as error:
        print(f"missing or bad environment: {error}", file=sys.stderr)
        return 1
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
