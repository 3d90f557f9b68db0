"""Real-number model of KABRU-PHASE, with its parameters from block runs at one corner.

    python3 -m kabru.model                 command bench: block runs, model parameters, SNDR record
    python3 -m kabru.model sweep FOLDER    SNDR against amplitude from the parameters in FOLDER
    python3 -m kabru.model budget FOLDER   SNDR with each error term of those parameters taken out
    python3 -m kabru.model case FOLDER     copies the parameters in FOLDER to the logic bench's case
"""

import os
import re
import subprocess
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kabru import decks, jitter, measure, sndr, trim
from kabru.measure import MeasurementError
from kabru.post import check_input

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches/kabru_model_tb.sv", ROOT / "rtl/kabru_model.sv", ROOT / "rtl/kabru_decoder.sv"]
TAP_NAMES = [f"v(tap{index})" for index in range(measure.TAPS)]

# the input range of the smooth fits, and the block runs' inputs (None is the supply)
VIN_LOW, VIN_HIGH = 0.6, 1.0
BLOCK_RUNS = {
    "block_high": [0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.5, None],
    "block_low": [0.6, 0.0, 0.3, 0.4, 0.5],
}

# the whole core at the locked row's input, the range ends and one input on each side of
# the range, in the order of its run
AGREEMENT_INPUT = 0.8
CORE_INPUTS = [0.6, 0.8, 1.0, 1.4, 0.3]
CHECK_INPUTS = [level for level in CORE_INPUTS if level != AGREEMENT_INPUT]

# The first input is held through enable and each later one steps in where the last
# window ends. Below the range the ring may run near 1 MHz, and a window there holds a
# whole period. After a step down to such an input the ring rail is discharged by the
# ring's own small current alone, which takes about a microsecond.
STEP = "0.5n"
ENABLE_SETTLE = 1.75e-6
BLOCK_SETTLE = 0.3e-6
CORE_SETTLE = 0.4e-6
WINDOW = 0.2e-6
SLOW_SETTLE, SLOW_WINDOW = 0.3e-6, 1.5e-6
DROP_SETTLE = 1.2e-6

# the three transistor runs go at once, and the Icarus records follow the block runs
LANES = 3

# SNDR record: -6 dBFS of the 0.4 V span; its length, cycles and band are kabru.sndr's
RECORD_AMPLITUDE = 0.1
AGREEMENT_CLOCKS = 1024
SWEEP_DBFS = [-40, -35, -30, -25, -20, -15, -10, -6, -3, 0]
FULL_SCALE_AMPLITUDE = 0.2
CASE = ROOT / "tests/cases/model_tt.params"

# the sampler resolves an edge within about 10 ps of the clock either way
# (kit flip-flop setup plus hold), an estimate
APERTURE_S = 10e-12
SEED = 1

BLOCK_DECK = """KABRU-PHASE model block run, transconductor, bias, ring and restorers over the input
.include {header}
.include {netlist}
.include {cells}

vdda vdda 0 {{vdd}}
vccd vccd 0 {{vdd}}
vtrim0 trim0 0 {trim0}
vtrim1 trim1 0 {trim1}
vin vin_drive 0 {source}
vclk clk_drive 0 pulse(0 {{vdd}} 10n 0.5n 0.5n 9.5n 20n)
ven en_drive 0 pulse(0 {{vdd}} 100n 0.5n 0.5n 1 2)

rsource vin_drive vin 2k
rclock clk_drive clk_pad 50
renable en_drive en_pad 50
xclock clk_pad 0 0 vccd vccd clk sky130_fd_sc_hd__clkbuf_4
xenable en_pad 0 0 vccd vccd en sky130_fd_sc_hd__buf_2

xgm vdda 0 vclip en ibleed igm_gm kabru_gm
vmeter igm igm_gm 0
xbias vdda 0 en trim0 trim1 igm ibleed vbp vbn vin vring vclip kabru_bias
xring vring 0 en vbp vbn ring0 ring1 ring2 ring3 ring4 ring5 ring6 kabru_ring
{restorers}

.save v(vin_drive) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) i(vdda) i(vmeter)
.tran {step} {stop}u

.control
run
set wr_singlescale
set wr_vecnames
wrdata {data} v(vin_drive) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) i(vdda) i(vmeter)
.endc
.end
"""

