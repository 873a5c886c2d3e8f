#!/usr/bin/env python3
"""Datasheet curves and characteristics table."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

# Import the bench's own log reader and the README table's netlist words from the project
ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]

from bantos import trim, trim_bench  # noqa: E402
from results_table import netlists  # noqa: E402

TABLE = "datasheet_characteristics.rst"
STRESS_TABLE = "datasheet_stress.rst"
WAKE_TABLE = "datasheet_wake.rst"
# Stress figure of each mode; vddl_loss comes from its own bench at 3.0 and 3.3 V, the others at 3.6 V
STRESS_FIGURES = {"wake": "stress.worst_v_wake", "ramp_pd": "stress.worst_v_ramp_pd",
                  "vddl_absent": "stress.worst_v_vddl_absent", "vddl_loss": "vddl_loss.worst_v_loss",
                  "dc": "stress.worst_v_dc"}
STRESS_MODES = list(STRESS_FIGURES)
WAKE_FILE = "wake.txt"
WAKE_RELEASE_US = 70        # the power bench releases pd at 70 us
MODEL_BENCH = "model"       # its rows compare the Verilog-A model with the transistors
NOT_MEASURED = "not measured"
NONE_AT_TYPICAL = "\u2014"


class DatasheetError(Exception):
    """An input is missing or garbled, so nothing is written."""


@dataclass
class Row:
    name: str
    about: str
    figure: str
    unit: str
    low: float | None = None
    high: float | None = None
    stretch: bool = False
    values: list = field(default_factory=list)

    def margin(self, value):
        """Distance to the nearer limit, negative outside."""
        margins = ([self.high - value] if self.high is not None else []) + ([value - self.low] if self.low is not None else [])
        return min(margins)

    def worst(self, values):
        return min(values, key=self.margin)

    def limit_text(self):
        words = [f"{sense} {limit:g}" for sense, limit in (("at least", self.low), ("at most", self.high)) if limit is not None]
        return ", ".join(words) + " (stretch goal)" * (self.stretch and "stretch goal" not in self.about)


@dataclass(frozen=True)
class Where:
    corner: str
    conditions: tuple = ()
    sample: int | None = None


@dataclass
class Run:
    folder: Path
    name: str
    netlists: str
    corners: list
    typical: str
    rows: list


# Inputs

def read_where(text):
    """Corner, conditions and sample of a values.csv 'where' such as 'tt_27C_3v3 temp=27 sample 20'."""
    match = re.fullmatch(r"(\S+)((?:\s+\w+=\S+)*)(?:\s+sample\s+(\d+))?", text.strip())
    if not match:
        raise ValueError(f"the place {text!r} is not a corner with conditions")
    conditions = tuple(tuple(pair.split("=", 1)) for pair in match[2].split())
    return Where(match[1], conditions, int(match[3]) if match[3] else None)


def read_config(path, seen=()):
    """Corners and [[spec]] rows of a configuration, its includes first."""
    if path in seen:
        raise DatasheetError(f"{path} includes itself")
    try:
        config = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"there is no configuration {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not valid TOML: {error}") from None
    corners, specs = [], []
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more_corners, more_specs = read_config(ROOT / include, (*seen, path))
        corners += more_corners
        specs += more_specs
    return corners + config.get("corner", []), specs + config.get("spec", [])


def spec_row(spec, path):
    try:
        row = Row(spec["name"], spec.get("about", spec["name"]), spec["figure"], spec.get("unit", ""),
                  spec.get("min"), spec.get("max"), bool(spec.get("stretch", False)))
    except KeyError as error:
        raise DatasheetError(f"a [[spec]] row of {path} has no {error.args[0]}") from None
    if row.low is None and row.high is None:
        raise DatasheetError(f"row {row.name} of {path} has neither min nor max")
    return row


def read_values(path, rows):
    """Fill each row's values from a values.csv written by signoff."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except FileNotFoundError:
        raise DatasheetError(f"there is no {path}; the run did not finish") from None
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path} does not begin with the header row,where,value,unit,netlist")
    by_name = {row.name: row for row in rows}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != 5:
            raise DatasheetError(f"{path}:{number} has {len(line)} fields instead of 5")
        name, where, value, unit, _ = line
        if name not in by_name:
            raise DatasheetError(f"{path}:{number} has the row {name}, which the configuration does not define")
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: the value {value!r} of row {name} is not a number") from None
        if not math.isfinite(number_value):
            raise DatasheetError(f"{path}:{number}: the value {value!r} of row {name} is not finite")
        try:
            place = read_where(where)
        except ValueError as error:
            raise DatasheetError(f"{path}:{number}: {error}") from None
        row = by_name[name]
        if unit != row.unit:
            raise DatasheetError(f"{path}:{number}: row {name} is in {unit!r}, its definition in {row.unit!r}")
        row.values.append((number_value, place))


