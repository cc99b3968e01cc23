"""Segcal s-curve bench"""

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

from model import segcal
from scripts import results
from scripts.runlog import MEASURED, figures_in

# Detector and threshold
CDET = "200f"
THRESHOLD_CODE = 4

# Charge bisection, 1.0 to 3.54 fC about the 2 fC that code 4 is set for
CHARGE_BITS = 7
CHARGE_STEP_FC = 0.02
CHARGE_BASE_FC = 1.0
CHARGE_TOLERANCE_FC = 0.01

# Sign-off decks that give the model its block figures, with the settings of its channel deck
BLOCK_DECKS = {"gain": {"cdet": CDET}, "noise": {"cdet": CDET}, "dac": {}, "latch": {}, "range": {}}
INCLUDE = re.compile(r"^\.include\s+\"?([^\s\"]+)\"?\s*$", re.IGNORECASE)
PARAM = re.compile(r"^\.param\s+(\w+)\s*=", re.IGNORECASE)

FAILURE = re.compile(
    r"^\s*error|timestep too small|too many iterations|simulation\(s\) aborted|no such vector|cannot open", re.IGNORECASE
)
STOPPED = re.compile(r"condition met: stop")


class BenchError(Exception):
    pass


def say(text):
    print(text, file=sys.stderr, flush=True)


# Decks

BENCHES = ROOT / "benches"

# The vectors that benches/scurve_channel.sp writes
CHANNEL_VECTORS = (
    ["v(hit)", "v(cal_busy)", "v(seq_rst)", "v(seq_sign)", "v(seq_done)"]
    + [f"v(charge{k})" for k in range(CHARGE_BITS)]
    + [f"v(trimp{k})" for k in range(6)]
    + [f"v(trimn{k})" for k in range(6)]
    + [f"v(code{k})" for k in range(5)]
    + ["i(vpulse)"]
)


def timing_include(folder):
    """The charge steps of the bisection, for the channel deck."""
    values = {"qstep": f"{CHARGE_STEP_FC}f", "qbase": f"{CHARGE_BASE_FC}f"}
    lines = ["* Segcal s-curve bench timing, written by scripts/scurve.py"]
    lines += [f".param {name}={value}" for name, value in values.items()]
    (folder / "scurve_timing.inc").write_text("\n".join(lines) + "\n")


def link(path, target):
    if path.is_symlink() or path.exists():
        path.unlink()
    path.symlink_to(target)


def prepare(folder, header, netlist):
    """Give the run folder the names under which the decks include the kit and the cells."""
    link(folder / "signoff_header.spice", header)
    link(folder / "signoff_netlist.spice", netlist)
    timing_include(folder)


# Running ngspice


def write_spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models = sorted(osdi.glob("*.osdi")) if os.environ.get("PDK_ROOT") else []
    if not models:
        raise BenchError(f"no OSDI models under {osdi}; PDK_ROOT must point at the folder that holds ihp-sg13g2")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"] + [f"osdi {path}" for path in models]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def link_logic(folder, name):
    compiled = ROOT / "build" / "cosim" / name
    if not compiled.is_file():
        raise BenchError(f"{compiled} is missing; run make model-cosim")
    link = folder / name
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(compiled)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(folder, name, stop=False, deck=None):
    """Run benches/scurve_NAME.sp, or the deck given, in the folder and return its log; a failed run raises BenchError."""
    deck = deck or BENCHES / f"scurve_{name}.sp"
    log = folder / f"{name}.log"
    say(f"running {deck}")
    start = cpu_seconds()
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with log.open("w") as out:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env, stdout=out, stderr=subprocess.STDOUT)
    spent = cpu_seconds() - start
    say(f"{deck.name} took {spent:.1f} CPU s")
    lines = log.read_text(errors="replace").splitlines()
    failures = [line.strip() for line in lines if FAILURE.search(line)]

    # ngspice reports a run halted by its stop condition as one without convergence
    if stop and any(STOPPED.search(line) for line in lines):
        failures = [line for line in failures if "too many iterations" not in line.lower()]
    if done.returncode != 0 or failures:
        detail = "; ".join(failures[:3]) or f"exit {done.returncode}"
        raise BenchError(f"{deck.name} failed ({detail}); see {log}")
    return lines, spent