RESTORER = "xrestore{k} vdda vring 0 ring{k} tap{k} kabru_restorer\nxsample{k} clk tap{k} 0 0 vccd vccd sample{k} sky130_fd_sc_hd__dfxtp_1"

CORE_DECK = """KABRU-PHASE model agreement run, whole core at {inputs} V
.include {header}
.include {netlist}
.include {root}/spice/kabru_core.spice
.include {root}/benches/fixture.spice
.include {cells}

vdda vdda 0 {{vdd}}
vccd vccd 0 {{vdd}}
vin vin_drive 0 {source}
vclk clk_drive 0 pulse(0 {{vdd}} 10n 0.5n 0.5n 9.5n 20n)
ven en_drive 0 pulse(0 {{vdd}} 100n 0.5n 0.5n 1 2)
vtrim0 trim0 0 {trim0}
vtrim1 trim1 0 {trim1}
xbench vdda vccd vin_drive clk_drive en_drive trim0 trim1
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 clk en kabru_fixture

.save v(vin_drive) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6)
.tran {step} {stop}u

.control
run
set wr_singlescale
set wr_vecnames
wrdata {data} v(vin_drive) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6)
.endc
.end
"""

# A block-run input's measurements. Its shares are None where the window holds under two
# periods or, at the ring's top speed, where crossings of neighbouring taps swap places.
Level = namedtuple("Level", ["input", "frequency", "shares", "supply", "igm"])

# cubic and quadratics in x over the range, and the points outside it
Model = namedtuple("Model", ["frequency_fit", "supply_fit", "share_fits", "points"])


def scaled(value, low, high):
    return (2.0 * np.asarray(value, dtype=float) - low - high) / (high - low)


def fit(x, y, degree):
    """Polynomial coefficients in ascending order."""
    return list(np.polyfit(x, y, degree)[::-1])


def evaluate(coefficients, x):
    return np.polyval(coefficients[::-1], x)


def millivolts(value):
    return f"{round(value * 1000)}mv"


def ring_order_by_phase():
    """The crossing (tap, direction) that enters each phase; RING_ORDER[k] enters phase k + 1."""
    return [measure.RING_ORDER[(phase - 1) % measure.PHASES] for phase in range(measure.PHASES)]


def agreement_pct(model, transistors):
    """Model frequency against the transistor run's, as a share of the latter.

    Two stopped rings agree. A model that runs where the transistors stop gives infinity.
    """
    if transistors > 0:
        return 100.0 * abs(model - transistors) / transistors
    return 0.0 if model == 0 else float("inf")


def schedule(inputs, settle):
    """pwl source of inputs held one after another, and the measurement window of each."""
    points, windows = [f"0 {inputs[0]:.4f}"], []
    stop = 0.0
    for index, level in enumerate(inputs):
        slow = level < VIN_LOW
        if index == 0:
            start = ENABLE_SETTLE
        else:
            previous = inputs[index - 1]
            points.append(f"{stop * 1e6:.4f}u {previous:.4f} {stop * 1e6 + 0.001:.4f}u {level:.4f}")
            if slow:
                start = stop + (DROP_SETTLE if level < previous else SLOW_SETTLE)
            else:
                start = stop + settle
        stop = start + (SLOW_WINDOW if slow else WINDOW)
        windows.append((start, stop))
    return "pwl(" + " ".join(points) + ")", windows


def block_deck(context, inputs, data):
    source, windows = schedule(inputs, BLOCK_SETTLE)
    restorers = "\n".join(RESTORER.format(k=k) for k in range(measure.TAPS))
    deck = BLOCK_DECK.format(**context, source=source, restorers=restorers, step=STEP,
                             stop=round(windows[-1][1] * 1e6, 4), data=data)
    return deck, windows


def core_deck(context, inputs, data):
    source, windows = schedule(inputs, CORE_SETTLE)
    deck = CORE_DECK.format(**context, inputs=", ".join(f"{level:g}" for level in inputs), source=source,
                            step=STEP, stop=round(windows[-1][1] * 1e6, 4), data=data)
    return deck, windows


