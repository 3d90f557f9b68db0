import math

import numpy as np
import pytest

from kabru import flipflop
from kabru.measure import MeasurementError

TAU = 45e-12
NOMINAL = 230e-12
CLOCK = 3.1e-9


def distances():
    return 1e-10 / 1.778279410038923 ** np.arange(33)


def delays(distance, tau=TAU):
    # the nominal delay beyond 1 ps, the log law inside it
    return NOMINAL + tau * np.log(np.maximum(1e-12 / distance, 1.0))


def write(path, distance, delay, resolution=10e-9, clock=CLOCK):
    lines = ["fine_s distance_s clock_s output_s resolution_s"]
    lines += [f"{-1e-16 - d:.6e} {d:.6e} {clock:.6e} {clock + t:.9e} {resolution:.6e}" for d, t in zip(distance, delay)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_tau_and_window(tmp_path, monkeypatch, capsys):
    distance = distances()
    write(tmp_path / "flipflop.dat", distance, delays(distance))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flipflop.main([]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["tau_ps"]) == pytest.approx(45.0, rel=1e-3)
    # delay = NOMINAL - tau ln(d) + tau ln(1 ps) near the balance point, so T0 = 2 ps
    assert float(figures["window_ps"]) == pytest.approx(2.0, rel=1e-3)
    assert float(figures["nominal_delay_ps"]) == pytest.approx(230.0, abs=0.01)
    assert float(figures["resolution_ns"]) == 10.0
    expected = (10e-9 / TAU - math.log(2e-12 * 50e6 * 90e6)) / math.log(10)
    assert float(figures["mtbf_log10_s"]) == pytest.approx(expected, abs=0.05)
    assert float(figures["decoder_mtbf_log10_s"]) == pytest.approx(expected - math.log10(7), abs=0.05)


def test_fit_tells_tau_apart():
    distance = distances()
    slow, _, _ = flipflop.fit(distance, delays(distance, 2 * TAU))
    fast, _, _ = flipflop.fit(distance, delays(distance, TAU))
    assert slow == pytest.approx(2 * fast, rel=1e-3)


def test_mtbf_known_answer():
    # exp(20) / (10 ps x 50 MHz x 90 MHz)
    assert flipflop.log10_mtbf(1e-9, 50e-12, 10e-12, 50e6, 90e6) == pytest.approx((20 - math.log(45e3)) / math.log(10))


def test_mtbf_grows_with_resolution_time():
    short = flipflop.log10_mtbf(1e-9, 50e-12, 10e-12, 50e6, 90e6)
    long = flipflop.log10_mtbf(2e-9, 50e-12, 10e-12, 50e6, 90e6)
    assert long - short == pytest.approx(20 / math.log(10))


def test_flattened_sweep_refused():
    # a sweep whose near points stop growing has lost the balance point
    distance = distances()
    delay = delays(distance)
    delay[distance < 1e-15] = delay[distance >= 1e-15][-1]
    with pytest.raises(MeasurementError, match="logarithmic"):
        flipflop.fit(distance, delay)


def test_too_few_near_points_refused():
    distance = distances()[:12]
    with pytest.raises(MeasurementError, match="fewer than"):
        flipflop.fit(distance, delays(distance))


def test_failed_measure_refused(tmp_path):
    distance = distances()
    delay = delays(distance)
    path = write(tmp_path / "flipflop.dat", distance, delay)
    text = path.read_text().splitlines()
    fields = text[20].split()
    fields[3] = "0"
    text[20] = " ".join(fields)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(MeasurementError, match="not measured"):
        flipflop.read_sweep(path)


def test_unsorted_distances_refused(tmp_path):
    distance = distances()[::-1]
    with pytest.raises(MeasurementError, match="decreasing"):
        flipflop.read_sweep(write(tmp_path / "flipflop.dat", distance, delays(distance)))


def test_wrong_columns_refused(tmp_path):
    distance = distances()
    path = write(tmp_path / "flipflop.dat", distance, delays(distance))
    path.write_text(path.read_text().replace("resolution_s", "slack_s"))
    with pytest.raises(MeasurementError, match="columns"):
        flipflop.read_sweep(path)


def test_missing_sweep_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flipflop.main([]) == 1


def test_usage():
    assert flipflop.main(["extra"]) == 2