def read_table(path, names):
    """Columns of a wrdata file with its vector names; a missing column or a garbled row raises ValueError."""
    path = Path(path)
    if path.is_file() and path.read_text().split(maxsplit=1)[:1] != ["time"]:
        raise ValueError(f"{path}: no header of vector names")
    return results.read_wrdata(path, names)


value_at = results.value_at


# Block figures


def library_cells():
    """Schematics of the configuration's library cells, which sign-off puts in the run's netlist."""
    library = results.read_config(ROOT / "signoff" / "segcal.toml")["library"]
    return {(ROOT / library["schematic"].format(cell=cell)).resolve() for cell in library["cells"]}


def deck_lines(path, settings):
    """Lines of a sign-off deck or include, with its includes inlined and its settings applied."""
    lines = []
    for line in path.read_text().splitlines():
        include = INCLUDE.match(line.strip())
        param = PARAM.match(line.strip())
        if include:
            target = (path.parent / include[1]).resolve()
            # Leave out the library's cells, which the run's netlist holds, and inline the rest
            if target not in library_cells():
                lines += deck_lines(target, settings)
            continue
        if param and param[1] in settings:
            line = f".param {param[1]}={settings[param[1]]}"
        lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def block_deck(folder, name, settings):
    """benches/NAME.sp as a deck of this run, on the kit and the netlist that sign-off gave it."""
    source = BENCHES / f"{name}.sp"
    if not source.is_file():
        raise BenchError(f"{source} is missing")
    body = deck_lines(source, settings)[1:]
    deck = folder / f"{name}.sp"
    title = f"Segcal model block from benches/{name}.sp"
    deck.write_text("\n".join([title, ".include signoff_header.spice", ".include signoff_netlist.spice", *body]) + "\n")
    return deck


def block_figures(folder, name):
    """Run one sign-off deck and return what it printed."""
    lines, spent = run_deck(folder, name, deck=block_deck(folder, name, BLOCK_DECKS[name]))
    return figures_in(lines, MEASURED), spent


def figure(values, name, deck):
    if not math.isfinite(values.get(name, math.nan)):
        raise BenchError(f"benches/{deck}.sp printed no number for {name}")
    return values[name]


def digital_code(table, prefix, bits, time_ns, threshold=0.5):
    return sum(1 << k for k in range(bits) if value_at(table, f"v({prefix}{k})", time_ns) > threshold)


def bank_law(step_mv, full_mv, full_units=segcal.units(segcal.FULL_CODE)):
    """unit_ratio of the law shift(n) = step * n / (1 + unit_ratio * n) for n units, fitted at full code."""
    if step_mv <= 0 or full_mv <= 0:
        raise ValueError(f"bank shifts of {step_mv:.4f} mV (one unit) and {full_mv:.4f} mV (full code) must be positive")
    ratio = (full_units * step_mv / full_mv - 1.0) / full_units
    if 1.0 + full_units * ratio <= 0:
        raise ValueError(f"unit ratio {ratio:.4f} gives no finite shift at full code")
    return ratio


# Channel bisection


def edges(time, line, level):
    """Times of the rising and falling crossings of a line through a level."""
    above = line > level
    change = np.flatnonzero(above[1:] != above[:-1])
    rising = [time[index + 1] * 1e9 for index in change if above[index + 1]]
    falling = [time[index + 1] * 1e9 for index in change if not above[index + 1]]
    return rising, falling