def block_levels(data, inputs, windows, supply):
    """Frequency, step shares, supply current and igm current at each input of a block run."""
    columns = measure.read_wrdata(data, ["time", "v(vin_drive)", "i(vdda)", "i(vmeter)"] + TAP_NAMES)
    time = columns["time"]
    taps = [columns[name] for name in TAP_NAMES]
    order = ring_order_by_phase()
    levels = []
    for level, window in zip(inputs, windows):
        check_input(columns, "v(vin_drive)", window, level)
        try:
            fractions = measure.phase_steps(time, taps, supply / 2, *window)
            shares = [fractions[key] for key in order]
        except MeasurementError:
            shares = None
        levels.append(Level(level, measure.tap_frequency(time, taps, supply / 2, *window), shares,
                            -measure.window_mean(time, columns["i(vdda)"], *window),
                            measure.window_mean(time, columns["i(vmeter)"], *window)))
    return levels


def core_frequencies(data, inputs, windows, supply):
    """The whole core's ring frequency at each input, from every tap."""
    columns = measure.read_wrdata(data, ["time", "v(vin_drive)"] + TAP_NAMES)
    taps = [columns[name] for name in TAP_NAMES]
    frequencies = {}
    for level, window in zip(inputs, windows):
        check_input(columns, "v(vin_drive)", window, level)
        frequencies[level] = measure.tap_frequency(columns["time"], taps, supply / 2, *window)
    return frequencies


def with_shares(levels):
    """Levels without shares of their own take those of the nearest level that has them."""
    measured = [level for level in levels if level.shares is not None]
    if not measured:
        raise MeasurementError("no block-run input gave step shares")
    return [level if level.shares is not None else
            level._replace(shares=min(measured, key=lambda other: abs(other.input - level.input)).shares)
            for level in levels]


def model_of(levels):
    """Fits inside the input range, and the measured points outside it with the fits' values at its ends."""
    levels = sorted(with_shares(levels), key=lambda level: level.input)
    inside = [level for level in levels if VIN_LOW - 1e-9 <= level.input <= VIN_HIGH + 1e-9]
    if len(inside) < 5:
        raise MeasurementError("fewer than five block-run inputs inside the range")
    if not all(level.frequency > 0 for level in inside):
        raise MeasurementError("the ring does not run at every block-run input inside the range")
    x = scaled([level.input for level in inside], VIN_LOW, VIN_HIGH)
    frequency_fit = fit(x, [level.frequency for level in inside], 3)
    supply_fit = fit(x, [level.supply for level in inside], 2)
    share_fits = [fit(x, [level.shares[phase] for level in inside], 2) for phase in range(measure.PHASES)]

    def end(voltage):
        at = scaled(voltage, VIN_LOW, VIN_HIGH)
        return Level(voltage, float(evaluate(frequency_fit, at)),
                     [float(evaluate(coefficients, at)) for coefficients in share_fits],
                     float(evaluate(supply_fit, at)), None)

    points = [level for level in levels if level.input < VIN_LOW - 1e-9]
    points += [end(VIN_LOW), end(VIN_HIGH)]
    points += [level for level in levels if level.input > VIN_HIGH + 1e-9]
    return Model(frequency_fit, supply_fit, share_fits, points)


def tuning(model, voltage):
    """The model's frequency at an input inside the range, from its fit."""
    return float(evaluate(model.frequency_fit, scaled(voltage, VIN_LOW, VIN_HIGH)))


def parameter_lines(trim_code, model, diffusion):
    def values(numbers):
        return " ".join(f"{value:.8e}" for value in numbers)

    lines = [
        f"trim_code {trim_code}",
        f"vin_range {VIN_LOW:.6g} {VIN_HIGH:.6g}",
        "frequency_fit " + values(model.frequency_fit),
        "supply_fit " + values(model.supply_fit),
    ]
    lines += [f"share_fit {phase} " + values(coefficients) for phase, coefficients in enumerate(model.share_fits)]
    lines += [f"point {point.input:.6g} " + values([point.frequency, point.supply] + list(point.shares))
              for point in model.points]
    lines += [f"diffusion {diffusion:.6e}", f"aperture {APERTURE_S:.6e}", f"seed {SEED}"]
    return "\n".join(lines) + "\n"


def parameters_trim_code(path):
    """The trim code that a model parameter file was made for."""
    found = re.search(r"^trim_code (\d)$", measure.read_text(path), re.MULTILINE)
    if not found:
        raise MeasurementError(f"{path}: no trim_code line")
    return int(found.group(1))


def compile_bench(folder, sources):
    """Icarus build of a model bench in folder."""
    binary = folder / "bench.vvp"
    run = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in sources],
                         cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not binary.exists():
        raise MeasurementError("iverilog failed, see iverilog.log")
    return binary


