"""White-FM jitter of the ring, estimated from .noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so every
figure here is an estimate from .noise at static operating points, not a bound.

    python3 -m kabru.jitter                             command bench: frequency and gain from a transient
    python3 -m kabru.jitter FREQUENCY_HZ GAIN_HZ_PER_V  command bench with the two given
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from kabru import decks, measure, trim
from kabru.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
EDGES = measure.PHASES
STARVED_STAGES = 6

# thermal parts are read at WHITE_POINT, where every transfer has its DC value
GRID = "dec 2 1e3 1e6"
WHITE_POINT = 10e3
FLICKER_POINT = 100e3

# the SNDR record: a -6 dBFS sine of the 0.4 V input span, in a 500 kHz band
SINE_AMPLITUDE = 0.1
BAND = 500e3
BAND_LOW = 1e3

# Ring nodes are held at the rail, at half the rail or at ground. A stage whose input
# sits at a rail and whose output is held at half the rail starves one edge into the
# sense source of its output. Nodes 0, 2 and 4 are the measured outputs.
LEVELS = {"high": 1.0, "half": 0.5, "low": 0.0}
HOLDS = {
    "fall": ["half", "high", "half", "low", "half", "low", "high"],
    "rise": ["half", "low", "half", "high", "half", "high", "low"],
}
MEASURED = {
    "fall": {0: "stage0_fall", 2: "starved_fall", 4: "starved_rise"},
    "rise": {0: "stage0_rise", 2: "starved_rise", 4: "starved_fall"},
}
SINKS = {"stage0_fall", "starved_fall"}

# edges in one ring period
COUNTS = {"starved_fall": STARVED_STAGES, "starved_rise": STARVED_STAGES, "stage0_fall": 1, "stage0_rise": 1}

# Weights of the bias-line sum, taken in the fall pattern. Stage 0's rise is counted
# with the starved rises, since its load is made of vbp units.
BIAS_PATTERN = "fall"
BIAS_WEIGHTS = {0: 1, 2: STARVED_STAGES, 4: STARVED_STAGES + 1}

BIAS_BLOCKS = {"xgm": "transconductor", "xbias": "bias_generator"}
RING_BLOCK = "xring"
SOURCE = "rsource"

# a held edge below this current is not starving
CURRENT_FLOOR = 0.1e-6

MOSFET_GENERATORS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}
FLICKER = "1overf"

NOISE_DECK = """KABRU-PHASE jitter estimate, .noise on the bias lines and the held ring
.include {header}
.include {netlist}
.include {root}/trim/codes.spice
.options sparse

vdda vdda 0 {supply}
ven en 0 {supply}
vtrim0 trim0 0 {{{supply}*(trim_code-2*floor(trim_code/2))}}
vtrim1 trim1 0 {{{supply}*floor(trim_code/2)}}
vin vin_drive 0 dc {vin} ac 1
rsource vin_drive vin 2k

xgm vdda 0 vclip en ibleed igm kabru_gm
xbias vdda 0 en trim0 trim1 igm ibleed vbp vbn vin vring vclip kabru_bias
xring vring 0 en vbp vbn ring0 ring1 ring2 ring3 ring4 ring5 ring6 kabru_ring

* ring nodes held from the rail through sense sources
{holds}

* edge currents and their weighted sum, noiseless
{senses}

.control
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


# gain transient: the lower input from the start, the upper one after STEP
GAIN_SPREAD = 0.05
STEP, SETTLE, WINDOW = 2.0e-6, 0.3e-6, 0.4e-6


def outputs():
    """Noise files of one run, as (pattern, output node, file name)."""
    names = []
    for pattern, nodes in MEASURED.items():
        nodes = [f"edge{node}" for node in nodes]
        if pattern == BIAS_PATTERN:
            nodes[:0] = ["sum", "vring"]
        names += [(pattern, node, f"jitter_{pattern}_{node}.dat") for node in nodes]
    return names


