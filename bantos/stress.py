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


def _peak(plot, first, second, cache):
    """(largest |v(first) - v(second)|, index) over the plot."""
    key = (plot.name, id(plot), *sorted((first, second)))
    if key not in cache:
        one, two = _waveform(plot, first), _waveform(plot, second)
        if one is None and two is None:
            cache[key] = (0.0, 0)
        else:
            one = one or [0.0] * len(two)
            two = two or [0.0] * len(one)
            differences = [abs(a - b) for a, b in zip(one, two)]
            index = max(range(len(differences)), key=differences.__getitem__)
            cache[key] = (differences[index], index)
    return cache[key]


def _where(plot, index):
    if "time" in plot.vectors:
        return f"{plot['time'][index] * 1e6:.3f} us of {plot.name}"
    return plot.name


def worst(devices, plots):
    """[(device, {pair: (volts, where)})] for every device, over every plot."""
    cache, table = {}, []
    for device in devices:
        pairs = {}
        for pair in PAIRS:
            first, second = (getattr(device, TERMINALS[letter]) for letter in pair)
            best = (-1.0, "")
            for plot in plots:
                volts, index = _peak(plot, first, second, cache)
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
    args = parser.parse_args(argv)
    try:
        devices = netlist.devices(args.netlist)
        plots = [plot for path in args.raw for plot in raw.read(path)]
        print(f"stress: {len(devices)} thin-oxide devices, {len(plots)} plots", flush=True)
        table = worst(devices, plots)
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
    device, pairs = max(table, key=lambda item: max(volts for volts, _ in item[1].values()))
    pair = max(pairs, key=lambda name: pairs[name][0])
    print(f"worst_v = {pairs[pair][0]:.5g}")
    print(f"stress: worst device {device.name} ({device.kind}), |V{pair}| {pairs[pair][0]:.4f} V at {pairs[pair][1]}; table in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
