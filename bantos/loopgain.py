"""Loop gain and phase margin from Tian's probe."""

import argparse
import cmath
import math
import sys

from . import raw


class LoopError(Exception):
    """The runs are missing, or the loop has no crossover to judge."""


def loop_gain(voltage_run, current_run, node, probe):
    """[(frequency, T)] from the run with the probe's voltage source at AC 1 and the one with its current source at AC 1.

    The voltage source is written 'vprobe node driver', so i(vprobe) flows out of node into the driver side,
    and the current source 'iprobe 0 node' pushes into node.
    """
    frequencies = [value.real for value in voltage_run["frequency"]]
    if [value.real for value in current_run["frequency"]] != frequencies:
        raise LoopError("the two runs have different frequencies")
    v1, i1 = voltage_run[f"v({node})"], voltage_run[f"i({probe})"]
    v2, i2 = current_run[f"v({node})"], current_run[f"i({probe})"]
    gains = []
    for a, b, c, d in zip(i1, v1, i2, v2):
        z = 2 * (a * d - b * c) + b + c
        if z == 0 or z == 1:
            raise LoopError("the probe runs give a degenerate loop (is the probe in the loop?)")
        gains.append(-1 / (1 - 1 / z))
    return list(zip(frequencies, gains))


def margin(gains):
    """(phase margin in degrees, crossover in Hz, DC gain in dB) of a negative-feedback loop."""
    if len(gains) < 2:
        raise LoopError("fewer than two frequencies")
    if abs(gains[0][1]) <= 1:
        raise LoopError(f"the loop gain is {20 * math.log10(abs(gains[0][1]) or 1e-300):.1f} dB at {gains[0][0]:g} Hz: no crossover")
    if gains[0][1].real <= 0:
        raise LoopError(f"the loop gain at {gains[0][0]:g} Hz has phase {math.degrees(cmath.phase(gains[0][1])):.0f} degrees: "
                        "the loop is not negative feedback")

    # Unwrap the phase from the lowest frequency
    phases, previous = [], 0.0
    for _, gain in gains:
        phase = math.degrees(cmath.phase(gain))
        phase += 360 * round((previous - phase) / 360)
        phases.append(phase)
        previous = phase

    # Interpolate the first fall through 0 dB on a log scale
    for index in range(1, len(gains)):
        (f0, g0), (f1, g1) = gains[index - 1], gains[index]
        if abs(g0) > 1 >= abs(g1):
            share = math.log10(abs(g0)) / (math.log10(abs(g0)) - math.log10(abs(g1)))
            crossover = 10 ** (math.log10(f0) + share * (math.log10(f1) - math.log10(f0)))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return 180 + phase, crossover, 20 * math.log10(abs(gains[0][1]))
    raise LoopError(f"the loop gain stays above 0 dB up to {gains[-1][0]:g} Hz")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bantos.loopgain", description=__doc__)
    parser.add_argument("raw", help="raw file with two AC plots per loop, voltage run first")
    parser.add_argument("--loop", action="append", required=True, metavar="NAME:NODE:PROBE",
                        help="a loop, in the order of its plots in the file")
    args = parser.parse_args(argv)
    try:
        plots = [plot for plot in raw.read(args.raw) if "frequency" in plot.vectors]
        if len(plots) != 2 * len(args.loop):
            raise LoopError(f"{len(plots)} AC plots for {len(args.loop)} loops")
        results = []
        for number, text in enumerate(args.loop):
            name, node, probe = text.lower().split(":")
            print(f"loopgain: {name} loop, probe {probe} at {node}", flush=True)
            results.append((name, margin(loop_gain(plots[2 * number], plots[2 * number + 1], node, probe))))
    except (raw.RawError, LoopError, ValueError) as error:
        print(f"Error: loopgain: {error}", file=sys.stderr)
        return 1
    for name, (phase, crossover, gain) in results:
        print(f"{name}_pm_deg = {phase:.4g}")
        print(f"{name}_crossover_hz = {crossover:.4g}")
        print(f"{name}_dc_gain_db = {gain:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
