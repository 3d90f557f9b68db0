"""Waveform measurements for the KABRU-PHASE benches.

Every function raises MeasurementError on input it cannot read, so that a
bench whose data are missing or garbled fails instead of printing a figure.
"""

import math
import sys
from pathlib import Path

import numpy as np

SAMPLE_RATE = 50e6
PHASES = 14
TAPS = 7


# restorer outputs in a running ring: tap0 rises, tap1 falls, ... tap6 rises,
# then each in the same order the other way
RING_ORDER = [(k % TAPS, 1 if (k % TAPS % 2 == 0) != (k >= TAPS) else -1) for k in range(PHASES)]


class MeasurementError(Exception):
    pass


def run_post(arguments, usage, body):
    """The main of a bench's post command. body() reads the environment that sign-off sets
    and prints the figures. Arguments print the usage (exit 2); a missing or bad environment
    entry or a failed measurement prints why (exit 1)."""
    if arguments:
        print(usage, file=sys.stderr)
        return 2
    try:
        body()
    except (KeyError, ValueError) as error:
        print(f"missing or bad environment: {error}", file=sys.stderr)
        return 1
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


def read_text(path):
    """A file's text; an unreadable file raises."""
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None


def read_table(path):
    """Header names and rows of a whitespace table with one header line, every value finite."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None

    if not header:
        raise MeasurementError(f"{path}: no header line")
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two data rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasurementError(f"{path}: a row is not numeric or has a missing column") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path}: {len(header)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    return header, data


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    header, data = read_table(path)

    columns = {}
    for name in names:
        if name not in header:
            raise MeasurementError(f"{path}: no column {name}")
        columns[name] = data[:, header.index(name)]

    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")

    # ngspice repeats a time point at breakpoints
    keep = np.concatenate(([True], np.diff(time) > 0))
    return {name: column[keep] for name, column in columns.items()}


def crossings(time, value, level, direction):
    """Interpolated times at which value crosses level, rising (+1) or falling (-1)."""
    if direction not in (1, -1):
        raise MeasurementError("direction must be +1 or -1")
    above = value > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, start, stop):
    """Mean frequency from rising crossings in [start, stop]; a stopped ring gives 0."""
    edges = crossings(time, value, level, 1)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 2:
        return 0.0
    return (len(edges) - 1) / (edges[-1] - edges[0])


def change_pct(first, second):
    """Change between two frequencies as a share of the lower one; a stopped ring fails."""
    if not (first > 0 and second > 0):
        raise MeasurementError("a ring did not run")
    return 100.0 * abs(first - second) / min(first, second)


def line_deviation(x, y):
    """Largest deviation of y from its least-squares line, and the line's span over x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) != len(y) or len(x) < 3:
        raise MeasurementError("need at least three points of x and y")
    slope, intercept = np.polyfit(x, y, 1)
    return np.max(np.abs(y - (slope * x + intercept))), abs(slope) * (x.max() - x.min())


def nonlinearity_pct(x, y):
    """Largest deviation of y from its least-squares line, as a share of the line's span over x."""
    return bow_share_pct(x, y, y)


def bow_share_pct(x, error, signal):
    """Largest deviation of an error term from its own line, as a share of the signal's span."""
    deviation, _ = line_deviation(x, error)
    _, span = line_deviation(x, signal)
    if not span > 1e-9 * np.max(np.abs(signal)):
        raise MeasurementError("the signal's best-fit line is flat")
    return 100.0 * deviation / span


def tap_events(time, taps, level, start, stop):
    """Every crossing of every tap in [start, stop], sorted, as (time, tap, direction)."""
    events = []
    for tap, value in enumerate(taps):
        for direction in (1, -1):
            for when in crossings(time, value, level, direction):
                if start <= when <= stop:
                    events.append((when, tap, direction))
    events.sort()
    return events