def bisection(table, vdd):
    """Calibration result, trials and threshold of the channel deck."""
    time = table["time"]
    end_ns = time[-1] * 1e9
    half = vdd / 2

    if value_at(table, "v(seq_done)", end_ns) < 0.5:
        raise ValueError(f"the bisection did not finish by {end_ns:.1f} ns")
    busy_rising, busy_falling = edges(time, table["v(cal_busy)"], half)
    if not busy_rising or not busy_falling or busy_falling[-1] < busy_rising[0]:
        raise ValueError("the calibration never ran: busy did not rise and fall")
    busy_end = busy_falling[-1]
    resets, releases = edges(time, table["v(seq_rst)"], half)
    if not releases or releases[0] < busy_end:
        raise ValueError(f"the amplifier was released at {releases[:1]} ns, before the calibration ended at {busy_end:.1f} ns")

    # Read each trial's code at its release, the charge of its pulse, and its decision just before the next reset
    trials = []
    for release in releases:
        later = [reset for reset in resets if reset > release]
        if not later:
            raise ValueError(f"the trial released at {release:.1f} ns has no decision")
        code = digital_code(table, "charge", CHARGE_BITS, release)
        inside = (time >= release * 1e-9) & (time <= later[0] * 1e-9)
        charge = np.trapezoid(table["i(vpulse)"][inside], time[inside]) * 1e15
        nominal = CHARGE_BASE_FC + code * CHARGE_STEP_FC
        if abs(charge - nominal) > CHARGE_TOLERANCE_FC:
            raise ValueError(f"the pulse released at {release:.1f} ns carried {charge:.4f} fC, not {nominal:.2f} fC")
        decision = value_at(table, "v(hit)", later[0] - 0.3) > half
        trials.append({"release_ns": release, "code": code, "charge_fc": charge, "hit": decision})
    if len(trials) != CHARGE_BITS:
        raise ValueError(f"{len(trials)} trials ran, not {CHARGE_BITS}")

    # Check the sequencer's result against the trials
    expected = 0
    for bit, trial in zip(range(CHARGE_BITS - 1, -1, -1), trials):
        if trial["code"] != expected | (1 << bit):
            raise ValueError(f"trial code {trial['code']} does not follow the decisions before it")
        if not trial["hit"]:
            expected |= 1 << bit
    code = digital_code(table, "charge", CHARGE_BITS, end_ns)
    if code != expected:
        raise ValueError(f"the sequencer ended on code {code}, the trials give {expected}")
    if code in (0, (1 << CHARGE_BITS) - 1):
        raise ValueError(f"the threshold lies outside the charge span (code {code})")

    # Bank and side that the calibration left
    code_p = digital_code(table, "trimp", 6, end_ns, half)
    code_n = digital_code(table, "trimn", 6, end_ns, half)
    threshold_code = digital_code(table, "code", 5, end_ns, half)
    if threshold_code != THRESHOLD_CODE:
        raise ValueError(f"the DAC held code {threshold_code} during the trials, not {THRESHOLD_CODE}")
    if code_p and code_n:
        raise ValueError(f"both banks hold a code ({code_p} and {code_n})")
    if code_p:
        side = 1
    elif code_n:
        side = -1
    else:
        side = 1 if value_at(table, "v(seq_sign)", end_ns) > 0.5 else -1

    return {
        "busy_end_ns": busy_end,
        "charge_error_fc": max(abs(trial["charge_fc"] - CHARGE_BASE_FC - trial["code"] * CHARGE_STEP_FC) for trial in trials),
        "trials": trials,
        "code": code,
        "threshold_fc": CHARGE_BASE_FC + (code + 0.5) * CHARGE_STEP_FC,
        "trim_p_code": code_p,
        "trim_n_code": code_n,
        "side": side,
    }


