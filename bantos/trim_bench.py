"""Trim bench: read, trim and sweep one sample."""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import oplog, trim

TRIM_TEMP = 27.0
TEMPERATURES = range(-40, 126, 15)
SAME_SAMPLE_UV = 1.0    # the two runs of one sample must read the same at code 64
SETTLE_US = 80          # each reading ends a power-up transient of this length
WINDOW_US = 5           # and averages vout over its last microseconds
SETTLED_MV = 0.3        # largest change between the last two windows, 0.05 C
ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix|no convergence")

CIRCUIT = """\
* supplies, VDDH ramped from 0 in 10 us as at power-up
vvddh vddh 0 pwl(0 0 10u {{vdd}})
vvddl vddl 0 {{vddl}}

* power-down and trim pins through 1 kOhm
vpd pd_drive 0 0
rpd pd_drive pd 1k
{trim_sources}

* sensor and ADC load
xdut vddh vddl 0 pd trim6 trim5 trim4 trim3 trim2 trim1 trim0 vout bantos
rload vout vout_load 2k
cload vout_load 0 10p
"""


class BenchError(Exception):
    """A simulation failed or gave no usable reading."""


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def _deck(title, code, control):
    header, cells = _environment("SIGNOFF_HEADER"), _environment("SIGNOFF_NETLIST")
    sources = "\n".join(f"vt{bit} trim{bit}_drive 0 {{{(code >> bit) & 1}*vddl}}\nrt{bit} trim{bit}_drive trim{bit} 1k" for bit in range(6, -1, -1))
    top = Path.cwd() / "cells" / "bantos.spice"
    return (f"* {title}\n.include \"{header}\"\n.include \"{cells}\"\n.include \"{top}\"\n\n"
            + CIRCUIT.format(trim_sources=sources)
            + f"\n.control\nset num_threads=1\noption temp={TRIM_TEMP:g}\n{control}\n.endc\n.end\n")


def _simulate(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    print(f"trim: running {path.name}", flush=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        found = ERROR.search(log)
        raise BenchError(f"ngspice failed in {name}: {found[0] if found else f'exit code {done.returncode}'}; see {folder / (name + '.log')}")
    return log


def _reading(name):
    """Control lines that power the sensor up and print vout and its change over the last two windows."""
    end, start, early = SETTLE_US, SETTLE_US - WINDOW_US, SETTLE_US - 4 * WINDOW_US
    return "\n".join([
        f"tran 100n {end}u 0 200n",
        f"meas tran last avg v(vout) from={start}u to={end}u",
        f"meas tran earlier avg v(vout) from={early}u to={early + WINDOW_US}u",
        f"let {name} = last", f"let {name}_drift = abs(last - earlier)*1e3",
        f"print {name}", f"print {name}_drift",
    ])


def _drifts(log):
    return [float(value) for value in re.findall(r"(?m)^\S+_drift\s*=\s*(\S+)\s*$", log)]


def _settled(log, name):
    """The reading of name, after checking that vout had settled before it was taken."""
    drift = _value(log, f"{name}_drift")
    if drift > SETTLED_MV:
        raise BenchError(f"vout still moved by {drift:.3f} mV at the end of the {SETTLE_US} us run for {name}")
    return _value(log, name)


def _value(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise BenchError(f"no single reading of {name} in the ngspice log")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"the reading of {name} is garbled: {found[0]!r}") from None


def _sweep(log):
    """[(temp, vout)] from the log of the temperature loop."""
    rows = re.findall(r"(?ms)^sweep_temp (\S+)\s*$(?:(?!^sweep_temp ).)*?^vout_at\s*=\s*(\S+)\s*$", log)
    temperatures = [float(temp) for temp, _ in rows]
    if temperatures != [float(temp) for temp in TEMPERATURES]:
        raise BenchError(f"the temperature loop gave {len(rows)} of {len(TEMPERATURES)} points")
    try:
        return [(float(temp), float(vout)) for temp, vout in rows]
    except ValueError:
        raise BenchError("a reading of the temperature loop is garbled") from None


def run(folder):
    folder.mkdir(parents=True, exist_ok=True)

    # Read the output at code 64 and 27 C
    log = _simulate(folder, "read", _deck("trim bench: reading at code 64", trim.MIDSCALE, _reading("vout_read")))
    untrimmed = _settled(log, "vout_read")
    print(f"vout_untrimmed = {untrimmed:.6f}", flush=True)

    # Choose the code; a core that never started fails here
    code = trim.code_for(untrimmed, TRIM_TEMP)
    print(f"code = {code}", flush=True)

    # Read again at code 64, apply the code, read, and sweep temperature
    control = "\n".join([
        _reading("vout_check"),
        *(f"alter vt{bit} dc = {((code >> bit) & 1) * float(os.environ.get('SIGNOFF_VDDL', '1.8')):g}" for bit in range(7)),
        _reading("vout_trimmed"),
        f"foreach celsius {' '.join(str(temp) for temp in TEMPERATURES)}",
        "option temp=$celsius", 'echo "sweep_temp $celsius"', _reading("vout_at"), "end",
    ])
    log = _simulate(folder, "sweep", _deck(f"trim bench: code {code} and temperature sweep", trim.MIDSCALE, control))
    check = _settled(log, "vout_check")
    if abs(check - untrimmed) > SAME_SAMPLE_UV * 1e-6:
        raise BenchError(f"the second run read {check:.7f} V at code 64, the first {untrimmed:.7f} V: not the same sample")
    trimmed = _settled(log, "vout_trimmed")
    landing = abs(trimmed - trim.ideal(TRIM_TEMP)) * 1e3
    print(f"vout_trimmed = {trimmed:.6f}")
    print(f"landing_mv = {landing:.4f}")

    # Error against the ideal line
    errors = [(temp, (vout - trim.ideal(temp)) / trim.SLOPE) for temp, vout in _sweep(log)]
    for temp, error in errors:
        print(f"trim: {temp:6.1f} C  error {error:+.3f} C")
    worst = max(errors, key=lambda pair: abs(pair[1]))
    print(f"error_c = {abs(worst[1]):.4f}")
    print(f"trim: worst error {worst[1]:+.3f} C at {worst[0]:g} C with code {code}")
    drift = max(_drifts(log))
    if drift > SETTLED_MV:
        raise BenchError(f"vout still moved by {drift:.3f} mV at the end of a run of the temperature sweep")
    print(f"settle_mv = {drift:.4f}")
    print(f"fallback_ops = {oplog.fallbacks(log)}")


def main():
    try:
        run(Path(_environment("SIGNOFF_DIR")))
    except (BenchError, trim.TrimError, oplog.LogError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"Error: trim bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