def run_bench(folder, binary, arguments, name, required):
    """Figures that a model bench prints; a failed run or a missing figure raises."""
    run = subprocess.run(["vvp", "-n", str(binary), *arguments], cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(run.stdout + run.stderr)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE))
    missing = [figure for figure in required if figure not in figures]
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr or missing:
        raise MeasurementError(f"the {name} run failed or printed no {', '.join(missing) or 'figures'}, see {log.name}")
    return {name: float(value) for name, value in figures.items()}


def record(folder, binary, parameters, trim_code, codes, offset, amplitude=0.0, cycles=0, clocks=sndr.RECORD):
    """One model record of codes at a sine input, with the model's mean frequency and current."""
    arguments = [f"+model={parameters}", f"+codes={codes}", f"+trim={trim_code}", f"+offset={offset}",
                 f"+amplitude={amplitude}", f"+cycles={cycles}", f"+clocks={clocks}"]
    return run_bench(folder, binary, arguments, Path(codes).stem, ["model_frequency_hz", "model_current_ua"])


def bench():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    code = trim.recorded_code(int(os.environ["SIGNOFF_CORNER_INDEX"]))
    context = {
        "header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"], "root": ROOT,
        "cells": decks.cells(), "trim0": supply * (code % 2), "trim1": supply * (code // 2),
    }

    # block runs over the whole input, and the whole core as a separate transistor run
    runs = {}
    for name, inputs in BLOCK_RUNS.items():
        inputs = [supply if level is None else level for level in inputs]
        deck, windows = block_deck(context, inputs, folder / f"{name}.dat")
        runs[name] = (deck, inputs, windows)
    deck, core_windows = core_deck(context, CORE_INPUTS, folder / "core.dat")
    runs["core"] = (deck, CORE_INPUTS, core_windows)

    with ThreadPoolExecutor(max_workers=LANES) as pool:
        started = {name: pool.submit(decks.simulate, folder, deck, name) for name, (deck, _, _) in runs.items()}
        levels = []
        for name in BLOCK_RUNS:
            started[name].result()
            levels += block_levels(folder / f"{name}.dat", *runs[name][1:], supply)
        model = model_of(levels)

        # white frequency noise at the agreement input
        frequency_mid = tuning(model, AGREEMENT_INPUT)
        gain = (tuning(model, AGREEMENT_INPUT + 0.01) - tuning(model, AGREEMENT_INPUT - 0.01)) / 0.02
        noise = jitter.estimate(folder, context["header"], context["netlist"], supply, frequency_mid, gain,
                                vin=AGREEMENT_INPUT)
        parameters = folder / "model.params"
        parameters.write_text(parameter_lines(code, model, noise["diffusion_s"]))

        # the model at each agreement input, and its SNDR record
        binary = compile_bench(folder, SOURCES)
        steady = {level: record(folder, binary, parameters, code, folder / f"codes_{millivolts(level)}.txt", level,
                                clocks=AGREEMENT_CLOCKS) for level in CORE_INPUTS}
        record(folder, binary, parameters, code, folder / "sndr_codes.txt", AGREEMENT_INPUT,
               RECORD_AMPLITUDE, sndr.CYCLES)
        spectrum = sndr.figures(sndr.read_codes(folder / "sndr_codes.txt"))

        started["core"].result()
        core = core_frequencies(folder / "core.dat", CORE_INPUTS, core_windows, supply)

    for level in sorted(levels, key=lambda level: level.input):
        print(f"igm_ua_{millivolts(level.input)} = {level.igm * 1e6:.4f}")
        print(f"ring_mhz_{millivolts(level.input)} = {level.frequency / 1e6:.4f}")
    print(f"model_freq_mhz = {steady[AGREEMENT_INPUT]['model_frequency_hz'] / 1e6:.4f}")
    print(f"core_freq_mhz = {core[AGREEMENT_INPUT] / 1e6:.4f}")
    print(f"model_current_ua = {steady[AGREEMENT_INPUT]['model_current_ua']:.3f}")
    for level in CHECK_INPUTS:
        print(f"model_freq_mhz_{millivolts(level)} = {steady[level]['model_frequency_hz'] / 1e6:.4f}")
        print(f"core_freq_mhz_{millivolts(level)} = {core[level] / 1e6:.4f}")
    print(f"period_jitter_ps = {noise['period_jitter_ps']:.4f}")
    print(f"fm_noise_hz2_per_hz = {noise['fm_noise_hz2_per_hz']:.4g}")
    for part, value in noise["parts_hz2_per_hz"].items():
        print(f"fm_noise_{part}_hz2_per_hz = {value:.4g}")
    print(f"sndr_limit_white_fm_db = {noise['sndr_limit_db']:.2f}")
    print(f"freq_error_pct = {agreement_pct(steady[AGREEMENT_INPUT]['model_frequency_hz'], core[AGREEMENT_INPUT]):.4f}")
    for level in CHECK_INPUTS:
        print(f"freq_error_pct_{millivolts(level)} = {agreement_pct(steady[level]['model_frequency_hz'], core[level]):.4f}")
    print(f"hd2_dbc = {spectrum['hd2_dbc']:.2f}")
    print(f"hd3_dbc = {spectrum['hd3_dbc']:.2f}")
    print(f"sndr_db = {spectrum['sndr_db']:.3f}")


