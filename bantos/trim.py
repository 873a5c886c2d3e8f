"""One-point gain trim."""

import argparse
import math
import sys

SLOPE = 6.0e-3          # V/K at the output
KELVIN = 273.15
MIDSCALE = 64
CODES = range(128)
STEP = 0.0012446       # relative output change per code: Ru/R2(64) of the trim chain
STARTED = 0.10          # an untrimmed output further than this from the ideal line means the core never started


class TrimError(Exception):
    """The reading can't be trimmed: missing, garbled, not started or out of reach."""


def ideal(temp_c):
    """Ideal output in volts at temp_c."""
    return SLOPE * (temp_c + KELVIN)


def errors_c(readings):
    """[(temp, error in C)] of [(temp, vout)] readings against the ideal line."""
    return [(temp, (vout - ideal(temp)) / SLOPE) for temp, vout in readings]


def _number(value, what):
    if isinstance(value, str):
        try:
            value = float(value.strip())
        except ValueError:
            raise TrimError(f"the {what} {value!r} is not a number") from None
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TrimError(f"no {what} was given")
    if not math.isfinite(value):
        raise TrimError(f"the {what} {value} is not finite")
    return float(value)


def code_for(vout, temp_c, step=STEP):
    """Trim code for an output vout read at code 64 and temperature temp_c (C)."""
    vout, temp_c = _number(vout, "output reading"), _number(temp_c, "temperature")
    if not -60 <= temp_c <= 160:
        raise TrimError(f"the temperature {temp_c} C is outside the sensor's range")
    target = ideal(temp_c)
    if abs(vout / target - 1) > STARTED:
        raise TrimError(f"{vout:.4f} V is more than {STARTED:.0%} from the ideal {target:.4f} V at {temp_c:g} C; "
                        "the core has not started")

    # Solve the linear law vout(code) = vout(64) * (1 + (code - 64) * step)
    code = MIDSCALE + round((target / vout - 1) / step)
    if code not in CODES:
        raise TrimError(f"{vout:.4f} V at {temp_c:g} C needs code {code}, outside 0 to 127")
    return code


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bantos.trim", description="Trim code from one output reading at code 64.")
    parser.add_argument("--vout", required=True, help="output in volts, read at code 64")
    parser.add_argument("--temp", required=True, help="die temperature of the reading in C")
    args = parser.parse_args(argv)
    try:
        code = code_for(args.vout, args.temp)
    except TrimError as error:
        print(f"Error: trim: {error}", file=sys.stderr)
        return 2
    print(code)
    return 0


if __name__ == "__main__":
    sys.exit(main())