def phase_steps(time, taps, level, start, stop):
    """Mean length of each of the 14 phase steps, as a fraction of the mean step.

    A step is keyed by the crossing that opens it, (tap, direction), and the
    crossings must follow the ring's order, period after period.
    """
    events = tap_events(time, taps, level, start, stop)
    if len(events) < 2 * PHASES + 1:
        raise MeasurementError(f"only {len(events)} tap crossings, fewer than two periods")

    keys = [(tap, direction) for _, tap, direction in events]
    offset = RING_ORDER.index(keys[0])
    order = RING_ORDER[offset:] + RING_ORDER[:offset]
    for position, key in enumerate(keys):
        if key != order[position % PHASES]:
            raise MeasurementError(f"crossing {position} breaks the ring order")

    # whole periods only
    count = ((len(events) - 1) // PHASES) * PHASES
    times = np.array([when for when, _, _ in events[:count + 1]])
    steps = np.diff(times)
    mean_step = (times[-1] - times[0]) / count
    fractions = {}
    for position, key in enumerate(order):
        fractions[key] = float(np.mean(steps[position::PHASES]) / mean_step)
    return fractions


def step_error_max(fractions):
    """Worst absolute phase-step error, in steps."""
    if len(fractions) != PHASES:
        raise MeasurementError(f"{len(fractions)} steps, not {PHASES}")
    return max(abs(fraction - 1.0) for fraction in fractions.values())


def advances(time, taps, level, clock_edges):
    """Number of tap crossings in each interval between consecutive clock edges."""
    events = np.sort(np.concatenate([
        crossings(time, value, level, direction)
        for value in taps for direction in (1, -1)]))
    counts = np.searchsorted(events, clock_edges[1:], side="right") \
        - np.searchsorted(events, clock_edges[:-1], side="right")
    return counts


# The decoder's map, as rtl/kabru_decoder.sv builds it at elaboration: odd taps carry
# y inverted, and each 7-bit y maps to the phase whose valid state is nearest in
# Hamming distance, the lower phase on a tie.
ODD_TAPS = 0b0101010


def valid_state(phase):
    """y of ring phase 0 to 13: fills from tap 0 for phases 1 to 7, then empties from tap 0."""
    if not 0 <= phase < PHASES:
        raise MeasurementError(f"no ring phase {phase}")
    if phase <= TAPS:
        return (1 << phase) - 1
    return 0x7F & ~((1 << (phase - TAPS)) - 1)


def nearest_phase(y):
    """Phase whose valid state is nearest y, the lower on a tie."""
    distances = [bin(y ^ valid_state(phase)).count("1") for phase in range(PHASES)]
    return distances.index(min(distances))


PHASE_TABLE = np.array([nearest_phase(y) for y in range(1 << TAPS)])


def sampled_phases(time, taps, level, instants):
    """Phase the decoder's map gives for the taps sampled at each instant."""
    if len(taps) != TAPS:
        raise MeasurementError(f"{len(taps)} taps, not {TAPS}")
    instants = np.asarray(instants, dtype=float)
    if len(instants) and (instants[0] < time[0] or instants[-1] > time[-1]):
        raise MeasurementError("a sampling instant lies outside the record")
    sampled = np.zeros(len(instants), dtype=int)
    for tap, value in enumerate(taps):
        sampled |= (np.interp(instants, time, value) > level).astype(int) << tap
    return PHASE_TABLE[sampled ^ ODD_TAPS]


def decoded_codes(time, taps, level, clock_edges):
    """Codes the decoder shows after clock_edges[2:], one register after the samplers.

    The code after edge n is the phase sampled at edge n - 1 less the phase sampled
    at edge n - 2, modulo 14, as in rtl/kabru_decoder.sv once its reset has released.
    """
    if len(clock_edges) < 3:
        raise MeasurementError("fewer than three clock edges")
    phases = sampled_phases(time, taps, level, clock_edges)
    return (phases[1:-1] - phases[:-2]) % PHASES


def sample_code(time, bits, level, instants):
    """Code read from output bits (least significant first) at the given instants."""
    code = np.zeros(len(instants), dtype=int)
    for weight, value in enumerate(bits):
        code += (np.interp(instants, time, value) > level).astype(int) << weight
    return code


def code_error_max(codes, phase_advances):
    """Largest difference between each clock's code and the ring's phase advance."""
    codes = np.asarray(codes)
    phase_advances = np.asarray(phase_advances)
    if len(codes) != len(phase_advances) or len(codes) == 0:
        raise MeasurementError("codes and advances differ in length or are empty")
    return int(np.max(np.abs(codes - phase_advances)))


def swing_time(time, taps, enable_time, supply):
    """Time from enable until every tap has completed one rail-to-rail transition.

    A tap that never completes one gives infinity, which fails any limit.
    """
    low, high = 0.1 * supply, 0.9 * supply
    worst = 0.0
    for value in taps:
        after = time >= enable_time
        if not np.any(after):
            raise MeasurementError("the record ends before enable")
        start_level = np.interp(enable_time, time, value)
        if start_level < 0.5 * supply:
            reached = np.nonzero(after & (value >= high))[0]
        else:
            reached = np.nonzero(after & (value <= low))[0]
        if len(reached) == 0:
            return math.inf
        worst = max(worst, time[reached[0]] - enable_time)
    return worst


def settle_time(time, value, level, enable_time, tail, tolerance=0.01):
    """Time from enable until every later period is within tolerance of the final frequency.

    The final frequency is the mean over the last tail seconds of the record. A ring
    that does not run through the record gives infinity, which fails any limit.
    """
    if not 0 < tail < time[-1] - enable_time:
        raise MeasurementError("the tail must be shorter than the record after enable")
    edges = crossings(time, value, level, 1)
    edges = edges[edges > enable_time]
    final = frequency(time, value, level, time[-1] - tail, time[-1])
    if len(edges) < 3 or final == 0.0:
        return math.inf
    periods = 1.0 / np.diff(edges)
    outside = np.nonzero(np.abs(periods - final) > tolerance * final)[0]
    if len(outside) == 0:
        return edges[1] - enable_time
    return edges[outside[-1] + 1] - enable_time


def tap_frequency(time, taps, level, start, stop):
    """Ring frequency from the crossings of all seven taps in [start, stop].

    The phase advance is taken over whole periods where the window holds one, so
    unequal steps do not bias it, and over the steps seen otherwise. A ring with
    fewer than two crossings in the window gives 0.
    """
    events = [when for when, _, _ in tap_events(time, taps, level, start, stop)]
    if len(events) < 2:
        return 0.0
    steps = len(events) - 1
    if steps >= PHASES:
        steps -= steps % PHASES
    return steps / (PHASES * (events[steps] - events[0]))


def window_mean(time, value, start, stop):
    """Time average of a waveform over [start, stop], which the record must cover to a picosecond."""
    if not (time[0] <= start < stop and stop <= time[-1] + 1e-12):
        raise MeasurementError(f"the record does not cover {start} to {stop} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.trapezoid(values, points) / (stop - start))


def recovery_clocks(codes, settled, tolerance=1.0):
    """Clocks until the code is back within tolerance of its settled value for good.

    codes are the codes shown after each clock edge that follows an input step, in
    order. The count includes the first clock of the run of good codes that lasts
    to the end of the record. A code still out at the end gives infinity.
    """
    codes = np.asarray(codes, dtype=float)
    if len(codes) == 0:
        raise MeasurementError("no codes after the step")
    outside = np.nonzero(np.abs(codes - settled) > tolerance)[0]
    if len(outside) == 0:
        return 1
    if outside[-1] == len(codes) - 1:
        return math.inf
    return int(outside[-1]) + 2