def noise_deck(header, netlist, supply, vin):
    holds = []
    for node in range(measure.TAPS):
        holds.append(f"ehold{node} hold{node} 0 vring 0 0")
        holds.append(f"vsense{node} hold{node} ring{node} 0")

    senses = [f"hedge{node} edge{node} 0 vsense{node} 1" for node in MEASURED[BIAS_PATTERN]]
    chain = list(BIAS_WEIGHTS)
    for position, node in enumerate(chain):
        low = "0" if position == 0 else f"sum{position}"
        high = "sum" if position == len(chain) - 1 else f"sum{position + 1}"
        senses.append(f"hweight{node} {high} {low} vsense{node} 0")

    control = []
    files = outputs()
    for pattern, levels in HOLDS.items():
        control.append(f"* {pattern} pattern")
        control += [f"alter ehold{node} gain={LEVELS[level]}" for node, level in enumerate(levels)]
        control += ["op", "let rail = v(vring)", f"echo jitter_{pattern}_rail = $&rail"]
        for node in MEASURED[pattern]:
            control.append(f"let current{node} = i(vsense{node})")
            control.append(f"echo jitter_{pattern}_current{node} = $&current{node}")
        if pattern == BIAS_PATTERN:
            for node, count in BIAS_WEIGHTS.items():
                control.append(f"let weight{node} = {count / EDGES:.9f} / current{node}")
                control.append(f"alter hweight{node} gain = $&weight{node}")
        control.append("destroy all")
        for _, output, name in (entry for entry in files if entry[0] == pattern):
            control += [f"noise v({output}) vin {GRID} 1", "setplot noise1", f"wrdata {name} all", "destroy all"]

    return NOISE_DECK.format(header=header, netlist=netlist, root=ROOT, supply=supply, vin=vin,
                             holds="\n".join(holds), senses="\n".join(senses), control="\n".join(control))


def generator_of(name):
    """(instance, kind) of one noise generator's column, or None for a device total or another column.

    ngspice names a MOSFET's generators onoise.m.PATH.MODEL.GENERATOR and a resistor's
    onoise_r.PATH_thermal and onoise_r.PATH_1overf, where PATH starts with the top-level
    instance.
    """
    if not name.startswith("onoise") or name == "onoise_spectrum":
        return None
    body = name[len("onoise") + 1:]
    if name.startswith("onoise.m."):
        body, generator = body.rsplit(".", 1)
        if generator not in MOSFET_GENERATORS:
            return None
    else:
        match = re.fullmatch(r"(.+)_(thermal|1overf|shot)", body)
        if not match:
            return None
        body, generator = match.groups()
    path = body.split(".")
    instance = path[1] if len(path) > 1 else path[0]
    return instance, "flicker" if generator == FLICKER else "white"


def read_noise(path):
    """One noise output: frequencies, and the output, input and generator powers per hertz.

    ngspice writes every density per root hertz, so each power is its square. The
    generators must add up to the output, so that no part goes unread.
    """
    header, data = measure.read_table(path)
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in header:
            raise MeasurementError(f"{path}: no column {name}")
    if np.any(data < 0):
        raise MeasurementError(f"{path}: a density is negative")

    columns = {name: data[:, index] for index, name in enumerate(header)}
    frequency = columns["frequency"]
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: the frequencies do not rise")

    generators = {}
    for name, column in columns.items():
        key = generator_of(name)
        if key:
            generators[key] = generators.get(key, 0.0) + column ** 2
    output = columns["onoise_spectrum"] ** 2
    if not generators or not np.allclose(sum(generators.values()), output, rtol=1e-3, atol=0):
        raise MeasurementError(f"{path}: the generators do not add up to the output noise")
    if np.any(columns["inoise_spectrum"] <= 0):
        raise MeasurementError(f"{path}: the input has no transfer to the output")
    return {"frequency": frequency, "output": output, "input": columns["inoise_spectrum"] ** 2,
            "generators": generators}


def power(noise, instances, kind):
    """Summed power per hertz of the given instances' generators of one kind, at every frequency."""
    total = np.zeros_like(noise["frequency"])
    for (instance, which), value in noise["generators"].items():
        if instance in instances and which == kind:
            total = total + value
    return total


def at(noise, values, frequency):
    index = int(np.argmin(np.abs(np.log(noise["frequency"] / frequency))))
    if abs(noise["frequency"][index] / frequency - 1) > 1e-3:
        raise MeasurementError(f"no noise point at {frequency:g} Hz")
    return float(values[index])