def read_run(folder, signoff):
    print(f"datasheet: reading the run {folder}")
    if not folder.is_dir():
        raise DatasheetError(f"there is no run folder {folder}")
    try:
        report = json.loads((folder / "report.json").read_text())
    except FileNotFoundError:
        raise DatasheetError(f"there is no {folder / 'report.json'}; the run did not finish") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{folder / 'report.json'} is not JSON: {error}") from None
    if not report.get("name"):
        raise DatasheetError(f"{folder / 'report.json'} names no configuration")
    path = signoff / f"{report['name']}.toml"
    corners, specs = read_config(path)
    rows = [spec_row(spec, path) for spec in specs]
    read_values(folder / "spec" / "values.csv", rows)
    typical = [corner["name"] for corner in corners if corner.get("process") == "tt"]
    if len(typical) != 1:
        raise DatasheetError(f"{path} has {len(typical)} corners of process tt instead of one")
    measured = sum(bool(row.values) for row in rows)
    print(f"datasheet: {report['name']}: {measured} of {len(rows)} rows measured, {netlists(report)}")
    return Run(folder, report["name"], netlists(report), [corner["name"] for corner in corners], typical[0], rows)


def read_sweep(folder):
    """[(temp, vout)] of one trim run's temperature sweep."""
    path = folder / "sweep.log"
    try:
        return trim_bench.sweep_readings(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"there is no {path}") from None
    except trim_bench.BenchError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_trim_runs(run):
    """{folder name: sweep} of the trim bench at each corner and sample, at the trim temperature."""
    bench = run.folder / "spec" / "trim"
    suffix = f"_temp_{trim_bench.TRIM_TEMP:g}"
    pattern = re.compile("(" + "|".join(map(re.escape, run.corners)) + ")" + re.escape(suffix) + r"(_sample_\d+)?")
    folders = sorted(path for path in bench.glob("*") if path.is_dir() and pattern.fullmatch(path.name))
    missing = [corner for corner in run.corners if not (bench / (corner + suffix)).is_dir()]
    if missing:
        raise DatasheetError(f"{bench} has no trim run at {', '.join(missing)}")
    sweeps = {folder.name: read_sweep(folder) for folder in folders}
    samples = sum("_sample_" in name for name in sweeps)
    if not samples:
        raise DatasheetError(f"{bench} holds no mismatch sample")
    print(f"datasheet: read {len(sweeps)} trim sweeps, {samples} of them mismatch samples")
    return sweeps


def read_wake(run):
    """{corner: [(time_us, vout)]} from the power bench's wake-up waveform."""
    waves = {}
    for corner in run.corners:
        path = run.folder / "spec" / "power" / corner / WAKE_FILE
        try:
            lines = path.read_text().split("\n")
        except FileNotFoundError:
            raise DatasheetError(f"there is no {path}; the power bench of this run does not write its waveform") from None
        if lines[0].split() != ["wake_time", "wake_vout"]:
            raise DatasheetError(f"{path} does not begin with the header wake_time wake_vout")
        points = []
        for number, line in enumerate(lines[1:], start=2):
            if line.strip():
                try:
                    time, vout = map(float, line.split())
                except ValueError:
                    time = vout = math.nan
                if not math.isfinite(time) or not math.isfinite(vout):
                    raise DatasheetError(f"{path}:{number} is not a time and a voltage")
                points.append((time * 1e6, vout))
        resting = [vout for time, vout in points if time <= WAKE_RELEASE_US]
        if not resting or points[-1][0] <= WAKE_RELEASE_US:
            raise DatasheetError(f"{path} does not span the release of pd at {WAKE_RELEASE_US} us")
        waves[corner] = points
        print(f"datasheet: wake-up at {corner}: vout {resting[-1]:.4g} V at {WAKE_RELEASE_US} us, lowest {min(vout for _, vout in points):.4g} V, "
              f"{points[-1][1]:.4g} V at {points[-1][0]:g} us")
    return waves


