"""Self-checking bench of the samplers and phase decoder, driven by the real-number model.

    python3 -m kabru.logic                           command bench: prints failures, checked_codes and latency_clocks
    python3 -m kabru.logic activity NETLIST VCD      the bench on a gate netlist at mid-scale, recording VCD
"""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

from kabru import reset
from kabru.measure import MeasurementError
from kabru.model import ROOT, compile_bench, parameters_trim_code, run_bench

BENCH = ROOT / "benches/kabru_logic_tb.sv"
MODEL = ROOT / "rtl/kabru_model.sv"
DECODER = ROOT / "rtl/kabru_decoder.sv"
PARAMETERS = ROOT / "tests/cases/model_tt.params"
CLOCKS = 4400

# Edges reach the samplers up to 1.5 ns either side of their nominal time, far
# wider than a flip-flop's window, so that many states are caught mid-edge and
# neighbouring edges at the top of the range arrive out of order.
APERTURE_S = 1.5e-9

# activity record: 40 us at 50 MHz
ACTIVITY_CLOCKS = 2000

FIGURES = ["checked_codes", "failures", "mid_edge_clocks", "bubble_states", "highest_advance",
           "latency_clocks", "next_lag_misses"]
ACTIVITY_FIGURES = ["recorded_clocks", "checked_codes", "failures"]


def arguments(clocks):
    return [f"+model={PARAMETERS}", f"+trim={parameters_trim_code(PARAMETERS)}", f"+clocks={clocks}",
            f"+aperture={APERTURE_S:.3e}"]


def bench(folder, decoder=DECODER):
    binary = compile_bench(folder, [BENCH, MODEL, decoder])
    return run_bench(folder, binary, arguments(CLOCKS), "logic", FIGURES)


def report(figures, names):
    for name in names:
        print(f"{name} = {figures[name]:.0f}")


def compile_netlist_bench(folder, netlist):
    """Icarus build of the bench around a gate netlist, with the kit's functional cell models."""
    if not Path(netlist).is_file():
        raise MeasurementError(f"no netlist {netlist}")
    binary = folder / "activity.vvp"
    sources = [BENCH, MODEL, Path(netlist), *reset.cell_models()]
    run = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", *reset.GATE_DEFINES, "-s", "kabru_logic_tb",
                          "-o", str(binary), *map(str, sources)], cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not binary.exists():
        raise MeasurementError(f"iverilog failed, see {folder / 'iverilog.log'}")
    return binary


def activity(netlist, vcd, folder):
    """Figures of the bench on a gate netlist at mid-scale, whose decoder nets go to vcd."""
    folder.mkdir(parents=True, exist_ok=True)
    vcd = Path(vcd).resolve()
    vcd.unlink(missing_ok=True)
    binary = compile_netlist_bench(folder, netlist)
    figures = run_bench(folder, binary, arguments(ACTIVITY_CLOCKS) + [f"+vcd={vcd}"], "activity", ACTIVITY_FIGURES)
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise MeasurementError(f"the activity run wrote no {vcd}")
    if figures["recorded_clocks"] != ACTIVITY_CLOCKS:
        raise MeasurementError(f"{figures['recorded_clocks']:.0f} clocks recorded, not {ACTIVITY_CLOCKS}")
    return figures


def main(arguments):
    try:
        if arguments and arguments[0] == "activity" and len(arguments) == 3:
            vcd = Path(arguments[2])
            report(activity(Path(arguments[1]), vcd, vcd.parent / f"{vcd.stem}_run"), ACTIVITY_FIGURES)
        elif arguments:
            print(__doc__, file=sys.stderr)
            return 2
        elif "SIGNOFF_DIR" in os.environ:
            report(bench(Path(os.environ["SIGNOFF_DIR"])), FIGURES)
        else:
            with tempfile.TemporaryDirectory(dir=ROOT / "build") as folder:
                report(bench(Path(folder)), FIGURES)
    except (OSError, MeasurementError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