# Bench


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"run this bench through signoff sim; its setting {error} is missing or not a number") from None
    gain_only = float(os.environ.get("SIGNOFF_GAIN_ONLY", "0")) > 0
    blocks_only = float(os.environ.get("SIGNOFF_BLOCKS_ONLY", "0")) > 0

    write_spiceinit(folder)
    prepare(folder, header, netlist)
    spent = 0.0
    figures = {}

    # Gain and pedestal from the gain deck at the channel's pad
    gain, cpu = block_figures(folder, "gain")
    spent += cpu
    # The gain deck gives the pedestal as charge on the 400 fF feedback capacitor.
    front = {"gain_mv_per_fc": figure(gain, "gain_mv_per_fc", "gain"), "pedestal_mv": figure(gain, "pedestal_fc", "gain") / 0.4}
    figures.update(front)
    if gain_only:
        figures["cpu_s"] = spent
        print_figures(figures)
        return

    # Follower gain, trim step and bank law, referred to amp_out
    latch, cpu = block_figures(folder, "latch")
    spent += cpu
    follower = figure(latch, "follower_gain", "latch")
    step_amp = figure(latch, "step_p_mv", "latch") / follower
    trim_range, cpu = block_figures(folder, "range")
    spent += cpu
    full_amp = figure(trim_range, "range_p_mv", "range")
    unit_ratio = bank_law(step_amp, full_amp)

    # Noise at the latch input, referred to amp_out
    noise, cpu = block_figures(folder, "noise")
    spent += cpu
    noise_mv = figure(noise, "enc_fc", "noise") * figure(noise, "latch_gain_mv_per_fc", "noise") / follower

    # Threshold DAC step, from code 0 to code 4 as the channel uses it
    dac, cpu = block_figures(folder, "dac")
    spent += cpu
    step_dac = figure(dac, "code4_mv", "dac") / THRESHOLD_CODE

    params = segcal.check_params(
        {
            "corner": corner,
            "vdd": vdd,
            "temp_c": temp,
            "gain_mv_per_fc": front["gain_mv_per_fc"],
            "pedestal_mv": front["pedestal_mv"],
            "follower_gain": follower,
            "dac_step_mv": step_dac,
            "trim_step_mv": step_amp,
            "unit_ratio": unit_ratio,
            "noise_mv": noise_mv,
        },
        "fitted parameters",
    )
    fitted = {name: getattr(params, name) for name in segcal.FIELDS}
    (folder / "params.json").write_text(json.dumps(fitted, indent=2) + "\n")
    say(f"wrote {folder / 'params.json'}")
    figures.update(
        {
            "pedestal_fc": params.pedestal_mv / params.gain_mv_per_fc,
            "dac_step_mv": params.dac_step_mv,
            "latch_step_mv": step_amp * params.follower_gain,
            "trim_step_mv": params.trim_step_mv,
            "unit_ratio": params.unit_ratio,
            "trim_range_mv": segcal.trim_range_mv(params),
            "noise_mv": params.noise_mv,
            "enc_fc": segcal.enc_fc(params),
            "dispersion_fc": segcal.dispersion_fc(params),
        }
    )
    if blocks_only:
        figures["cpu_s"] = spent
        print_figures(figures)
        return

    # Transistor threshold by bisection, after calibration
    link_logic(folder, "scurve_cosim.vvp")
    _, cpu = run_deck(folder, "channel", stop=True)
    spent += cpu
    channel = bisection(read_table(folder / "channel.txt", CHANNEL_VECTORS), vdd)
    for trial in channel["trials"]:
        decision = "hit" if trial["hit"] else "no hit"
        say(f"trial released at {trial['release_ns']:.1f} ns: {trial['charge_fc']:.3f} fC, {decision}")

    # Model against transistors at the side the calibration used
    side = channel["side"]
    model_fc = segcal.fifty_percent_fc(params, THRESHOLD_CODE, side)
    difference = model_fc - channel["threshold_fc"]

    # Residue that would put the model's threshold on the transistors' one
    # The model spreads it over one trim step on the calibration's side.
    signal_mv = params.gain_mv_per_fc * channel["threshold_fc"]
    residue_mv = THRESHOLD_CODE * params.dac_step_mv - params.pedestal_mv - signal_mv
    figures.update(
        {
            "trim_p_code": channel["trim_p_code"],
            "trim_n_code": channel["trim_n_code"],
            "side": side,
            "calibration_end_ns": channel["busy_end_ns"],
            "pulse_charge_error_fc": channel["charge_error_fc"],
            "model_threshold_fc": model_fc,
            "transistor_threshold_fc": channel["threshold_fc"],
            "threshold_diff_fc": difference,
            "threshold_error_fc": abs(difference),
            "transistor_residue_mv": residue_mv,
            "scurve_width_fc": segcal.width_fc(params, THRESHOLD_CODE, side),
            "cpu_s": spent,
        }
    )
    (folder / "figures.json").write_text(json.dumps(figures, indent=2) + "\n")
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, FileNotFoundError) as error:
        say(f"scurve: {error}")
        sys.exit(1)