def read_values(log):
    """Operating-point values echoed by the noise deck, by name."""
    values = {}
    for match in re.finditer(r"^jitter_(\w+) = (\S+)\s*$", log, re.MULTILINE):
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"unreadable value in {match.group(0)!r}") from None
    return values


def edge_currents(values):
    """Current of each held edge, by (pattern, node), checked for its direction and size."""
    currents = {}
    for pattern, nodes in MEASURED.items():
        for node, edge in nodes.items():
            key = f"{pattern}_current{node}"
            if key not in values:
                raise MeasurementError(f"no operating point for {edge} in the {pattern} pattern")
            current = values[key]
            if (current > 0) != (edge in SINKS) or abs(current) < CURRENT_FLOOR:
                raise MeasurementError(f"{edge} in the {pattern} pattern carries {current:.3e} A, not a starved edge")
            currents[pattern, node] = abs(current)
    return currents


def ring_fm(frequency_hz, edges):
    """One-sided white frequency noise (Hz^2/Hz) of ring edges from their own current noise.

    edges holds (edges per period, one-sided current noise in A^2/Hz, current in A). An
    edge ramps its node with the current I for one step, T/14, so white current noise of
    density S moves the edge's crossing with a variance of (S/2)(T/14)/I^2. The edges'
    errors add up as a random walk, whose variance after tau is D tau with
    D = sum(count S / (2 I^2)) / 14, and S_f = 2 f^2 D.

    The edge is the noisy charging current whose excess delays walk at random in "Random
    Walk in a Ring" (Circuit Intuitions, IEEE Solid-State Circuits Magazine, Winter 2018).
    D is the square of kappa in the section on timing jitter of "Jitter and Phase Noise in
    Ring Oscillators" (IEEE Journal of Solid-State Circuits, June 1999).
    """
    diffusion = sum(count * noise / (2 * current ** 2) for count, noise, current in edges) / EDGES
    return 2 * frequency_hz ** 2 * diffusion


def ring_flicker(frequency_hz, edges):
    """Frequency noise of slow current noise in ring edges: each edge moves f by (1/14) dI/I."""
    return frequency_hz ** 2 * sum(count * noise / current ** 2 for count, noise, current in edges) / EDGES ** 2


def input_fm(gain_hz_per_v, output_power, transfer):
    """Frequency noise of a source seen at an output, referred to the input and through the ring's gain."""
    return gain_hz_per_v ** 2 * output_power / transfer


def diffusion_of(frequency_hz, fm_noise):
    """Timing diffusion D (s) of one-sided white FM noise: D = S_f / (2 f^2)."""
    return fm_noise / (2 * frequency_hz ** 2)


def period_jitter(frequency_hz, diffusion):
    """RMS timing error accumulated over one period, sqrt(D / f)."""
    return math.sqrt(diffusion / frequency_hz)


def sndr_limit_db(gain_hz_per_v, in_band_power):
    """SNDR of the record's sine against frequency noise of the given in-band power (Hz^2).

    The sine moves the ring by gain * amplitude, a power of (gain * amplitude)^2 / 2. The
    code is the ring frequency averaged over one clock, which passes the band unchanged.
    """
    return 10 * math.log10((gain_hz_per_v * SINE_AMPLITUDE) ** 2 / 2 / in_band_power)


def band_power(frequency, density):
    """Integral of a density from BAND_LOW to BAND, interpolated on log-log axes."""
    if BAND_LOW < frequency[0] or BAND > frequency[-1] or np.any(density <= 0):
        raise MeasurementError("the flicker spectrum does not cover the band")
    grid = np.geomspace(BAND_LOW, BAND, 401)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)))


