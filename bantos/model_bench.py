"""Model bench: fit the Verilog-A model to block runs and compare it with the transistors."""

import json
import math
import subprocess
import sys
from pathlib import Path

from . import oplog
from .sensor_run import BenchError, deck, environment, reading, set_code, settled, simulate, value, vddl

MODEL = Path(__file__).resolve().parent.parent / "model" / "bantos.va"
VDDH_NOM = 3.3
SUPPLIES = (3.0, 3.3, 3.6)
CODES = (0, 32, 64, 96, 127)
MIDSCALE = 64
FIT_TEMPERATURES = (-40.0, 27.0, 125.0)
COMPARE_TEMP = 27.0
TRIM_VOLTS = 0.9        # across the trim chain alone, vptat at 27 C
PROBE_UA = 2.0          # pushed into vout to read the source resistance
PROBE_DOWN_NA = 1.0     # drawn from vout powered down, where it is held only by leakage
WAKE_BAND_MV = 3.0      # wake-up ends within 0.5 C of the running output
KELVIN = 273.15


def point(vddh, code):
    return f"v{round(vddh * 10)}_c{code}"


def at_temperature(temp):
    return f"vout_t{round(temp)}".replace("-", "m")


# Parameter fits

def fit_ptat(readings):
    """ptat_gain (V/K), ptat_offset (V) and ptat_curvature (V/K^2) through three (temp_c, vout) readings
    at code 64, with the curvature taken about 27 C."""
    if len(readings) != 3 or len({temp for temp, _ in readings}) != 3:
        raise BenchError(f"the PTAT fit needs three readings at three temperatures, got {readings}")
    tnom = COMPARE_TEMP + KELVIN
    rows = [[temp + KELVIN, 1.0, (temp + KELVIN - tnom) ** 2, vout] for temp, vout in readings]
    for column in range(3):
        pivot = max(range(column, 3), key=lambda row: abs(rows[row][column]))
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(3):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return {"ptat_gain": rows[0][3] / rows[0][0], "ptat_offset": rows[1][3] / rows[1][1],
            "ptat_curvature": rows[2][3] / rows[2][2], "tnom_k": tnom}


def fit_trim_step(resistance):
    """Relative gain step per code from the chain's resistance at codes 0, 64 and 127."""
    try:
        low, middle, high = resistance[0], resistance[MIDSCALE], resistance[127]
    except KeyError as missing:
        raise BenchError(f"no resistance of the trim chain at code {missing}") from None
    if not 0 < low < middle < high:
        raise BenchError(f"the trim chain reads {low:.4g}, {middle:.4g} and {high:.4g} Ohm at codes 0, 64 and 127, "
                         "which is not a rising chain")
    return (high - low) / (127 * middle)


def fit_line(low, high, span):
    """Output change per volt of VDDH from readings at both ends of a span in volts."""
    return (high - low) / span


def fit_wake(wake_s, step_v, band_v=WAKE_BAND_MV * 1e-3):
    """Time constant of two equal lags that settle a step of step_v to within band_v in wake_s.

    The error of two lags is (1 + x) exp(-x) of the step at x = t/tau, solved here by bisection."""
    if wake_s <= 0 or abs(step_v) <= 2 * band_v:
        raise BenchError(f"a wake-up of {wake_s * 1e6:.3g} us over a step of {step_v * 1e3:.3g} mV gives no time constant")
    target, low, high = band_v / abs(step_v), 0.0, 50.0
    for _ in range(100):
        middle = 0.5 * (low + high)
        if (1 + middle) * math.exp(-middle) > target:
            low = middle
        else:
            high = middle
    return wake_s / (0.5 * (low + high))


def source_resistance(unloaded, loaded, current):
    """Output resistance from the level without and with current pushed into the output (negative: drawn)."""
    resistance = (loaded - unloaded) / current
    if not resistance > 0:
        raise BenchError(f"the output moved from {unloaded:.6f} V to {loaded:.6f} V for {current * 1e6:+.4g} uA pushed in, "
                         "which gives no positive source resistance")
    return resistance


# Comparison

def worst_difference(model, transistors):
    """(difference in mV, point) of the largest |model - transistors| over the same points."""
    if not transistors or set(model) != set(transistors):
        raise BenchError(f"the model gave points {sorted(model)} and the transistors {sorted(transistors)}")
    differences = {name: abs(model[name] - transistors[name]) * 1e3 for name in transistors}
    worst = max(sorted(differences), key=lambda name: differences[name])
    return differences[worst], worst


# Transistor runs

