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
PULSE_FC = 2.0
THRESHOLD_CODE = 4

# Trial timing of the bisection, set by RESET and WAIT of the sequencer in benches/scurve_cosim.sv
# The front-end deck repeats it, so that its gain and pedestal are read at the
# bisection's decision time.
PERIOD_NS = 10.0
RESET_PERIODS = 4
WAIT_PERIODS = 5
PULSE_DELAY_NS = PERIOD_NS
DECISION_NS = PULSE_DELAY_NS + (WAIT_PERIODS - 0.5) * PERIOD_NS
RESET_NS = DECISION_NS + 0.5 * PERIOD_NS
FRONT_RELEASES_NS = (40.0, 40.0 + RESET_NS + RESET_PERIODS * PERIOD_NS)

# Charge bisection, 1.0 to 3.54 fC about the 2 fC that code 4 is set for
CHARGE_BITS = 7
CHARGE_STEP_FC = 0.02
CHARGE_BASE_FC = 1.0
CHARGE_TOLERANCE_FC = 0.01

# Latch searches: banks empty, one unit on p, full code on p
# Each search has 7 bits; level = centre + lsb * (code - 64) at the follower inputs, where the
# amplifier output and the DAC meet the channel.
# The latch deck's start pulses and trim steps fall between the ends given here.
LATCH_MIDDLE = 64
LATCH_SEARCHES = [
    {"name": "empty", "code": 0, "lsb": 20e-6, "centre": 0.34e-3, "end_ns": 221.0},
    {"name": "one", "code": 1, "lsb": 20e-6, "centre": 0.34e-3, "end_ns": 441.0},
    {"name": "full", "code": segcal.FULL_CODE, "lsb": 0.4e-3, "centre": 27e-3, "end_ns": 661.0},
]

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
    """The bisection's timing and the latch searches, for the plain decks in benches/."""
    release_a, release_b = FRONT_RELEASES_NS
    empty, one, full = LATCH_SEARCHES
    values = {
        "q": f"{PULSE_FC}f",
        "release_a": f"{release_a}n",
        "reset_b": f"{release_a + RESET_NS}n",
        "release_b": f"{release_b}n",
        "pulse_b": f"{release_b + PULSE_DELAY_NS}n",
        "front_stop": f"{release_b + RESET_NS}n",
        "lsb_one": f"{one['lsb']}",
        "centre_one": f"{one['centre']}",
        "lsb_full": f"{full['lsb']}",
        "centre_full": f"{full['centre']}",
        "qstep": f"{CHARGE_STEP_FC}f",
        "qbase": f"{CHARGE_BASE_FC}f",
    }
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


def front_figures(table, charge_fc=PULSE_FC):
    """Gain and pedestal at amp_out, and the follower gain, from the two trials of the front-end deck."""
    release_a, release_b = FRONT_RELEASES_NS
    amp = lambda time: value_at(table, "v(amp_out)", time)  # noqa: E731
    latch = lambda time: value_at(table, "v(sfp)", time) - value_at(table, "v(sfn)", time)  # noqa: E731
    dac = lambda time: value_at(table, "v(dac_out)", time)  # noqa: E731

    decision_a, decision_b = release_a + DECISION_NS, release_b + DECISION_NS
    pedestal_mv = (amp(decision_a) - amp(release_a - 0.5)) * 1e3
    signal_mv = (amp(decision_b) - amp(release_b - 0.5)) * 1e3 - pedestal_mv
    gain = signal_mv / charge_fc
    step_in = (amp(decision_b) - dac(decision_b)) - (amp(decision_a) - dac(decision_a))
    step_out = latch(decision_b) - latch(decision_a)
    if gain <= 0 or step_in <= 0:
        raise ValueError(f"the pulse moved amp_out by {signal_mv:.4f} mV; a charge gain must be positive")
    follower = step_out / step_in
    if follower <= 0:
        raise ValueError(f"the follower gain came out at {follower:.4f}; it must be positive")
    return {"gain_mv_per_fc": gain, "pedestal_mv": pedestal_mv, "follower_gain": follower}


def dac_step_mv(table, code=THRESHOLD_CODE):
    """DAC step from code 0 (before 10 ns) and code 4 (at the end)."""
    start = value_at(table, "v(dac_out)", 9.5)
    end = value_at(table, "v(dac_out)", table["time"][-1] * 1e9)
    step = (end - start) * 1e3 / code
    if step <= 0:
        raise ValueError(f"the DAC step came out at {step:.4f} mV; code 4 must lie above code 0")
    return step


def digital_code(table, prefix, bits, time_ns, threshold=0.5):
    return sum(1 << k for k in range(bits) if value_at(table, f"v({prefix}{k})", time_ns) > threshold)


def latch_trips_mv(table):
    """Trip of each latch search at the latch input, one search code above the last that did not flag."""
    trips = {}
    top = 2 * LATCH_MIDDLE - 1
    for search in LATCH_SEARCHES:
        if value_at(table, "v(search_busy)", search["end_ns"]) > 0.5:
            raise ValueError(f"the latch search with bank code {search['code']} did not finish")
        code = digital_code(table, "code", 7, search["end_ns"])
        if code in (0, top):
            raise ValueError(f"the trip with bank code {search['code']} lies outside its search's span (code {code})")
        trips[search["name"]] = (search["centre"] + (code + 1 - LATCH_MIDDLE) * search["lsb"]) * 1e3
    return trips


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

    # Gain, pedestal and follower gain
    _, cpu = run_deck(folder, "front")
    spent += cpu
    front = front_figures(read_table(folder / "front.txt", ["v(amp_out)", "v(sfp)", "v(sfn)", "v(dac_out)"]))
    figures.update(front)
    if gain_only:
        figures["cpu_s"] = spent
        print_figures(figures)
        return

    # Noise at the latch input
    lines, cpu = run_deck(folder, "noise")
    spent += cpu
    values = figures_in(lines, MEASURED)
    if not values.get("onoise_total", math.nan) > 0:
        raise BenchError(f"noise.sp printed no positive onoise_total; see {folder / 'noise.log'}")
    noise_mv = values["onoise_total"] * 1e3 / front["follower_gain"]

    # Threshold DAC step
    _, cpu = run_deck(folder, "dac")
    spent += cpu
    step_dac = dac_step_mv(read_table(folder / "dac.txt", ["v(dac_out)"]))

    # Trim step and bank law at the latch, referred to amp_out
    link_logic(folder, "scurve_latch_cosim.vvp")
    _, cpu = run_deck(folder, "latch")
    spent += cpu
    trips = latch_trips_mv(read_table(folder / "latch.txt", ["v(search_busy)"] + [f"v(code{k})" for k in range(7)]))
    step_amp = trips["one"] - trips["empty"]
    full_amp = trips["full"] - trips["empty"]
    unit_ratio = bank_law(step_amp, full_amp)

    params = segcal.check_params(
        {
            "corner": corner,
            "vdd": vdd,
            "temp_c": temp,
            "gain_mv_per_fc": front["gain_mv_per_fc"],
            "pedestal_mv": front["pedestal_mv"],
            "follower_gain": front["follower_gain"],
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
