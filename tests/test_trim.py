import json

import pytest

from kabru import trim
from kabru.measure import MeasurementError


def test_choose_centres_the_codes():
    codes = {0: [3.0, 5, 7, 9, 11.0], 1: [3.5, 5.5, 7.5, 9.5, 11.5], 2: [4.0, 6, 8, 10, 12.0], 3: [4.5, 6.5, 8.5, 10.5, 12.6]}
    # midpoints 7.0, 7.5, 8.0 and 8.55 against a centre of 6.0
    assert trim.choose(codes) == 0
    reversed_codes = {3 - key: value for key, value in codes.items()}
    assert trim.choose(reversed_codes) == 3


def test_choose_prefers_codes_inside_the_bounds():
    codes = {0: [0.8, 3, 6, 9, 11.2], 1: [1.2, 3.5, 6.5, 9.5, 10.9]}
    # code 0 is nearer the centre but leaves the bounds at 0.6 V
    assert trim.choose(codes) == 1
    assert trim.choose({1: codes[0], 0: codes[1]}) == 0


def test_write_makes_the_table(tmp_path, monkeypatch):
    monkeypatch.setattr(trim, "ROOT", tmp_path)
    (tmp_path / "trim").mkdir()
    for corner, code in (("tt", 2), ("ss_cold", 3), ("ff_hot", 0), ("ff_hot_1v62", 1), ("ss_cold_1v98", 2)):
        folder = tmp_path / "runs" / corner
        folder.mkdir(parents=True)
        (folder / "trim.json").write_text(json.dumps({"corner": corner, "trim": code, "codes": {}}))
    trim.write(tmp_path / "runs")
    table = (tmp_path / "trim/codes.spice").read_text()
    assert (".param trim_code = {corner_index == 1 ? 3 : corner_index == 2 ? 0 : corner_index == 3 ? 1"
            " : corner_index == 4 ? 2 : 2}") in table


def test_write_needs_every_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(trim, "ROOT", tmp_path)
    folder = tmp_path / "runs" / "tt"
    folder.mkdir(parents=True)
    (folder / "trim.json").write_text(json.dumps({"corner": "tt", "trim": 1, "codes": {}}))
    with pytest.raises(MeasurementError):
        trim.write(tmp_path / "runs")


def test_mean_codes_from_the_ring_frequency(tmp_path):
    import numpy as np
    from tests import synthetic
    time = np.arange(0, trim.FIRST + len(trim.INPUTS) * trim.PERIOD, 0.05e-9)
    rates = np.array([10e6, 15e6, 20e6, 25e6, 30e6])
    index = np.clip(((time - trim.FIRST) // trim.PERIOD).astype(int), 0, 4)
    phase = np.cumsum(rates[index]) * (time[1] - time[0])
    synthetic.write(tmp_path / "trim.dat", {"time": time, "v(tap0)": np.where(phase % 1 < 0.5, 1.8, 0.0)})
    codes = trim.mean_codes(tmp_path / "trim.dat", 1.8)
    assert codes == pytest.approx([2.8, 4.2, 5.6, 7.0, 8.4], rel=0.02)


CODES_LINE = ".param trim_code = {corner_index == 1 ? 3 : corner_index == 2 ? 0 : corner_index == 3 ? 2 : 1}\n"


def test_recorded_trim_reads_each_corner_and_the_default(tmp_path):
    path = tmp_path / "codes.spice"
    path.write_text("* generated\n" + CODES_LINE)
    assert [trim.recorded_code(index, path) for index in range(5)] == [1, 3, 0, 2, 1]


def test_recorded_trim_fails_on_a_garbled_table(tmp_path):
    path = tmp_path / "codes.spice"
    path.write_text(".param trim_code = {corner_index ? 3}\n")
    with pytest.raises(MeasurementError):
        trim.recorded_code(0, path)
    with pytest.raises(MeasurementError):
        trim.recorded_code(0, tmp_path / "missing.spice")


def test_recorded_codes_match_the_committed_table():
    text = (trim.ROOT / "trim/codes.spice").read_text()
    stated = dict(pair.split() for pair in text.splitlines()[1].split(": ", 1)[1].split(", "))
    assert {name: trim.recorded_code(index) for name, index in trim.CORNERS.items()} == \
        {name: int(code) for name, code in stated.items()}