def _trim_chain(folder):
    """Resistance of the trim chain alone at codes 0, 64 and 127."""
    header, cells = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    sources = "\n".join(f"vt{bit} trim{bit} 0 {{{(MIDSCALE >> bit) & 1}*vddl}}" for bit in range(6, -1, -1))
    control = []
    for code in (0, MIDSCALE, 127):
        control += set_code(code) + ["op", f"let chain_c{code} = {TRIM_VOLTS:g}/(-i(vchain))", f"print chain_c{code}"]
    text = (f"* model bench: trim chain\n.include \"{header}\"\n.include \"{cells}\"\n\n"
            f"vvnbias vnbias 0 {{vdd/2}}\nvchain vptat 0 {TRIM_VOLTS:g}\n{sources}\n"
            "xtrim vnbias 0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vptat bantos_trim\n"
            f"\n.control\nset num_threads=1\noption temp={COMPARE_TEMP:g}\n" + "\n".join(control) + "\n.endc\n.end\n")
    log = simulate(folder, "trim_chain", text, "model")
    return {code: value(log, f"chain_c{code}") for code in (0, MIDSCALE, 127)}, log


def _grid(folder, vddh):
    """vout and the VDDH current at each code; at the nominal supply also the output resistance
    and the PTAT readings at the ends of the temperature range."""
    control = []
    for code in CODES:
        control += set_code(code) + [reading(point(vddh, code), supply=True)]
    nominal = vddh == VDDH_NOM
    if nominal:
        control += set_code(MIDSCALE) + [f"alter iprobe dc = {PROBE_UA:g}u", reading("vout_probe"), "alter iprobe dc = 0"]
        for temp in FIT_TEMPERATURES:
            if temp != COMPARE_TEMP:
                control += [f"option temp={temp:g}", reading(at_temperature(temp))]
    text = deck(f"model bench: VDDH {vddh:g} V", MIDSCALE, "\n".join(control), vddh=f"{vddh:g}",
                temp=COMPARE_TEMP, extra="\n* output probe\niprobe 0 vout dc 0\n")
    log = simulate(folder, f"grid_{round(vddh * 10)}", text, "model")
    readings = {point(vddh, code): settled(log, point(vddh, code)) for code in CODES}
    currents = {code: value(log, f"{point(vddh, code)}_idd") for code in CODES}
    extra = {}
    if nominal:
        extra["probe"] = settled(log, "vout_probe")
        for temp in FIT_TEMPERATURES:
            if temp != COMPARE_TEMP:
                extra[temp] = settled(log, at_temperature(temp))
    return readings, currents, extra, log


WAKE = """\
tran 20n 110u 0 50n
meas tran vout_run avg v(vout) from=38u to=40u
let settle_wake = abs(v(vout) - vout_run)
let wake_done = -1
meas tran wake_done when settle_wake={band}m fall=last from=70u to=110u
meas tran vout_woken avg v(vout) from=108u to=110u
let wake_time = wake_done - 70u
let wake_woken = abs(vout_woken - vout_run)*1e3
print wake_time wake_woken
"""

DOWN = """\
op
let down_rest = v(vout)
let down_idd = -i(vvddh)
print down_rest down_idd
alter iprobe dc = -{probe}n
op
let down_probe = v(vout)
print down_probe
"""


def _wake(folder):
    """Wake-up time from a run at nominal VDDH that powers down at 40 us and wakes at 70 us."""
    pd = "pwl(0 0 40u 0 40.001u {vddl} 70u {vddl} 70.001u 0)"
    text = deck("model bench: wake-up", MIDSCALE, WAKE.format(band=WAKE_BAND_MV), vddh=f"{VDDH_NOM:g}", pd=pd, temp=COMPARE_TEMP)
    log = simulate(folder, "wake", text, "model")
    wake, woken = value(log, "wake_time"), value(log, "wake_woken")
    if woken > WAKE_BAND_MV:
        raise BenchError(f"vout ended {woken:.2f} mV from its running level after wake-up")
    return wake, log


def _powered_down(folder):
    """Rest level, its source resistance and the VDDH current from DC operating points powered down."""
    text = deck("model bench: powered down", MIDSCALE, DOWN.format(probe=PROBE_DOWN_NA), vddh=f"{VDDH_NOM:g}",
                pd="{vddl}", temp=COMPARE_TEMP, extra="\n* output probe\niprobe 0 vout dc 0\n", ramp=False)
    log = simulate(folder, "down", text, "model")
    rest, probe = value(log, "down_rest"), value(log, "down_probe")
    return {"rest": rest, "idd": value(log, "down_idd"), "rout": source_resistance(rest, probe, -PROBE_DOWN_NA * 1e-9)}, log


# Model runs

def compile_model(folder):
    """The model compiled by OpenVAF into folder."""
    osdi = folder / "bantos.osdi"
    done = subprocess.run(["openvaf", str(MODEL), "-o", str(osdi)], capture_output=True, text=True, timeout=600)
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf could not compile {MODEL}; see {folder / 'openvaf.log'}")
    return osdi