def stress_by_mode(run):
    """{mode: {corner: worst volts}} at each corner's own temperature, the highest over its supplies, and the limit."""
    table, limits = {}, set()
    for mode, figure in STRESS_FIGURES.items():
        table[mode] = {}
        for row in run.rows:
            if row.figure != figure:
                continue
            for value, place in row.values:
                if place.sample is None and "temp" not in dict(place.conditions):
                    table[mode][place.corner] = max(value, table[mode].get(place.corner, value))
                    limits.add(row.high)
        missing = [corner for corner in run.corners if corner not in table[mode]]
        if missing:
            raise DatasheetError(f"the run holds no {figure} at {', '.join(missing)}")
    if len(limits) != 1:
        raise DatasheetError(f"the stress rows by mode have the limits {sorted(limits, key=str)} instead of one")
    return table, limits.pop()


def error_limit(run):
    limits = {row.high for row in run.rows if row.figure == "trim.error_c" and not row.stretch}
    if len(limits) != 1:
        raise DatasheetError(f"the trim error rows have the limits {sorted(limits, key=str)} instead of one")
    return limits.pop()


# Characteristics table

def source(row, run):
    if not run.netlists.startswith("extracted"):
        netlist = "schematic"
    else:
        netlist = "extracted core" + ", other blocks schematic" * run.netlists.endswith("other blocks schematic")
    if row.figure.split(".")[0] == MODEL_BENCH:
        return f"model against {netlist}"
    return netlist


def summary(row, run):
    """Minimum, typical and maximum of a row as text, or not measured."""
    if not row.values:
        return [NOT_MEASURED] * 3
    numbers = [value for value, _ in row.values]
    typical = [value for value, place in row.values if place.corner == run.typical and place.sample is None]
    return [f"{min(numbers):.5g}", f"{row.worst(typical):.5g}" if typical else NONE_AT_TYPICAL, f"{max(numbers):.5g}"]


def characteristics(runs):
    lines = [
        ".. Generated by scripts/datasheet.py from the sign-off runs; do not edit by hand.",
        f".. Runs: {', '.join(run.name for run in runs)}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 40 10 10 10 18 6 20",
        "",
        "   * - Parameter",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Limit",
        "     - Unit",
        "     - Netlist",
    ]
    for run in runs:
        for row in run.rows:
            cells = [f"{row.about} (``{row.name}``)", *summary(row, run), row.limit_text(), row.unit, source(row, run)]
            lines += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    typical = " and ".join(sorted({run.typical for run in runs}))
    lines += ["", f"Each row's minimum and maximum are taken over every corner, condition and mismatch sample of its "
              f"run, and its typical value at {typical} without mismatch, the worst of them where the row runs at "
              "several conditions there. An em dash in the typical column means that the row runs only on mismatch "
              "samples or only at other corners.", ""]
    lines += [f"* Run {run.name}: {run.netlists}." for run in runs]
    return "\n".join(lines) + "\n"


def wake_levels(points):
    """vout at the release of pd, its lowest value after it, and its last value."""
    resting = [vout for time, vout in points if time <= WAKE_RELEASE_US]
    waking = [vout for time, vout in points if time > WAKE_RELEASE_US]
    return resting[-1], min(waking), points[-1][1]


