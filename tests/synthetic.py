"""Waveforms with known answers, written as ngspice wrdata files."""

import numpy as np

SUPPLY = 1.8
EDGE = 0.2e-9


def ring_event_times(step_of, start, stop):
    """Crossing times of a ring whose step length is step_of(time)."""
    times = [start]
    while times[-1] < stop:
        times.append(times[-1] + step_of(times[-1]))
    return np.array(times[:-1])


def taps_from_events(time, events):
    """Seven restorer outputs switching at the given events, in ring order."""
    taps = []
    for tap in range(7):
        level = 0.0 if tap % 2 == 0 else SUPPLY
        points_t, points_v = [time[0]], [level]
        for when in events[tap::7]:
            target = SUPPLY - level
            points_t += [when - EDGE / 2, when + EDGE / 2]
            points_v += [level, target]
            level = target
        points_t.append(time[-1])
        points_v.append(level)
        taps.append(np.interp(time, points_t, points_v))
    return taps


def taps_for_advances(time, edges, advances):
    """Restorer outputs of a ring that starts at phase 0 and advances advances[j] steps
    between edges[j] and edges[j + 1], its crossings spread evenly inside each interval."""
    events = []
    for start, stop, count in zip(edges[:-1], edges[1:], advances):
        events += [start + (index + 0.5) * (stop - start) / count for index in range(count)]
    return taps_from_events(time, np.array(events))


def clock(time, rising):
    """A clock whose rising edges cross half supply at the given times, high for half a period."""
    period = rising[1] - rising[0]
    points_t, points_v = [time[0]], [0.0]
    for when in rising:
        points_t += [when - EDGE / 2, when + EDGE / 2, when + period / 2 - EDGE / 2, when + period / 2 + EDGE / 2]
        points_v += [0.0, SUPPLY, SUPPLY, 0.0]
    return np.interp(time, points_t, points_v)


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")