def sweep(folder):
    """SNDR of the 131-cycle record at each amplitude, from a model bench's parameters."""
    folder = Path(folder).resolve()
    parameters = folder / "model.params"
    code = parameters_trim_code(parameters)
    records = folder / "sweep"
    records.mkdir(exist_ok=True)
    binary = compile_bench(records, SOURCES)
    for level in SWEEP_DBFS:
        amplitude = FULL_SCALE_AMPLITUDE * 10 ** (level / 20)
        codes = records / f"codes_{-level}dbfs.txt"
        record(records, binary, parameters, code, codes, AGREEMENT_INPUT, amplitude, sndr.CYCLES)
        spectrum = sndr.figures(sndr.read_codes(codes))
        print(f"sndr_db_{-level}dbfs = {spectrum['sndr_db']:.2f}")


def without(text, terms):
    """Parameter text with error terms taken out: bow (straight tuning), steps (equal), noise.

    The points outside the range keep their frequencies, which the -6 dBFS record never reaches.
    """
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if "bow" in terms and fields[0] == "frequency_fit":
            fields[3:] = ["0"] * len(fields[3:])
        elif "steps" in terms and fields[0] == "share_fit":
            fields[2:] = ["1", "0", "0"]
        elif "steps" in terms and fields[0] == "point":
            fields[4:] = ["1"] * len(fields[4:])
        elif "noise" in terms and fields[0] == "diffusion":
            fields[1] = "0"
        lines.append(" ".join(fields))
    return "\n".join(lines) + "\n"


BUDGET = {
    "whole": (),
    "no_noise": ("noise",),
    "straight": ("bow",),
    "straight_no_noise": ("bow", "noise"),
    "quantization_only": ("bow", "steps", "noise"),
}


def budget(folder):
    """SNDR of the -6 dBFS record as each error term is taken out of a model bench's parameters."""
    folder = Path(folder).resolve()
    text = measure.read_text(folder / "model.params")
    code = parameters_trim_code(folder / "model.params")
    records = folder / "budget"
    records.mkdir(exist_ok=True)
    binary = compile_bench(records, SOURCES)
    for name, terms in BUDGET.items():
        parameters = records / f"{name}.params"
        parameters.write_text(without(text, terms))
        codes = records / f"codes_{name}.txt"
        record(records, binary, parameters, code, codes, AGREEMENT_INPUT, RECORD_AMPLITUDE, sndr.CYCLES)
        spectrum = sndr.figures(sndr.read_codes(codes))
        print(f"sndr_db_{name} = {spectrum['sndr_db']:.2f}")
        print(f"hd2_dbc_{name} = {spectrum['hd2_dbc']:.2f}")


def case(folder):
    """The logic bench's parameters, taken from a model bench run at tt."""
    text = (Path(folder) / "model.params").read_text()
    header = "# generated by `python3 -m kabru.model case`, from the model bench's parameters at tt\n"
    CASE.write_text(header + text)


def main(arguments):
    try:
        if not arguments:
            bench()
        elif len(arguments) == 2 and arguments[0] == "sweep":
            sweep(arguments[1])
        elif len(arguments) == 2 and arguments[0] == "budget":
            budget(arguments[1])
        elif len(arguments) == 2 and arguments[0] == "case":
            case(arguments[1])
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except (AttributeError, KeyError, OSError, ValueError, MeasurementError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
