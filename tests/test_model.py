import math
import shutil

import numpy as np
import pytest

from kabru import measure, model
from kabru.measure import MeasurementError

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not on PATH")


def test_each_phase_is_entered_by_its_own_crossing():
    order = model.ring_order_by_phase()
    assert order[1] == (0, 1)
    assert order[2] == (1, -1)
    assert order[8] == (0, -1)
    assert order[0] == (6, -1)
    assert sorted(order) == sorted(measure.RING_ORDER)


def test_agreement_is_a_share_of_the_transistor_frequency():
    assert model.agreement_pct(20.6e6, 20e6) == pytest.approx(3.0)
    assert model.agreement_pct(19.4e6, 20e6) == pytest.approx(3.0)
    assert model.agreement_pct(40e6, 20e6) == pytest.approx(100.0)
    assert model.agreement_pct(0.0, 20e6) == pytest.approx(100.0)
    assert model.agreement_pct(0.0, 0.0) == 0.0
    assert model.agreement_pct(1e6, 0.0) == math.inf


def test_fit_returns_ascending_coefficients_on_the_scaled_range():
    x = model.scaled(np.linspace(0.6, 1.0, 9), 0.6, 1.0)
    assert x[0] == pytest.approx(-1.0) and x[-1] == pytest.approx(1.0)
    coefficients = model.fit(x, 3.0 + 2.0 * x - 0.5 * x ** 2, 3)
    assert coefficients == pytest.approx([3.0, 2.0, -0.5, 0.0], abs=1e-9)
    assert model.evaluate(coefficients, 0.5) == pytest.approx(3.875)


def test_schedule_steps_where_each_window_ends():
    source, windows = model.schedule([0.8, 0.9, 0.2, 0.4], model.BLOCK_SETTLE)
    assert windows[0] == pytest.approx((model.ENABLE_SETTLE, model.ENABLE_SETTLE + model.WINDOW))
    second = windows[0][1] + model.BLOCK_SETTLE
    assert windows[1] == pytest.approx((second, second + model.WINDOW))
    # below the range the ring is slow, so a step down to it settles long and its window is long
    third = windows[1][1] + model.DROP_SETTLE
    assert windows[2] == pytest.approx((third, third + model.SLOW_WINDOW))
    fourth = windows[2][1] + model.SLOW_SETTLE
    assert windows[3] == pytest.approx((fourth, fourth + model.SLOW_WINDOW))
    first = windows[0][1] * 1e6
    assert source.startswith(f"pwl(0 0.8000 {first:.4f}u 0.8000 {first + 0.001:.4f}u 0.9000")
    assert f"{windows[1][1] * 1e6:.4f}u 0.9000 {windows[1][1] * 1e6 + 0.001:.4f}u 0.2000 " in source
    assert source.endswith(f"{windows[2][1] * 1e6:.4f}u 0.2000 {windows[2][1] * 1e6 + 0.001:.4f}u 0.4000)")


def level(voltage, frequency, shares=None, supply=20e-6):
    return model.Level(voltage, frequency, shares, supply, 0.0)


def test_a_level_without_shares_takes_the_nearest():
    low, high = [0.9] * 14, [1.1] * 14
    for first, second in ((low, high), (high, low)):
        levels = [level(0.2, 1e6), level(0.5, 8e6, first), level(0.9, 30e6, second)]
        assert model.with_shares(levels)[0].shares == first
        levels = [level(0.5, 8e6, first), level(0.9, 30e6, second), level(1.4, 40e6)]
        assert model.with_shares(levels)[2].shares == second
    with pytest.raises(MeasurementError):
        model.with_shares([level(0.0, 0.0), level(0.2, 0.0)])


def straight_levels():
    """Block-run levels of a ring at 10 + 40 (vin - 0.6) MHz inside the range, stopped at 0 V."""
    levels = [level(voltage, 10e6 + 40e6 * (voltage - 0.6), [1.0] * 14, 20e-6 + 10e-6 * voltage)
              for voltage in (0.6, 0.7, 0.8, 0.9, 1.0)]
    levels += [level(0.0, 0.0), level(0.4, 4e6, [1.0] * 14), level(1.4, 30e6, [1.0] * 14, 60e-6)]
    return levels


