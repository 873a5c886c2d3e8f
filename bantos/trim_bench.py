"""Trim bench: read, trim and sweep one sample."""

import re
import subprocess
import sys
from pathlib import Path

from . import oplog, trim
from .sensor_run import BenchError, SETTLED_MV, deck, drifts, environment, reading, set_code, settled, simulate

TRIM_TEMP = 27.0
TEMPERATURES = range(-40, 126, 15)
SAME_SAMPLE_UV = 1.0    # the two runs of one sample must read the same at code 64


def sweep_readings(log):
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
    log = simulate(folder, "read", deck("trim bench: reading at code 64", trim.MIDSCALE, reading("vout_read")), "trim")
    untrimmed = settled(log, "vout_read")
    print(f"vout_untrimmed = {untrimmed:.6f}", flush=True)

    # Choose the code; a core that never started fails here
    code = trim.code_for(untrimmed, TRIM_TEMP)
    print(f"code = {code}", flush=True)

    # Read again at code 64, apply the code, read, and sweep temperature
    control = "\n".join([
        reading("vout_check"),
        *set_code(code),
        reading("vout_trimmed"),
        f"foreach celsius {' '.join(str(temp) for temp in TEMPERATURES)}",
        "option temp=$celsius", 'echo "sweep_temp $celsius"', reading("vout_at"), "end",
    ])
    log = simulate(folder, "sweep", deck(f"trim bench: code {code} and temperature sweep", trim.MIDSCALE, control, temp=TRIM_TEMP), "trim")
    check = settled(log, "vout_check")
    if abs(check - untrimmed) > SAME_SAMPLE_UV * 1e-6:
        raise BenchError(f"the second run read {check:.7f} V at code 64, the first {untrimmed:.7f} V: not the same sample")
    trimmed = settled(log, "vout_trimmed")
    landing = abs(trimmed - trim.ideal(TRIM_TEMP)) * 1e3
    print(f"vout_trimmed = {trimmed:.6f}")
    print(f"landing_mv = {landing:.4f}")

    # Error against the ideal line
    errors = trim.errors_c(sweep_readings(log))
    for temp, error in errors:
        print(f"trim: {temp:6.1f} C  error {error:+.3f} C")
    worst = max(errors, key=lambda pair: abs(pair[1]))
    print(f"error_c = {abs(worst[1]):.4f}")
    print(f"trim: worst error {worst[1]:+.3f} C at {worst[0]:g} C with code {code}")
    drift = max(drifts(log))
    if drift > SETTLED_MV:
        raise BenchError(f"vout still moved by {drift:.3f} mV at the end of a run of the temperature sweep")
    print(f"settle_mv = {drift:.4f}")
    print(f"fallback_ops = {oplog.fallbacks(log)}")


def main():
    try:
        run(Path(environment("SIGNOFF_DIR")))
    except (BenchError, trim.TrimError, oplog.LogError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"Error: trim bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