def included_table(run, header, rows, note):
    """A generated list table for the datasheet to include, with a note under it."""
    lines = [
        ".. Generated by scripts/datasheet.py from the sign-off runs; do not edit by hand.",
        f".. Run: {run.name}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    for cells in [header, *rows]:
        lines += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    lines += ["", f"{note} Run {run.name}: {run.netlists}."]
    return "\n".join(lines) + "\n"


def wake_table(run, waves):
    """The wake-up waveform's levels at each corner."""
    header = ["Corner", f"vout at {WAKE_RELEASE_US} us, after 30 us powered down", "Lowest vout after pd falls",
              "vout at the end of the run"]
    rows = [[corner, *(f"{level:.3f} V" for level in wake_levels(points))] for corner, points in waves.items()]
    return included_table(run, header, rows, f"Power bench, trim code 64, pd released at {WAKE_RELEASE_US} us.")


def stress_table(run, table, limit):
    """Worst terminal voltage of each mode at each corner, marked where it is over the limit."""
    corners = [corner for corner in run.corners if all(corner in table[mode] for mode in STRESS_MODES)]
    rows = [[mode, *(f"{table[mode][corner]:.4g}" + " (over)" * (table[mode][corner] > limit) for corner in corners)]
            for mode in STRESS_MODES]
    return included_table(run, ["Mode (V)", *corners], rows,
                          f"Limit {limit:g} V in every mode. Stress bench at 3.6 V, and for vddl_loss the vddl-loss bench, "
                          "the higher of 3.0 and 3.3 V.")


# Plots

def plot_transfer(axes, run, sweeps):
    temps = [float(temp) for temp in trim_bench.TEMPERATURES]
    axes.plot(temps, [trim.ideal(temp) for temp in temps], color="0.6", linestyle="--", label="ideal 6.0 mV/K")
    for corner in run.corners:
        sweep = sweeps[f"{corner}_temp_{trim_bench.TRIM_TEMP:g}"]
        axes.plot([temp for temp, _ in sweep], [vout for _, vout in sweep], marker=".", label=corner)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("vout (V)")


def plot_error(axes, run, sweeps, limit):
    for name, sweep in sweeps.items():
        if "_sample_" in name:
            axes.plot(*zip(*trim.errors_c(sweep)), color="0.75", linewidth=0.6)
    for corner in run.corners:
        axes.plot(*zip(*trim.errors_c(sweeps[f"{corner}_temp_{trim_bench.TRIM_TEMP:g}"])), marker=".", label=corner)
    for level in (limit, -limit):
        axes.axhline(level, color="red", linestyle="--", linewidth=1)
    axes.plot([], [], color="0.75", label="mismatch samples")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Error after trim (C)")


def plot_wake(axes, run, waves):
    for corner in run.corners:
        axes.plot(*zip(*waves[corner]), label=corner)
    axes.axvline(WAKE_RELEASE_US, color="0.6", linestyle="--", linewidth=1)
    axes.set_xlabel("Time (us), pd released at 70 us")
    axes.set_ylabel("vout (V)")


def plot_stress(axes, run, table, limit):
    width = 0.8 / len(run.corners)
    for index, corner in enumerate(run.corners):
        axes.bar([mode + index * width - 0.4 + width / 2 for mode in range(len(STRESS_MODES))],
                 [table[mode][corner] for mode in STRESS_MODES], width, label=corner)
    axes.axhline(limit, color="red", linestyle="--", linewidth=1)
    axes.set_xticks(range(len(STRESS_MODES)), STRESS_MODES)
    axes.set_ylim(1.5, max(limit, *(value for by_corner in table.values() for value in by_corner.values())) + 0.1)
    axes.set_ylabel("Worst thin-oxide terminal voltage (V)")


def plotting():
    """pyplot on the Agg backend."""
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is not installed; make datasheet installs it into build/venv") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def draw(path, plot, *args):
    pyplot = plotting()
    figure, axes = pyplot.subplots(figsize=(6.4, 3.8), dpi=100)
    plot(axes, *args)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
    print(f"datasheet: wrote {path} ({path.stat().st_size // 1024} kB)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="build/signoff/bantos, the sensor's run, for the curves and its rows")
    parser.add_argument("more", type=Path, nargs="*", help="further runs whose rows join the table, such as build/signoff/bantos_core")
    parser.add_argument("--signoff", type=Path, default=ROOT / "signoff", help="folder of the configurations named in each report")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc", help="folder for the plots and the table")
    args = parser.parse_args(argv)

    # Read and check every input before anything is written
    try:
        runs = [read_run(folder, args.signoff) for folder in [args.run, *args.more]]
        sensor = runs[0]
        sweeps = read_trim_runs(sensor)
        limit = error_limit(sensor)
        waves = read_wake(sensor)
        stress, stress_limit = stress_by_mode(sensor)
        table = characteristics(runs)
        modes = stress_table(sensor, stress, stress_limit)
        wake = wake_table(sensor, waves)
        plotting()
    except (DatasheetError, OSError) as error:
        print(f"Error: datasheet: {error}", file=sys.stderr)
        return 1

    # Write the plots and the table
    args.doc.mkdir(parents=True, exist_ok=True)
    draw(args.doc / "datasheet_vout.png", plot_transfer, sensor, sweeps)
    draw(args.doc / "datasheet_error.png", plot_error, sensor, sweeps, limit)
    draw(args.doc / "datasheet_wake.png", plot_wake, sensor, waves)
    draw(args.doc / "datasheet_stress.png", plot_stress, sensor, stress, stress_limit)
    path = args.doc / TABLE
    path.write_text(table)
    print(f"datasheet: wrote {path} ({sum(len(run.rows) for run in runs)} rows)")
    for name, text in ((STRESS_TABLE, modes), (WAKE_TABLE, wake)):
        path = args.doc / name
        path.write_text(text)
        print(f"datasheet: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
