"""Model records: the transfer at every code and the error after trim, from the Verilog-A model."""

import argparse
import json
import math
import subprocess
import sys
from pathlib import Path

from . import trim
from .model_bench import compile_model, model_deck
from .sensor_run import BenchError, set_code, simulate

TEMPERATURES = range(-40, 126)
CODES = range(128)
VDDL = 1.8
CORNER_ORDER = ["tt_27C_3v3", "ss_n40C_3v0", "ff_125C_3v6"]


class RecordError(Exception):
    """A run folder, a parameter file or a model run is missing or unusable."""


def corner_parameters(run):
    """{corner: parameters} from the model bench's folders of a sign-off run."""
    folders = sorted((run / "spec" / "model").glob("*/model_parameters.json"))
    if not folders:
        raise RecordError(f"no model_parameters.json under {run / 'spec' / 'model'}; run the model bench first")
    found = {}
    for path in folders:
        try:
            parameters = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise RecordError(f"{path} is garbled: {error}") from None
        if not isinstance(parameters, dict) or not all(isinstance(value, (int, float)) and math.isfinite(value)
                                                       for value in parameters.values()):
            raise RecordError(f"{path} holds a parameter that is not a number")
        found[path.parent.name.split("_temp_")[0]] = parameters
    order = lambda corner: (CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER), corner)
    return {corner: found[corner] for corner in sorted(found, key=order)}


def transfer_deck(osdi, parameters, output):
    """A deck that sweeps the model over temperature at every code and writes one file per code."""
    control = ["set wr_singlescale"]
    for code in CODES:
        control += set_code(code, VDDL) + [f"dc temp {TEMPERATURES[0]} {TEMPERATURES[-1]} 1", f"wrdata {output}/code_{code} v(vout)"]
    return model_deck("model records: transfer at every code", parameters, osdi, control, VDDL)