def model_card(parameters):
    return ".model sensor bantos " + " ".join(f"{name}={parameters[name]:.9g}" for name in sorted(parameters))


def model_deck(title, parameters, osdi, control, level):
    """A deck of the model at nominal VDDH with vddl at level, its pins low and the ADC load, around the control lines."""
    sources = "\n".join(f"vt{bit} trim{bit} 0 0" for bit in range(6, -1, -1))
    return (f"* {title}\n{model_card(parameters)}\n"
            f"vvddh vddh 0 {VDDH_NOM:g}\nvvddl vddl 0 {level:g}\nvpd pd 0 0\n{sources}\n"
            "n1 vddh vddl 0 pd trim6 trim5 trim4 trim3 trim2 trim1 trim0 vout sensor\n"
            "rload vout vout_load 2k\ncload vout_load 0 10p\n"
            f"\n.control\nset num_threads=1\npre_osdi {osdi}\n" + "\n".join(control) + "\n.endc\n.end\n")


def _model_points(folder, osdi, parameters):
    """The model's vout at 27 C for each supply and code."""
    control = [f"option temp={COMPARE_TEMP:g}"]
    for vddh in SUPPLIES:
        control.append(f"alter vvddh dc = {vddh:g}")
        for code in CODES:
            control += set_code(code) + ["op", f"let {point(vddh, code)} = v(vout)", f"print {point(vddh, code)}"]
    log = simulate(folder, "model", model_deck("model bench: Verilog-A model", parameters, osdi, control, vddl()), "model")
    return {point(vddh, code): value(log, point(vddh, code)) for vddh in SUPPLIES for code in CODES}


def run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    fallbacks = 0

    # Trim chain alone
    chain, log = _trim_chain(folder)
    trim_step = fit_trim_step(chain)
    print(f"model: trim chain {chain[0] / 1e3:.2f}, {chain[MIDSCALE] / 1e3:.2f}, {chain[127] / 1e3:.2f} kOhm at codes 0, 64, 127", flush=True)

    # Whole sensor at each supply
    transistors, currents = {}, {}
    for vddh in SUPPLIES:
        readings, supply, extra, log = _grid(folder, vddh)
        transistors.update(readings)
        currents[vddh] = supply
        fallbacks += oplog.fallbacks(log)
        if vddh == VDDH_NOM:
            nominal = extra
    down, log = _powered_down(folder)
    fallbacks += oplog.fallbacks(log)
    wake, log = _wake(folder)
    fallbacks += oplog.fallbacks(log)

    # Fit the parameters
    middle = transistors[point(VDDH_NOM, MIDSCALE)]
    parameters = fit_ptat([(temp, nominal[temp] if temp != COMPARE_TEMP else middle) for temp in FIT_TEMPERATURES])
    low, high = SUPPLIES[0], SUPPLIES[-1]
    parameters.update({
        "trim_step": trim_step,
        "trim_mid": MIDSCALE,
        "vddh_nom": VDDH_NOM,
        "line_sens": fit_line(transistors[point(low, MIDSCALE)], transistors[point(high, MIDSCALE)], high - low),
        "rout": source_resistance(middle, nominal["probe"], PROBE_UA * 1e-6),
        "rout_pd": down["rout"],
        "rest_ratio": down["rest"] / VDDH_NOM,
        "idd_run": currents[VDDH_NOM][MIDSCALE],
        "idd_run_slope": fit_line(currents[low][MIDSCALE], currents[high][MIDSCALE], high - low),
        "idd_pd": down["idd"],
        "tau_wake": fit_wake(wake, middle - down["rest"]),
    })
    for name in sorted(parameters):
        print(f"model: {name} = {parameters[name]:.6g}")
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1, sort_keys=True) + "\n")

    # Compile, run and compare at 27 C
    model = _model_points(folder, compile_model(folder), parameters)
    for vddh in SUPPLIES:
        for code in CODES:
            name = point(vddh, code)
            print(f"model: VDDH {vddh:g} V code {code:3d}  transistors {transistors[name]:.5f} V  model {model[name]:.5f} V  "
                  f"difference {(model[name] - transistors[name]) * 1e3:+.3f} mV")
    agree, worst = worst_difference(model, transistors)
    print(f"agree_mv = {agree:.4f}")
    print(f"model: worst difference at {worst}")
    print(f"wake_us = {wake * 1e6:.3f}")
    print(f"fallback_ops = {fallbacks}")


def main():
    try:
        run(Path(environment("SIGNOFF_DIR")))
    except (BenchError, oplog.LogError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"Error: model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
