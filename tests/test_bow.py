import numpy as np
import pytest

from kabru import bow, measure, post
from kabru.measure import MeasurementError
from tests import synthetic
from tests.synthetic import SUPPLY

INPUTS = np.array(post.TUNING_INPUTS)


def bent(x, bend):
    """A line over x with a parabola of height bend (share of span) at the middle."""
    share = (x - x[0]) / (x[-1] - x[0])
    return share + bend * 4 * share * (1 - share)


def record(folder, igm, bias, rail, frequency):
    """A bow record: each quantity held at each tuning input, the ring at frequency."""
    stop = post.TUNING_FIRST + len(INPUTS) * post.TUNING_PERIOD
    time = np.arange(0, stop, 0.1e-9)
    steps = post.TUNING_FIRST + post.TUNING_PERIOD * np.arange(1, len(INPUTS))
    level = np.searchsorted(steps, time, side="left")
    rate = np.array(frequency)[level]
    events = synthetic.ring_event_times(lambda t: 1 / (measure.PHASES * rate[min(int(t / 0.1e-9), len(rate) - 1)]),
                                        10e-9, stop)
    taps = synthetic.taps_from_events(time, events)
    columns = {"time": time, "v(vin_drive)": INPUTS[level]}
    columns.update({name: tap for name, tap in zip(post.TAP_NAMES, taps)})
    columns.update({"i(vmeter)": np.array(igm)[level], "i(vread)": -np.array(bias)[level],
                    "v(vring)": np.array(rail)[level]})
    synthetic.write(folder / "bow.dat", columns)


def figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


@pytest.mark.parametrize("bend", [0.02, -0.02])
def test_each_block_bow_and_its_sign(tmp_path, capsys, bend):
    igm = 3e-6 + 3e-6 * bent(INPUTS, bend)
    bias = 1e-6 + 2e-6 * (igm - igm[0]) / (igm[-1] - igm[0])
    frequency = 9e6 + 27e6 * bent(bias, -2 * bend)
    rail = 1.25 + 0.02e6 * bias
    record(tmp_path, igm, bias, rail, frequency)
    bow.bow(tmp_path, SUPPLY)
    result = figures(capsys)
    expected = measure.nonlinearity_pct(INPUTS, igm)
    assert float(result["gm_bow_pct"]) == pytest.approx(np.sign(bend) * expected, rel=0.02)
    assert float(result["bias_bow_pct"]) == pytest.approx(0.0, abs=0.01)
    assert float(result["ring_bow_pct"]) == pytest.approx(-np.sign(bend) * measure.nonlinearity_pct(bias, frequency),
                                                          rel=0.05)
    # 0.02 V per uA of I_b is 20 mV/uA
    assert float(result["rail_mv_per_ua"]) == pytest.approx(20.0, rel=1e-3)
    assert float(result["ib_ua_600mv"]) == pytest.approx(1.0, rel=1e-3)


def test_a_stopped_ring_or_missing_column_fails(tmp_path):
    igm = 3e-6 + 3e-6 * bent(INPUTS, 0.0)
    bias = 1e-6 + 2e-6 * bent(INPUTS, 0.0)
    record(tmp_path, igm, bias, np.full(9, 1.3), 9e6 + 27e6 * bent(INPUTS, 0.0))
    path = tmp_path / "bow.dat"
    path.write_text(path.read_text().replace("v(vring)", "v(vrail)"))
    with pytest.raises(MeasurementError):
        bow.bow(tmp_path, SUPPLY)
    record(tmp_path, igm, -bias, np.full(9, 1.3), 9e6 + 27e6 * bent(INPUTS, 0.0))
    with pytest.raises(MeasurementError):
        bow.bow(tmp_path, SUPPLY)