def test_model_holds_fits_inside_and_points_outside():
    fitted = model.model_of(straight_levels())
    assert model.tuning(fitted, 0.8) == pytest.approx(18e6)
    assert [point.input for point in fitted.points] == [0.0, 0.4, 0.6, 1.0, 1.4]
    assert fitted.points[2].frequency == pytest.approx(10e6)
    assert fitted.points[3].frequency == pytest.approx(26e6)
    assert fitted.points[3].supply == pytest.approx(30e-6)
    assert fitted.points[0].shares == [1.0] * 14


def test_model_refuses_a_ring_stopped_inside_the_range():
    levels = straight_levels()
    levels[1] = level(0.7, 0.0, [1.0] * 14)
    with pytest.raises(MeasurementError):
        model.model_of(levels)
    with pytest.raises(MeasurementError):
        model.model_of(levels[2:])


def parameters(path, frequency_fit, shares=None, trim=1, diffusion=0.0, points=None):
    shares = shares or [1.0] * measure.PHASES
    points = points or [(0.0, 0.0), (0.3, 2e6), (0.6, 12e6), (1.0, 28e6), (1.4, 40e6)]
    lines = [
        f"trim_code {trim}",
        "vin_range 0.6 1.0",
        "frequency_fit " + " ".join(str(value) for value in frequency_fit),
        "supply_fit 25e-6 0 0",
    ]
    lines += [f"share_fit {phase} {share} 0 0" for phase, share in enumerate(shares)]
    lines += [f"point {voltage} {frequency} 30e-6 " + " ".join(["1"] * 14) for voltage, frequency in points]
    lines += [f"diffusion {diffusion}", "aperture 1e-11", "seed 1"]
    path.write_text("\n".join(lines) + "\n")
    return path


@needs_icarus
def test_model_runs_at_the_frequency_of_its_equations(tmp_path):
    binary = model.compile_bench(tmp_path, model.SOURCES)

    # 0.9 V is x = 0.5 on the range: 20 + 0.5 * 8 MHz
    path = parameters(tmp_path / "linear.params", [20e6, 8e6, 0, 0])
    figures = model.record(tmp_path, binary, path, 1, tmp_path / "linear_codes.txt", 0.9, clocks=2048)
    assert figures["model_frequency_hz"] == pytest.approx(24e6, rel=2e-3)
    assert figures["model_current_ua"] == pytest.approx(25.0)
    codes = np.loadtxt(tmp_path / "linear_codes.txt")
    assert np.mean(codes) == pytest.approx(14 * 24e6 / 50e6, rel=2e-3)

    # outside the range, straight lines between the points, held beyond the last
    for voltage, expected in ((0.45, 7e6), (0.15, 1e6), (1.2, 34e6), (1.8, 40e6)):
        figures = model.record(tmp_path, binary, path, 1, tmp_path / "outside_codes.txt", voltage, clocks=1024)
        assert figures["model_frequency_hz"] == pytest.approx(expected, rel=5e-3)
        assert figures["model_current_ua"] == pytest.approx(30.0)

    # unequal steps move the taps, not the frequency
    shares = [1.3, 0.7] * 7
    path = parameters(tmp_path / "steps.params", [20e6, 8e6, 0, 0], shares)
    figures = model.record(tmp_path, binary, path, 1, tmp_path / "steps_codes.txt", 0.9, clocks=2048)
    assert figures["model_frequency_hz"] == pytest.approx(24e6, rel=2e-3)


