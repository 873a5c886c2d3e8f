"""Transistor runs of the whole sensor for the command benches."""

import math
import os
import re
import subprocess
from pathlib import Path

SETTLE_US = 80          # each reading ends a power-up transient of this length
WINDOW_US = 5           # and averages vout over its last microseconds
SETTLED_MV = 0.3        # largest change between the last two windows, 0.05 C
ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix|no convergence")

CIRCUIT = """\
* supplies
vvddh vddh 0 {supply}
vvddl vddl 0 {{vddl}}

* power-down and trim pins through 1 kOhm
vpd pd_drive 0 {pd}
rpd pd_drive pd 1k
{trim_sources}

* sensor and ADC load
xdut vddh vddl 0 pd trim6 trim5 trim4 trim3 trim2 trim1 trim0 vout bantos
rload vout vout_load 2k
cload vout_load 0 10p
"""


class BenchError(Exception):
    """A simulation failed or gave no usable reading."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def vddl():
    """The low rail of the corner in volts."""
    try:
        return float(os.environ.get("SIGNOFF_VDDL", "1.8"))
    except ValueError:
        raise BenchError(f"SIGNOFF_VDDL is not a number: {os.environ['SIGNOFF_VDDL']!r}") from None


def trim_sources(code):
    return "\n".join(f"vt{bit} trim{bit}_drive 0 {{{(code >> bit) & 1}*vddl}}\nrt{bit} trim{bit}_drive trim{bit} 1k"
                     for bit in range(6, -1, -1))


def set_code(code, level=None):
    """Control lines that move the trim pins to code, high at level or else at the corner's vddl."""
    level = vddl() if level is None else level
    return [f"alter vt{bit} dc = {((code >> bit) & 1) * level:g}" for bit in range(7)]


def deck(title, code, control, vddh="{vdd}", pd="0", temp=27.0, extra="", ramp=True):
    """A deck of the sensor with its pins, supplies and load, around the control lines; with ramp,
    VDDH rises from 0 in 10 us as at power-up."""
    header, cells = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    top = Path.cwd() / "cells" / "bantos.spice"
    return (f"* {title}\n.include \"{header}\"\n.include \"{cells}\"\n.include \"{top}\"\n\n"
            + CIRCUIT.format(supply=f"pwl(0 0 10u {vddh})" if ramp else vddh, pd=pd, trim_sources=trim_sources(code)) + extra
            + f"\n.control\nset num_threads=1\noption temp={temp:g}\n{control}\n.endc\n.end\n")


def simulate(folder, name, text, bench):
    """Run one deck in folder with ngspice and return its log; any ngspice error fails."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    print(f"{bench}: running {path.name}", flush=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        found = ERROR.search(log)
        raise BenchError(f"ngspice failed in {name}: {found[0] if found else f'exit code {done.returncode}'}; see {folder / (name + '.log')}")
    return log


def reading(name, supply=False):
    """Control lines that power the sensor up and print vout, its change over the last two windows,
    and with supply the mean VDDH current of the last window."""
    end, start, early = SETTLE_US, SETTLE_US - WINDOW_US, SETTLE_US - 4 * WINDOW_US
    lines = [
        f"tran 100n {end}u 0 200n",
        f"meas tran last avg v(vout) from={start}u to={end}u",
        f"meas tran earlier avg v(vout) from={early}u to={early + WINDOW_US}u",
        f"let {name} = last", f"let {name}_drift = abs(last - earlier)*1e3",
        f"print {name}", f"print {name}_drift",
    ]
    if supply:
        lines += [f"meas tran supply avg i(vvddh) from={start}u to={end}u", f"let {name}_idd = -supply", f"print {name}_idd"]
    return "\n".join(lines)


def drifts(log):
    return [float(value) for value in re.findall(r"(?m)^\S+_drift\s*=\s*(\S+)\s*$", log)]


def settled(log, name):
    """The reading of name, after checking that vout had settled before it was taken."""
    drift = value(log, f"{name}_drift")
    if drift > SETTLED_MV:
        raise BenchError(f"vout still moved by {drift:.3f} mV at the end of the {SETTLE_US} us run for {name}")
    return value(log, name)


def value(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise BenchError(f"no single reading of {name} in the ngspice log")
    try:
        number = float(found[0])
    except ValueError:
        number = math.nan
    if not math.isfinite(number):
        raise BenchError(f"the reading of {name} is garbled: {found[0]!r}")
    return number