def evaluate(folder, frequency_hz, gain_hz_per_v, values):
    """Figures from the noise files in folder and the operating-point values of their run."""
    if not (frequency_hz > 0 and gain_hz_per_v > 0):
        raise MeasurementError(f"frequency {frequency_hz} Hz and gain {gain_hz_per_v} Hz/V must be positive")
    folder = Path(folder)
    currents = edge_currents(values)
    if f"{BIAS_PATTERN}_rail" not in values:
        raise MeasurementError("no rail voltage in the run's log")
    noises = {(pattern, output): read_noise(folder / name) for pattern, output, name in outputs()}
    grid = noises[BIAS_PATTERN, "sum"]["frequency"]
    if any(not np.array_equal(noise["frequency"], grid) for noise in noises.values()):
        raise MeasurementError("the noise files have different frequency grids")

    # bias lines, referred to the input through the sum's own transfer
    bias = noises[BIAS_PATTERN, "sum"]
    transfer = bias["output"] / bias["input"]
    white_transfer = at(bias, transfer, WHITE_POINT)
    parts = {part: input_fm(gain_hz_per_v, at(bias, power(bias, {block}, "white"), WHITE_POINT), white_transfer)
             for block, part in BIAS_BLOCKS.items()}
    bias_white = at(bias, power(bias, set(BIAS_BLOCKS), "white"), WHITE_POINT) / white_transfer

    # the 2 kOhm drive is noise of the input itself, so it stays out of the total
    source = input_fm(gain_hz_per_v, at(bias, power(bias, {SOURCE}, "white"), WHITE_POINT), white_transfer)
    flicker = input_fm(gain_hz_per_v, power(bias, set(BIAS_BLOCKS), "flicker"), transfer)

    # each edge's own noise over its current squared, so the current passed on below is 1
    white_share, flicker_share = {}, {}
    for pattern, nodes in MEASURED.items():
        for node, edge in nodes.items():
            noise = noises[pattern, f"edge{node}"]
            current = currents[pattern, node]
            white = at(noise, power(noise, {RING_BLOCK}, "white"), WHITE_POINT)
            white_share.setdefault(edge, []).append(white / current ** 2)
            flicker_share.setdefault(edge, []).append(power(noise, {RING_BLOCK}, "flicker") / current ** 2)
    white_edges = {edge: (COUNTS[edge], float(np.mean(share)), 1.0) for edge, share in white_share.items()}
    parts["ring_starved"] = ring_fm(frequency_hz, [white_edges["starved_fall"], white_edges["starved_rise"]])
    parts["ring_stage0"] = ring_fm(frequency_hz, [white_edges["stage0_fall"], white_edges["stage0_rise"]])
    flicker = flicker + ring_flicker(frequency_hz, [(COUNTS[edge], np.mean(share, axis=0), 1.0)
                                                    for edge, share in flicker_share.items()])

    # the rail's own noise, which reaches the ring's swing as well as its currents
    rail = noises[BIAS_PATTERN, "vring"]
    rail_white = at(rail, power(rail, {instance for instance, _ in rail["generators"]}, "white"), WHITE_POINT)

    fm_noise = sum(parts.values())
    diffusion = diffusion_of(frequency_hz, fm_noise)
    in_band_flicker = band_power(grid, flicker)
    return {
        "fm_noise_hz2_per_hz": fm_noise,
        "diffusion_s": diffusion,
        "period_jitter_ps": 1e12 * period_jitter(frequency_hz, diffusion),
        "parts_hz2_per_hz": parts,
        "bias_input_noise_v_per_rthz": math.sqrt(bias_white),
        "source_hz2_per_hz": source,
        "flicker_hz2_per_hz_100khz": at(bias, flicker, FLICKER_POINT),
        "sndr_limit_db": sndr_limit_db(gain_hz_per_v, fm_noise * BAND),
        "sndr_limit_flicker_db": sndr_limit_db(gain_hz_per_v, fm_noise * BAND + in_band_flicker),
        "edge_currents_a": {f"{pattern}_{MEASURED[pattern][node]}": value for (pattern, node), value in currents.items()},
        "rail_v": values[f"{BIAS_PATTERN}_rail"],
        "rail_noise_v_per_rthz": math.sqrt(rail_white),
    }


def simulate(folder, deck, name):
    """Runs one ngspice deck in folder and returns its log, raising on any failure."""
    log = decks.simulate(folder, deck, name)

    # ngspice exits 0 after most errors in a control block, and a failed operating
    # point becomes a transient one without any error
    for line in log.splitlines():
        if re.match(r"\s*error", line, re.IGNORECASE) or "transient op" in line.lower():
            raise MeasurementError(f"{name}.log: {line.strip()}")
    return log