def read_sweep(path):
    """[(temp, vout)] of one code's sweep, which must cover the whole range."""
    if not path.is_file():
        raise RecordError(f"the model run wrote no {path.name}")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            temp, vout = float(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise RecordError(f"{path.name} has a garbled line: {line!r}") from None
        rows.append((temp, vout))
    if [round(temp) for temp, _ in rows] != list(TEMPERATURES):
        raise RecordError(f"{path.name} covers {len(rows)} of {len(TEMPERATURES)} temperatures")
    return rows


def transfer(folder, osdi, parameters):
    """{code: [(temp, vout)]} of the model with these parameters."""
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    simulate(folder, "transfer", transfer_deck(osdi, parameters, folder), "model records")
    return {code: read_sweep(folder / f"code_{code}") for code in CODES}


def trimmed_error(curves):
    """(code, [(temp, error_c)]) after the one-point trim at 27 C by the production procedure."""
    middle = dict(curves[trim.MIDSCALE])
    if 27.0 not in middle:
        raise RecordError("the transfer at code 64 has no point at 27 C")
    code = trim.code_for(middle[27.0], 27.0)
    return code, trim.errors_c(curves[code])


def worst(errors):
    """(|error|, temp) of the largest error; the first of equal ones."""
    if not errors:
        raise RecordError("no errors to judge")
    temp, error = max(errors, key=lambda pair: abs(pair[1]))
    return abs(error), temp


def simple_table(header, rows):
    """A reStructuredText simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *(line(row) for row in rows), rule])


def transfer_table(results):
    rows = []
    for corner, curves in results.items():
        for code in (0, trim.MIDSCALE, 127):
            points = dict(curves[code])
            slope = (points[125.0] - points[-40.0]) / 165 * 1e3
            rows.append([corner, code, f"{points[-40.0]:.4f} V", f"{points[27.0]:.4f} V", f"{points[125.0]:.4f} V", f"{slope:.4f} mV/K"])
    return simple_table(["Corner", "Code", "-40 C", "27 C", "125 C", "Mean slope"], rows)


def error_table(trims):
    """Worst error of each corner from {corner: (code, [(temp, error_c)])}."""
    rows = []
    for corner, (code, errors) in trims.items():
        size, temp = worst(errors)
        rows.append([corner, code, f"{size:.3f} C", f"{temp:g} C"])
    return simple_table(["Corner", "Trim code", "Worst error after trim", "At"], rows)


UNITS = {"ptat_gain": ("mV/K", 1e3), "ptat_offset": ("mV", 1e3), "ptat_curvature": ("uV/K^2", 1e6),
         "trim_step": ("% per code", 1e2), "line_sens": ("mV/V", 1e3), "rout": ("Ohm", 1), "rout_pd": ("MOhm", 1e-6),
         "rest_ratio": ("of VDDH", 1), "idd_run": ("uA", 1e6), "idd_run_slope": ("uA/V", 1e6), "idd_pd": ("uA", 1e6),
         "tau_wake": ("us", 1e6)}


def parameter_table(parameters):
    """The fitted parameters of each corner, in the units of the datasheet."""
    corners = list(parameters)
    rows = []
    for name, (unit, scale) in UNITS.items():
        missing = [corner for corner in corners if name not in parameters[corner]]
        if missing:
            raise RecordError(f"no {name} in the parameters of {', '.join(missing)}")
        rows.append([f"``{name}``", unit, *(f"{parameters[corner][name] * scale:.5g}" for corner in corners)])
    return simple_table(["Parameter", "Unit", *corners], rows)


def plot(results, target, kind):
    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        raise RecordError("matplotlib is not installed; make installs it into build/venv") from None
    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    if kind == "transfer":
        corner = "tt_27C_3v3" if "tt_27C_3v3" in results else next(iter(results))
        for code, curve in results[corner].items():
            if code % 16 and code != 127:
                continue
            axes.plot([temp for temp, _ in curve], [vout for _, vout in curve], color="tab:blue", linewidth=0.3)
        axes.plot(list(TEMPERATURES), [trim.ideal(temp) for temp in TEMPERATURES], color="black", linewidth=1, label="6.0 mV/K")
        axes.set_ylabel("vout (V)")
        axes.set_title(f"Model, {corner} parameters, VDDH 3.3 V, every 16th code and 127", fontsize=9)
    else:
        for corner, (code, errors) in results.items():
            axes.plot([temp for temp, _ in errors], [error for _, error in errors], label=f"{corner}, code {code}")
        for limit in (-3.5, 3.5):
            axes.axhline(limit, color="red", linestyle="--", linewidth=0.8)
        axes.set_ylabel("error after trim (C)")
        axes.set_title("Model, one-point trim at 27 C, VDDH 3.3 V", fontsize=9)
    axes.set_xlabel("temperature (C)")
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)
    pyplot.close(figure)


def record(document, name, command, body):
    """Replace the block of one record in the records document, keeping the others."""
    text = document.read_text() if document.is_file() else ""
    start, end = f".. {name} record", f".. end of {name} record"
    block = f"{start}\n\n{body}\n\nMade by ``{command}``.\n\n{end}"
    if start in text and end in text:
        text = text[:text.index(start)] + block + text[text.index(end) + len(end):]
    else:
        raise RecordError(f"{document} has no place for the {name} record")
    document.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bantos.model_records", description=__doc__)
    parser.add_argument("kind", choices=["transfer", "error", "parameters"])
    parser.add_argument("--run", default="build/signoff/bantos", help="sign-off run folder with the model bench's runs")
    parser.add_argument("--out", default="build/model_records", help="work folder")
    parser.add_argument("--doc", default="doc/model_records.rst", help="records document")
    args = parser.parse_args(argv)
    command = f"make model-{args.kind} RUN={args.run}"
    try:
        print(f"model records: reading parameters from {args.run}", flush=True)
        parameters = corner_parameters(Path(args.run))
        if args.kind == "parameters":
            body = parameter_table(parameters)
            print(body)
            record(Path(args.doc), args.kind, command, body)
            print(f"model records: wrote the parameters record in {args.doc}")
            return 0
        out = Path(args.out).resolve()
        out.mkdir(parents=True, exist_ok=True)
        osdi = compile_model(out)
        results = {}
        for corner, values in parameters.items():
            print(f"model records: {corner}, {len(CODES)} codes from {TEMPERATURES[0]} to {TEMPERATURES[-1]} C", flush=True)
            results[corner] = transfer(out / corner, osdi, values)
        if args.kind == "transfer":
            body = transfer_table(results)
        else:
            results = {corner: trimmed_error(curves) for corner, curves in results.items()}
            body = error_table(results)
        print(body)
        picture = Path("doc") / f"model_{args.kind}.png"
        plot(results, picture, args.kind)
        record(Path(args.doc), args.kind, command, body)
        print(f"model records: wrote {picture} and the {args.kind} record in {args.doc}")
    except (RecordError, BenchError, trim.TrimError, OSError, subprocess.TimeoutExpired) as error:
        print(f"Error: model records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