@needs_icarus
def test_model_stops_and_restarts_with_its_input(tmp_path):
    binary = model.compile_bench(tmp_path, model.SOURCES)
    path = parameters(tmp_path / "linear.params", [20e6, 8e6, 0, 0])
    figures = model.record(tmp_path, binary, path, 1, tmp_path / "stopped_codes.txt", 0.0, clocks=512)
    assert figures["model_frequency_hz"] == 0.0

    # A sine from -0.2 to 0.8 V stops the ring for part of each cycle. The mean
    # frequency is the tuning curve's mean over the sine, so the ring must restart
    # every cycle and follow a slow ring's input within its steps.
    clocks, cycles = 4096, 8
    figures = model.record(tmp_path, binary, path, 1, tmp_path / "sine_codes.txt", 0.3, 0.5, cycles, clocks)
    voltage = 0.3 + 0.5 * np.sin(np.linspace(0, 2 * np.pi, 100001))
    table = [(0.0, 0.0), (0.3, 2e6), (0.6, 12e6)]
    expected = np.where(voltage >= 0.6, 20e6 + 8e6 * model.scaled(voltage, 0.6, 1.0),
                        np.interp(voltage, *zip(*table)))
    assert figures["model_frequency_hz"] == pytest.approx(np.mean(expected), rel=5e-3)


@needs_icarus
def test_model_refuses_a_trim_it_was_not_fitted_at(tmp_path):
    binary = model.compile_bench(tmp_path, model.SOURCES)
    path = parameters(tmp_path / "trim.params", [20e6, 0, 0, 0], trim=2)
    with pytest.raises(MeasurementError):
        model.record(tmp_path, binary, path, 1, tmp_path / "codes.txt", 0.8, clocks=256)


@needs_icarus
def test_model_fails_on_a_garbled_parameter_file(tmp_path):
    binary = model.compile_bench(tmp_path, model.SOURCES)
    path = tmp_path / "garbled.params"
    path.write_text("trim_code 1\nfrequency_fit 2e7 x\n")
    with pytest.raises(MeasurementError):
        model.record(tmp_path, binary, path, 1, tmp_path / "codes.txt", 0.8, clocks=256)
    with pytest.raises(MeasurementError):
        model.record(tmp_path, binary, tmp_path / "missing.params", 1, tmp_path / "codes.txt", 0.8, clocks=256)
    path = parameters(tmp_path / "falling.params", [20e6, 0, 0, 0], points=[(0.4, 1e6), (0.2, 2e6)])
    with pytest.raises(MeasurementError):
        model.record(tmp_path, binary, path, 1, tmp_path / "codes.txt", 0.8, clocks=256)
    path.write_text(path.read_text().replace("point 0.2 2000000.0 30e-6 1 1", "point 0.2 2000000.0 30e-6 1 x"))
    with pytest.raises(MeasurementError):
        model.record(tmp_path, binary, path, 1, tmp_path / "codes.txt", 0.8, clocks=256)


@needs_icarus
def test_parameter_file_carries_the_fitted_model(tmp_path):
    binary = model.compile_bench(tmp_path, model.SOURCES)
    path = tmp_path / "fitted.params"
    path.write_text(model.parameter_lines(1, model.model_of(straight_levels()), 0.0))
    for voltage, expected in ((0.8, 18e6), (0.2, 2e6), (1.2, 28e6)):
        figures = model.record(tmp_path, binary, path, 1, tmp_path / "codes.txt", voltage, clocks=1024)
        assert figures["model_frequency_hz"] == pytest.approx(expected, rel=5e-3)


def test_budget_takes_out_only_the_terms_named():
    text = "frequency_fit 5 6 7 8\nshare_fit 3 0.9 0.1 0.2\npoint 0.3 1e6 2e-5 0.9 1.1\ndiffusion 2e-13\nseed 1\n"
    assert model.without(text, ("bow",)) == \
        "frequency_fit 5 6 0 0\nshare_fit 3 0.9 0.1 0.2\npoint 0.3 1e6 2e-5 0.9 1.1\ndiffusion 2e-13\nseed 1\n"
    assert model.without(text, ("steps", "noise")) == \
        "frequency_fit 5 6 7 8\nshare_fit 3 1 0 0\npoint 0.3 1e6 2e-5 1 1\ndiffusion 0\nseed 1\n"
    assert model.without(text, ()) == text
