"""Worst terminal voltage of every thin-oxide device."""

import argparse
import csv
import sys
from pathlib import Path

from . import netlist, raw

PAIRS = ("gs", "gd", "ds", "gb", "db", "sb")
TERMINALS = {"g": "gate", "d": "drain", "s": "source", "b": "body"}


class StressError(Exception):
    """A waveform or a node is missing, so no figure can be given."""


def _waveform(plot, node):
    if node == "0":
        return None
    for name in (f"v({node})", node):
        if name in plot.vectors:
            return plot.vectors[name]
    raise StressError(f"plot '{plot.name}' has no voltage of node {node}")


def _indices(plot, window):
    """Points of the plot inside the window: None for all, "op" for operating points, or (start, end) in s."""
    if window is None:
        return range(plot.points)
    if window == "op":
        return range(plot.points) if "time" not in plot.vectors else range(0)
    if "time" not in plot.vectors:
        return range(0)
    start, end = window
    return [index for index, time in enumerate(plot["time"]) if start <= time <= end]


def _peak(plot, first, second, cache, indices):
    """(largest |v(first) - v(second)|, index) over the given points of the plot."""
    key = (id(plot), id(indices), *sorted((first, second)))
    if key not in cache:
        one, two = _waveform(plot, first), _waveform(plot, second)
        if one is None and two is None:
            cache[key] = (0.0, indices[0])
        else:
            one = one or [0.0] * len(two)
            two = two or [0.0] * len(one)
            index = max(indices, key=lambda point: abs(one[point] - two[point]))
            cache[key] = (abs(one[index] - two[index]), index)
    return cache[key]


def _where(plot, index):
    if "time" in plot.vectors:
        return f"{plot['time'][index] * 1e6:.3f} us of {plot.name}"
    return plot.name


def worst(devices, plots, window=None):
    """[(device, {pair: (volts, where)})] for every device, over every plot or only inside a window."""
    selected = [(plot, _indices(plot, window)) for plot in plots]
    selected = [(plot, indices) for plot, indices in selected if len(indices)]
    if not selected:
        raise StressError(f"no point of the waveforms lies in the window {window}")
    cache, table = {}, []
    for device in devices:
        pairs = {}
        for pair in PAIRS:
            first, second = (getattr(device, TERMINALS[letter]) for letter in pair)
            best = (-1.0, "")
            for plot, indices in selected:
                volts, index = _peak(plot, first, second, cache, indices)
                if volts > best[0]:
                    best = (volts, _where(plot, index))
            pairs[pair] = best
        table.append((device, pairs))
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bantos.stress", description=__doc__)
    parser.add_argument("netlist", help="the deck that ngspice ran")
    parser.add_argument("raw", nargs="+", help="raw files written by that run")
    parser.add_argument("--table", help="per-device CSV (default: stress_devices.csv beside the first raw file)")
    parser.add_argument("--phase", action="append", default=[], type=_phase, metavar="NAME=START:END",
                        help="also print worst_v_NAME over START to END us of the transient, or NAME=op over the operating points")
    args = parser.parse_args(argv)
    try:
        devices = netlist.devices(args.netlist)
        plots = []
        for path in args.raw:
            for plot in raw.read(path):
                plot.name = f"{plot.name} in {Path(path).name}"
                plots.append(plot)
        print(f"stress: {len(devices)} thin-oxide devices, {len(plots)} plots", flush=True)
        table = worst(devices, plots)
        phases = [(name, worst(devices, plots, window)) for name, window in args.phase]
    except (netlist.NetlistError, raw.RawError, StressError) as error:
        print(f"Error: stress: {error}", file=sys.stderr)
        return 1

    # Write the per-device table
    path = Path(args.table) if args.table else Path(args.raw[0]).with_name("stress_devices.csv")
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["device", "kind", "worst_v", *(f"{pair}_v" for pair in PAIRS), "where"])
        for device, pairs in sorted(table, key=lambda item: -max(volts for volts, _ in item[1].values())):
            pair = max(pairs, key=lambda name: pairs[name][0])
            writer.writerow([device.name, device.kind, f"{pairs[pair][0]:.4f}", *(f"{pairs[name][0]:.4f}" for name in PAIRS),
                             f"{pair} at {pairs[pair][1]}"])

    # Print the figures
    for pair in PAIRS:
        volts = max(pairs[pair][0] for _, pairs in table)
        print(f"worst_{pair} = {volts:.5g}")
    _report("worst_v", table)
    print(f"stress: table in {path}")
    for name, phase in phases:
        _report(f"worst_v_{name}", phase)
    return 0


def _phase(text):
    """NAME=START:END in microseconds, or NAME=op."""
    name, _, span = text.partition("=")
    if not name.isidentifier() or not span:
        raise argparse.ArgumentTypeError(f"phase '{text}' is not NAME=START:END or NAME=op")
    if span == "op":
        return name, "op"
    try:
        start, end = (float(value) * 1e-6 for value in span.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"phase '{text}' is not NAME=START:END or NAME=op") from None
    if not start < end:
        raise argparse.ArgumentTypeError(f"phase '{text}' ends before it starts")
    return name, (start, end)


def _report(figure, table):
    """Print the worst voltage of a table under the figure's name, with its device."""
    device, pairs = max(table, key=lambda item: max(volts for volts, _ in item[1].values()))
    pair = max(pairs, key=lambda name: pairs[name][0])
    print(f"{figure} = {pairs[pair][0]:.5g}")
    print(f"stress: {figure} from {device.name} ({device.kind}), |V{pair}| {pairs[pair][0]:.4f} V at {pairs[pair][1]}")


if __name__ == "__main__":
    sys.exit(main())
