"""Metastability of the sampling flip-flop, from the offset sweep that benches/dev/flipflop.sp writes.

    python3 -m kabru.flipflop    post of the flipflop bench: tau, the window T0 and the samplers' MTBF
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from kabru import measure
from kabru.measure import MeasurementError

NAMES = ["fine_s", "distance_s", "clock_s", "output_s", "resolution_s"]

# The fit starts well inside the aperture, where the delay grows as the log of
# the distance. At ss_cold that holds only within about 1 fs of the balance point.
FIT_START_S = 1e-15
FIT_POINTS_MIN = 8

# each fitted point must lie within this share of tau of the line, or the sweep has left the log law
RESIDUAL_MAX = 0.1

# rising and falling edges of the fastest ring tap, 45 MHz at most
TAP_TOGGLE_RATE = 2 * 45e6
SAMPLERS = 7


def read_sweep(path):
    """Distances to the balance point (s), decreasing, and the clock-to-output delay at each."""
    header, data = measure.read_table(path)
    if header != NAMES:
        raise MeasurementError(f"{path}: columns {header}, expected {NAMES}")
    distance, clock, output, resolution = data[:, 1], data[:, 2], data[:, 3], data[:, 4]
    if np.any(clock <= 0) or np.any(output <= 0):
        raise MeasurementError(f"{path}: a clock or output crossing was not measured")
    if np.any(distance <= 0) or np.any(np.diff(distance) >= 0):
        raise MeasurementError(f"{path}: distances are not positive and decreasing")
    delay = output - clock
    if np.any(delay <= 0):
        raise MeasurementError(f"{path}: the output moves before the clock")
    if np.any(resolution != resolution[0]) or resolution[0] <= 0:
        raise MeasurementError(f"{path}: the resolution time is not one positive value")
    return distance, delay, float(resolution[0])


def fit(distance, delay):
    """tau and t0 (s) of delay = t0 - tau ln(distance), over the points nearer than FIT_START_S."""
    inside = distance <= FIT_START_S
    if np.count_nonzero(inside) < FIT_POINTS_MIN:
        raise MeasurementError(f"{np.count_nonzero(inside)} points nearer than {FIT_START_S} s, fewer than {FIT_POINTS_MIN}")
    logarithm = np.log(distance[inside])
    slope, intercept = np.polyfit(logarithm, delay[inside], 1)
    residual = float(np.max(np.abs(delay[inside] - (intercept + slope * logarithm))))
    if slope >= 0:
        raise MeasurementError("the delay does not grow towards the balance point")
    if residual > RESIDUAL_MAX * -slope:
        raise MeasurementError(f"a point lies {residual * 1e12:.2f} ps off the fitted line, so the delay is not logarithmic")
    return -slope, intercept, residual


def window(tau, t0, nominal):
    """T0 (s): data edges within T0 exp(-t_r / tau) of the balance point are still unresolved t_r after the nominal delay."""
    return 2.0 * math.exp((t0 - nominal) / tau)


def log10_mtbf(resolution, tau, window_s, clock_rate, data_rate):
    """log10 of MTBF = exp(t_r / tau) / (T0 f_clk f_data), in seconds."""
    if not (tau > 0 and window_s > 0 and clock_rate > 0 and data_rate > 0):
        raise MeasurementError("tau, the window and both rates must be positive")
    return (resolution / tau - math.log(window_s * clock_rate * data_rate)) / math.log(10)


def post(folder):
    distance, delay, resolution = read_sweep(folder / "flipflop.dat")
    nominal = float(delay[0])
    tau, t0, residual = fit(distance, delay)
    window_s = window(tau, t0, nominal)
    sampler = log10_mtbf(resolution, tau, window_s, measure.SAMPLE_RATE, TAP_TOGGLE_RATE)
    print(f"nominal_delay_ps = {nominal * 1e12:.2f}")
    print(f"tau_ps = {tau * 1e12:.3f}")
    print(f"window_ps = {window_s * 1e12:.4g}")
    print(f"fit_points = {np.count_nonzero(distance <= FIT_START_S)}")
    print(f"fit_residual_ps = {residual * 1e12:.3f}")
    print(f"resolution_ns = {resolution * 1e9:.4f}")
    print(f"mtbf_log10_s = {sampler:.1f}")
    print(f"decoder_mtbf_log10_s = {sampler - math.log10(SAMPLERS):.1f}")


def main(arguments):
    return measure.run_post(arguments, __doc__, lambda: post(Path(os.environ["SIGNOFF_DIR"])))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