def estimate(folder, header, netlist, supply, frequency_hz, gain_hz_per_v, vin=0.8):
    """Jitter estimate of the ring at one corner, from one ngspice run of .op and .noise in folder.

    frequency_hz and gain_hz_per_v are the ring's frequency and df/dvin at the input vin.
    """
    folder = Path(folder).resolve()
    for _, _, name in outputs():
        (folder / name).unlink(missing_ok=True)
    log = simulate(folder, noise_deck(header, netlist, supply, vin), "jitter")
    return evaluate(folder, frequency_hz, gain_hz_per_v, read_values(log))


def ring_gain(folder, header, netlist, supply, trim_code, vin=0.8):
    """Ring frequency at vin and its slope, from one transient of the core at vin -/+ GAIN_SPREAD."""
    folder = Path(folder).resolve()
    low, high = vin - GAIN_SPREAD, vin + GAIN_SPREAD
    data = folder / "jitter_gain.dat"
    data.unlink(missing_ok=True)
    source = f"pwl(0 {low:.3f} {STEP * 1e6:.3f}u {low:.3f} {STEP * 1e6 + 0.001:.3f}u {high:.3f})"
    deck = decks.core(f"KABRU-PHASE ring frequency and gain near {vin} V, from steps at {low:.3f} and {high:.3f} V",
                      header, netlist, source, trim_code, supply, "0.5n", STEP + SETTLE + WINDOW, data)
    simulate(folder, deck, "jitter_gain")

    columns = measure.read_wrdata(data, ["time", "v(tap0)"])
    windows = [(STEP - WINDOW, STEP), (STEP + SETTLE, STEP + SETTLE + WINDOW)]
    if columns["time"][-1] < windows[-1][1] - 1e-9:
        raise MeasurementError("the gain transient ends early")
    first, second = (measure.frequency(columns["time"], columns["v(tap0)"], supply / 2, *window) for window in windows)
    if not (first > 0 and second > 0):
        raise MeasurementError("the ring did not run in the gain transient")
    return (first + second) / 2, (second - first) / (high - low)


def bench(arguments):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    supply = float(os.environ["SIGNOFF_VDD"])
    if arguments:
        frequency_hz, gain_hz_per_v = (float(value) for value in arguments)
    else:
        code = trim.recorded_code(int(os.environ["SIGNOFF_CORNER_INDEX"]))
        frequency_hz, gain_hz_per_v = ring_gain(folder, header, netlist, supply, code)
    result = estimate(folder, header, netlist, supply, frequency_hz, gain_hz_per_v)

    parts = result["parts_hz2_per_hz"]
    edges = result["edge_currents_a"]
    print(f"ring_frequency_mhz = {frequency_hz / 1e6:.4f}")
    print(f"ring_gain_mhz_per_v = {gain_hz_per_v / 1e6:.4f}")
    print(f"period_jitter_ps = {result['period_jitter_ps']:.3f}")
    print(f"fm_noise_hz2_per_hz = {result['fm_noise_hz2_per_hz']:.4g}")
    print(f"timing_diffusion_fs = {result['diffusion_s'] * 1e15:.4g}")
    for part, value in parts.items():
        print(f"fm_noise_{part}_hz2_per_hz = {value:.4g}")
    print(f"fm_noise_input_source_hz2_per_hz = {result['source_hz2_per_hz']:.4g}")
    print(f"bias_input_noise_nv_per_rthz = {result['bias_input_noise_v_per_rthz'] * 1e9:.2f}")
    print(f"fm_flicker_100khz_hz2_per_hz = {result['flicker_hz2_per_hz_100khz']:.4g}")
    print(f"sndr_limit_white_fm_db = {result['sndr_limit_db']:.2f}")
    print(f"sndr_limit_with_flicker_db = {result['sndr_limit_flicker_db']:.2f}")
    print(f"rail_v = {result['rail_v']:.4f}")
    print(f"rail_noise_nv_per_rthz = {result['rail_noise_v_per_rthz'] * 1e9:.2f}")
    for edge, current in edges.items():
        print(f"edge_current_{edge}_ua = {current * 1e6:.4f}")


def main(arguments):
    if len(arguments) not in (0, 2):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        bench(arguments)
    except (KeyError, ValueError, MeasurementError) as error:
        print(f"jitter failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
