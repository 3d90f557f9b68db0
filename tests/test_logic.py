import os
import subprocess
from pathlib import Path

import pytest

from kabru import logic
from kabru.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def gate_netlist(tmp_path_factory):
    liberty = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    netlist = tmp_path_factory.mktemp("gates") / "kabru_decoder_gates.v"
    script = (
        f"read_slang {logic.DECODER}; synth -top kabru_decoder; dfflibmap -liberty {liberty}; "
        f"abc -liberty {liberty}; hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; "
        f"opt_clean; write_verilog -noattr {netlist}"
    )
    synthesis = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, env=dict(os.environ, TMPDIR="/tmp"))
    assert synthesis.returncode == 0, synthesis.stdout + synthesis.stderr
    return netlist


# latency, measured from the codes

def test_rtl_latency_is_one_clock(tmp_path):
    figures = logic.bench(tmp_path)
    assert figures["failures"] == 0
    assert figures["checked_codes"] >= 4096
    assert figures["latency_clocks"] == 1
    assert figures["next_lag_misses"] > 10


def test_two_ranks_measured_as_two_clocks(tmp_path):
    figures = logic.bench(tmp_path, CASES / "decoder_two_ranks.sv")
    assert figures["latency_clocks"] == 2
    assert figures["failures"] > 10


def test_broken_decoder_fails(tmp_path):
    broken = tmp_path / "kabru_decoder.sv"
    broken.write_text("module kabru_decoder (input logic clk;\nendmodule\n")
    with pytest.raises(MeasurementError, match="iverilog"):
        logic.bench(tmp_path, broken)


# activity record on a gate netlist

def test_activity_record(tmp_path, gate_netlist):
    vcd = tmp_path / "activity.vcd"
    figures = logic.activity(gate_netlist, vcd, tmp_path / "run")
    assert figures["recorded_clocks"] == logic.ACTIVITY_CLOCKS
    assert figures["failures"] == 0
    assert figures["checked_codes"] > logic.ACTIVITY_CLOCKS
    text = vcd.read_text()
    assert "$scope module decoder $end" in text
    assert "sky130_fd_sc_hd__dfxtp_1" in gate_netlist.read_text()
    # cell pins are in the record, one scope below the decoder
    assert text.count("$scope module") > 20


def test_activity_without_netlist(tmp_path):
    with pytest.raises(MeasurementError, match="no netlist"):
        logic.activity(tmp_path / "missing.v", tmp_path / "activity.vcd", tmp_path / "run")


def test_activity_without_cell_models(tmp_path, monkeypatch, gate_netlist):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MeasurementError, match="cell models"):
        logic.activity(gate_netlist, tmp_path / "activity.vcd", tmp_path / "run")


def test_usage():
    assert logic.main(["activity", "only_one.v"]) == 2
    assert logic.main(["other"]) == 2


def test_command_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 0" in lines
    assert "latency_clocks = 1" in lines
    assert [line.split(" = ")[0] for line in lines] == logic.FIGURES
