"""The tuning bow split block by block, from the record that benches/dev/bow.sp writes.

    python3 -m kabru.bow     post of the bow bench (benches/dev/bow.toml, make bow)

At each of the tuning bench's nine inputs: the transconductor's output current igm, the
ring's starving current I_b read by a unit copy of the vbn diode, the ring rail vring and
the ring frequency. Each bow is the largest deviation from the least-squares line as a
share of the line's span (measure.nonlinearity_pct), and its sign is that of the middle
input's deviation: positive where the curve is concave, above its line in the middle.
"""

import os
import sys
from pathlib import Path

import numpy as np

from kabru import measure
from kabru.measure import MeasurementError
from kabru.post import TAP_NAMES, TUNING_FIRST, TUNING_INPUTS, TUNING_PERIOD, TUNING_SETTLE, check_input, windows

NAMES = ["time", "v(vin_drive)"] + TAP_NAMES + ["i(vmeter)", "i(vread)", "v(vring)"]


def signed_bow_pct(x, y):
    """nonlinearity_pct with the sign of the middle point's deviation from the line."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    size = measure.nonlinearity_pct(x, y)
    slope, intercept = np.polyfit(x, y, 1)
    middle = len(x) // 2
    return size if y[middle] >= slope * x[middle] + intercept else -size


def levels(folder, supply):
    """Input, igm, I_b, vring and ring frequency at each tuning input."""
    columns = measure.read_wrdata(folder / "bow.dat", NAMES)
    time = columns["time"]
    taps = [columns[name] for name in TAP_NAMES]
    rows = []
    for level, window in zip(TUNING_INPUTS, windows(TUNING_FIRST, TUNING_PERIOD, TUNING_SETTLE, len(TUNING_INPUTS))):
        check_input(columns, "v(vin_drive)", window, level)
        rows.append((level,
                     measure.window_mean(time, columns["i(vmeter)"], *window),
                     -measure.window_mean(time, columns["i(vread)"], *window),
                     measure.window_mean(time, columns["v(vring)"], *window),
                     measure.tap_frequency(time, taps, supply / 2, *window)))
    return np.array(rows)


def bow(folder, supply):
    rows = levels(folder, supply)
    vin, igm, bias, rail, frequency = rows.T
    if np.any(frequency <= 0) or np.any(bias <= 0):
        raise MeasurementError("the ring or its bias current stopped inside the range")
    for level, values in zip(vin, rows):
        name = f"{round(level * 1000)}mv"
        print(f"igm_ua_{name} = {values[1] * 1e6:.4f}")
        print(f"ib_ua_{name} = {values[2] * 1e6:.4f}")
        print(f"vring_v_{name} = {values[3]:.4f}")
        print(f"freq_mhz_{name} = {values[4] / 1e6:.4f}")
    print(f"gm_bow_pct = {signed_bow_pct(vin, igm):.4f}")
    print(f"bias_bow_pct = {signed_bow_pct(igm, bias):.4f}")
    print(f"ring_bow_pct = {signed_bow_pct(bias, frequency):.4f}")
    print(f"rail_bow_pct = {signed_bow_pct(bias, rail):.4f}")
    print(f"total_bow_pct = {signed_bow_pct(vin, frequency):.4f}")
    print(f"rail_mv_per_ua = {1e-3 * np.polyfit(bias, rail, 1)[0]:.3f}")


def main(arguments):
    return measure.run_post(arguments, __doc__, lambda: bow(Path(os.environ["SIGNOFF_DIR"]),
                                                            float(os.environ["SIGNOFF_VDD"])))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
