"""Balance of the ring nodes' extracted capacitance.

    python3 -m kabru.nodes [NETLIST]    command bench; the netlist defaults to $SIGNOFF_NETLIST
"""

import os
import re
import sys

from kabru import measure
from kabru.measure import MeasurementError

RING_NETS = [f"ring{index}" for index in range(measure.TAPS)]

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


def spice_value(text):
    """A SPICE number such as 2.5e-16, 0.25f or 1.2meg."""
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(path):
    """Lines of a SPICE deck with continuations joined and comments dropped."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None

    lines = []
    for number, line in enumerate(raw, 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise MeasurementError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number, text))
    return lines


def node_capacitance(path):
    """Total capacitance on each ring net, in farads, from the netlist's capacitors.

    A capacitor between two nets counts on both, so coupling between two ring
    nodes loads each of them.
    """
    totals = {net: 0.0 for net in RING_NETS}
    touched = set()
    for number, text in logical_lines(path):
        if text[0] not in "cC":
            continue
        fields = text.split()
        if len(fields) != 4:
            raise MeasurementError(f"{path}:{number}: a capacitor line is two nets and a value")
        try:
            value = spice_value(fields[3])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
        if value < 0:
            raise MeasurementError(f"{path}:{number}: negative capacitance")
        ends = {fields[1].lower(), fields[2].lower()}
        for net in ends & set(RING_NETS):
            totals[net] += value
            touched.add(net)

    missing = [net for net in RING_NETS if net not in touched]
    if missing:
        raise MeasurementError(f"{path}: no capacitor on {', '.join(missing)}")
    return totals


def spread_pct(totals):
    """Largest less smallest node capacitance, over the mean, in percent."""
    values = list(totals.values())
    mean = sum(values) / len(values)
    if not mean > 0:
        raise MeasurementError("the ring nodes carry no capacitance")
    return 100.0 * (max(values) - min(values)) / mean


def main(arguments):
    if len(arguments) > 1:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        path = arguments[0] if arguments else os.environ["SIGNOFF_NETLIST"]
        totals = node_capacitance(path)
        for net in RING_NETS:
            print(f"node_fF_{net} = {totals[net] * 1e15:.4f}")
        print(f"spread_pct = {spread_pct(totals):.4f}")
    except KeyError:
        print("SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
