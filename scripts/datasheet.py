#!/usr/bin/env python3
"""Segcal datasheet and its plots."""

import argparse
import datetime
import json
import math
import os
import re
import shutil
import string
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from scripts.mc_table import read_range, read_trim, summary  # noqa: E402
from scripts import results  # noqa: E402
from scripts.runlog import MEASURED, figures  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}

# Which netlist each bench holds, for the datasheet's provenance column
# signoff's own table marks every row of this configuration "schematic",
# although the benches that hold the latch simulate its extraction.
NETLIST = {
    "gain": "schematic, latch extracted as load",
    "loop": "schematic, latch extracted as load",
    "noise": "schematic, latch extracted as load",
    "linearity": "schematic, latch extracted as load",
    "dac": "schematic",
    "channel": "latch extracted",
    "trim": "latch extracted",
    "latency": "latch extracted",
    "latency_trimmed": "latch extracted",
    "settle": "schematic, latch extracted as load",
    "carry": "latch extracted",
    "power": "latch extracted",
    "range": "latch extracted",
    "memory": "latch extracted",
    "latch": "latch extracted",
    "decision": "latch extracted",
    "logic": "RTL in Icarus",
    "flow": "routed standard cells",
    "scurve": "model, fitted from the sign-off decks; channel with the latch extracted",
}


class DataError(Exception):
    pass


# Inputs

def read_values(path):
    """Rows of a sign-off run's values.csv: {row: [(where, value, unit)]}."""
    try:
        return results.read_values(path)
    except results.ResultError as error:
        raise DataError(str(error)) from None


def read_summary(path):
    """Rows of a sign-off run's table.md."""
    try:
        return results.read_table(path)
    except results.ResultError as error:
        raise DataError(str(error)) from None


def read_verdict(report):
    if not report.is_file():
        raise DataError(f"{report}: missing; run the sign-off first")
    data = json.loads(report.read_text())
    if "verdict" not in data:
        raise DataError(f"{report}: no verdict")
    return data["verdict"], datetime.datetime.fromtimestamp(report.stat().st_mtime).date().isoformat()


def sweep(folder, bench, name):
    """{corner: [(cdet_fF, value)]} from the run logs of a signoff sim sweep over cdet."""
    found = {}
    logs = sorted(folder.glob(f"spec/{bench}/*/run.log"))
    if not logs:
        raise DataError(f"{folder}: no {bench} run logs")
    for log in logs:
        match = re.match(r"(tt|ss|ff)_.*cdet_(\d+)f", log.parent.name)
        if not match:
            raise DataError(f"{log.parent.name}: no corner and cdet in the folder name")
        values = figures(log, MEASURED)
        if name not in values or not math.isfinite(values[name]):
            raise DataError(f"{log}: no number for {name}")
        found.setdefault(match[1], []).append((float(match[2]), values[name]))
    return {corner: sorted(points) for corner, points in found.items()}


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file (time, value pairs), as {name: (times, values)}."""
    try:
        columns = results.read_wrdata(path, names)
    except results.ResultError as error:
        raise DataError(str(error)) from None
    return {name: (list(columns["time"]), list(columns[name])) for name in names}


# Runs of make datasheet's own

def rerun_channel(run_folder, out, spice_init):
    """Rerun the typical channel run of the sign-off with its waveforms written out."""
    nodes = ["v(xch.amp_out)", "v(xch.dac_out)", "v(cal_busy)", "v(hit)"]
    if not (run_folder / "run.sp").is_file():
        raise DataError(f"{run_folder}: no run.sp of the channel bench")
    if out.exists():
        shutil.rmtree(out)
    shutil.copytree(run_folder, out, symlinks=True)
    deck = (out / "run.sp").read_text()
    if "\nrun\n" not in deck:
        raise DataError(f"{out}/run.sp: no run line in its control section")
    deck = deck.replace("\nrun\n", "\nrun\nwrdata channel.dat " + " ".join(nodes) + "\n", 1)
    (out / "run.sp").write_text(deck)
    print(f"rerunning {run_folder} in {out} with its waveforms written", flush=True)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(spice_init.resolve()))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, capture_output=True, text=True, env=environment)
    (out / "rerun.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise DataError(f"{out}: ngspice exited {done.returncode}; see rerun.log")
    return read_wrdata(out / "channel.dat", ["amp_out", "dac_out", "busy", "hit"])


# Plots

def stamp(figure, text):
    figure.text(0.01, 0.005, text, fontsize=6, color="0.35", ha="left", va="bottom")


def plot_transient(columns, png, source):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True, height_ratios=[2, 1])
    for name, colour in (("amp_out", "tab:blue"), ("dac_out", "tab:orange")):
        times, values = columns[name]
        upper.plot([t * 1e9 for t in times], [v * 1e3 for v in values], color=colour, lw=0.8, label=name)
    # Zoom on the millivolts after power-up, where the threshold and the hit lie
    settled = [v * 1e3 for name in ("amp_out", "dac_out") for t, v in zip(*columns[name]) if t > 100e-9]
    upper.set_ylim(min(settled) - 2, max(settled) + 2)
    upper.set_ylabel("mV")
    upper.legend(loc="upper left", fontsize=7)
    upper.grid(alpha=0.3)
    for offset, name, colour in ((1.5, "busy", "tab:purple"), (0.0, "hit", "tab:red")):
        times, values = columns[name]
        lower.plot([t * 1e9 for t in times], [offset + v for v in values], color=colour, lw=0.7)
        lower.text(-5, offset + 0.3, name, ha="right", fontsize=7)
    lower.set_yticks([])
    lower.set_xlabel("time (ns)")
    upper.set_title("Channel at tt: power-up, calibration, release, 100 quiet cycles, 4 fC hit", fontsize=9)
    stamp(figure, f"Generated by make datasheet (scripts/datasheet.py) from {source}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(png, dpi=110)
    plt.close(figure)


def plot_offsets(table, png, source):
    temps = sorted(table)
    figure, axes = plt.subplots(1, len(temps), figsize=(7, 3.0), sharey=True)
    axes = axes if len(temps) > 1 else [axes]
    for axis, temp in zip(axes, temps):
        seeds = sorted(table[temp])
        before = [table[temp][seed][0] for seed in seeds]
        after = [table[temp][seed][1] for seed in seeds]
        bins = [edge * 1.0 - 20.0 for edge in range(0, 41)]
        axis.hist(before, bins=bins, color="0.6", label="before trim")
        axis.hist(after, bins=[edge * 0.25 - 2.0 for edge in range(0, 17)], color="tab:blue", label="after trim")
        axis.axvspan(-1.5, 1.5, color="tab:green", alpha=0.12, lw=0)
        axis.set_title(f"ss, 1.08 V, {temp:g} C, {len(seeds)} seeds", fontsize=8)
        axis.set_xlabel("offset at amp_out (mV)")
    axes[0].set_ylabel("seeds")
    axes[0].legend(fontsize=7)
    stamp(figure, f"Generated by make datasheet (scripts/datasheet.py) from {source}; the band is the specification's 1.5 mV")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(png, dpi=110)
    plt.close(figure)


def plot_pad(gain, noise, signoff_values, png, source):
    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 3.0))
    for corner in CORNERS:
        if corner in gain:
            left.plot(*zip(*gain[corner]), "o-", ms=3, color=COLOURS[corner], label=corner)
        if corner in noise:
            right.plot(*zip(*noise[corner]), "o-", ms=3, color=COLOURS[corner], label=corner)
    for where, value, _ in signoff_values["gain"]:
        match = re.search(r"cdet=(\d+)f", where)
        if match:
            left.plot(float(match[1]), value, "kx", ms=5)
    for where, value, _ in signoff_values["noise"]:
        match = re.search(r"cdet=(\d+)f", where)
        if match:
            right.plot(float(match[1]), value, "kx", ms=5)
    left.axhspan(2.2, 2.8, color="tab:green", alpha=0.10, lw=0)
    left.set_xlabel("pad capacitance (fF)")
    left.set_ylabel("charge gain at amp_out (mV/fC)")
    right.axhline(0.15, color="tab:green", lw=0.8)
    right.set_xlabel("pad capacitance (fF)")
    right.set_ylabel("noise at 85 C (fC rms, from .noise)")
    left.legend(fontsize=7)
    for axis in (left, right):
        axis.grid(alpha=0.3)
    stamp(figure, f"Generated by make datasheet (scripts/datasheet.py) from {source}; x: the sign-off run's own figures")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(png, dpi=110)
    plt.close(figure)


# Page

def results_table(summary_rows, row_benches):
    lines = ["| Row | Limit | Worst | Where | Netlist | Status |", "|---|---|---|---|---|---|"]
    for row in summary_rows:
        if row["Row"] not in row_benches:
            raise DataError(f"no row of the configuration is about {row['Row']!r}")
        bench = row_benches[row["Row"]][1]
        if bench not in NETLIST:
            raise DataError(f"the datasheet does not know which netlist the {bench} bench holds")
        netlist = NETLIST[bench]
        unit = f" {row['Unit']}" if row["Unit"] else ""
        worst_text = f"{row['Worst']}{unit}" if row["Worst"] else "none"
        lines.append(f"| {row['Row']} | {row['Limit']}{unit} | {worst_text} | {row['Where']} | {netlist} | {row['Status']} |")
    return "\n".join(lines)


def missing_inputs(args):
    """Every input of the page that is not there, each with the command that makes it."""
    signoff = "make signoff (or signoff run signoff/segcal.toml and signoff run signoff/latch.toml)"
    mc = "make mc"
    wanted = [
        (args.signoff / "spec" / "values.csv", signoff),
        (args.signoff / "spec" / "table.md", signoff),
        (args.signoff / "report.json", signoff),
        (args.signoff / "spec" / "channel" / "tt" / "run.sp", signoff),
        (args.latch / "spec" / "table.md", signoff),
        (args.latch / "report.json", signoff),
        (args.mc / "trim", mc),
        (args.mc / "range", mc),
        (args.mc / "settings", mc),
        (args.template, "git checkout doc/datasheet.in.md"),
    ]
    wanted += [(args.signoff / "spec" / "scurve" / corner / "figures.json", signoff) for corner in CORNERS]
    missing = [f"{path} (made by {command})" for path, command in wanted if not path.exists()]
    if not list(args.signoff.glob("spec/flow/*/command.log")):
        missing.append(f"{args.signoff}/spec/flow/*/command.log (made by {signoff})")
    return missing


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default="build/signoff/segcal", type=Path)
    parser.add_argument("--latch", default="build/signoff/latch", type=Path)
    parser.add_argument("--mc", default="build/mc", type=Path)
    parser.add_argument("--pad", default="build/datasheet/pad", type=Path)
    parser.add_argument("--work", default="build/datasheet", type=Path)
    parser.add_argument("--template", default="doc/datasheet.in.md", type=Path)
    parser.add_argument("--out", default="doc/datasheet.md", type=Path)
    parser.add_argument("--plots", default="doc/plots", type=Path)
    parser.add_argument("--jobs", default=2, type=int)
    args = parser.parse_args(argv[1:])
    missing = missing_inputs(args)
    if missing:
        print("error: the datasheet's inputs are not all there:", file=sys.stderr)
        for line in missing:
            print(f"  missing {line}", file=sys.stderr)
        return 1
    try:
        build(args)
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def spec_rows(*configs):
    """{about text: (row name, bench)} from the configuration and its locked limits."""
    rows = {}
    for config in configs:
        data = tomllib.loads(config.read_text())
        for row in data.get("spec", []):
            rows[row["about"]] = (row["name"], row["figure"].split(".")[0])
    return rows


def scurve_results(signoff):
    """{corner: figures of the s-curve bench} from the sign-off run."""
    found = {}
    for corner in CORNERS:
        path = signoff / "spec" / "scurve" / corner / "figures.json"
        if not path.is_file():
            raise DataError(f"{path}: missing; the s-curve bench did not finish at {corner}")
        found[corner] = json.loads(path.read_text())
    return found


def flow_results(signoff):
    logs = sorted(signoff.glob("spec/flow/*/command.log"))
    if len(logs) != 1:
        raise DataError(f"{signoff}: expected one command log of the flow bench, found {len(logs)}")
    values = figures(logs[0])
    for name in ("setup_slack_ns", "hold_slack_ns", "route_violations", "area_um2"):
        if name not in values or not math.isfinite(values[name]):
            raise DataError(f"{logs[0]}: no number for {name}")
    return values


def scurve_table(results):
    lines = ["| Corner | Gain (mV/fC) | Noise (fC) | Model 50% point (fC) | Transistor threshold (fC) | Difference (fC) | Dispersion (fC) |",
             "|---|---|---|---|---|---|---|"]
    for corner, values in results.items():
        lines.append(f"| {corner} | {values['gain_mv_per_fc']:.3f} | {values['enc_fc']:.3f} | {values['model_threshold_fc']:.3f}"
                     f" | {values['transistor_threshold_fc']:.2f} | {values['threshold_diff_fc']:+.3f} | {values['dispersion_fc']:.3f} |")
    return "\n".join(lines)


MC_SETTINGS = ("CORNER", "VDD", "TEMP", "SEEDS")


def read_mc_settings(folder):
    """The settings that make mc wrote beside its runs, as {name: text}."""
    path = folder / "settings"
    if not path.is_file():
        raise DataError(f"{path}: missing; run make mc")
    settings = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition("=")
        if equals and value.strip():
            settings[name.strip()] = value.strip()
    missing = [name for name in MC_SETTINGS if name not in settings]
    if missing:
        raise DataError(f"{path}: no {', '.join(missing)}")
    return settings


def mc_label(settings):
    return "make mc " + " ".join(f"{name}={settings[name]}" for name in MC_SETTINGS)


def mc_text(table, ranges, date, settings):
    temps = sorted(table)
    seeds = sorted(set().union(*(table[temp] for temp in temps)))
    if len(seeds) != int(settings["SEEDS"]):
        raise DataError(f"make mc ran {settings['SEEDS']} seeds, but its trim runs hold {len(seeds)}")
    lines = [f"From `{mc_label(settings)}` of {date}, on the extracted latch, the offset of each seed referred to amp_out:", "",
             "| Temperature | Offset | Mean (mV) | Sigma (mV) | Worst (mV) |", "|---|---|---|---|---|"]
    for temp in temps:
        for name, index in (("before trim", 0), ("after trim", 1)):
            mean, sigma, extreme = summary([table[temp][seed][index] for seed in seeds])
            lines.append(f"| {temp:g} C | {name} | {mean:.2f} | {sigma:.2f} | {extreme:.2f} |")
    lines.append("")
    largest = max(abs(table[temp][seed][0]) for temp in temps for seed in seeds)
    least_range = min(ranges.values())
    lines.append(f"The largest offset before trim, {largest:.1f} mV, lies inside the least trim range of the same runs, "
                 f"{least_range:.2f} mV each way. The offsets before trim are read at 0.5 mV and those after trim at 0.05 mV.")
    return "\n".join(lines)


def power_results(signoff):
    """Shares of the analog channel's power at tt, from the power bench of the sign-off run."""
    logs = sorted(signoff.glob("spec/power/tt*/run.log"))
    if len(logs) != 1:
        raise DataError(f"{signoff}: expected one run log of the power bench at tt, found {len(logs)}")
    values = figures(logs[0])
    names = ("power_uw", "power_csa_uw", "power_follower_uw", "power_dac_uw", "power_latch_uw", "power_references_uw")
    for name in names:
        if name not in values or not math.isfinite(values[name]):
            raise DataError(f"{logs[0]}: no number for {name}")
    return {name: values[name] for name in names}


def power_text(power, flow, date):
    """The power table: the analog channel's blocks and the calibration logic, idle and calibrating."""
    for name in ("idle_power_uw", "calibrating_power_uw"):
        if name not in flow or not math.isfinite(flow[name]):
            raise DataError(f"the flow bench printed no number for {name}")
    total = power["power_uw"] + flow["idle_power_uw"]
    rows = [
        ("Charge amplifier", power["power_csa_uw"]),
        ("Follower pair", power["power_follower_uw"]),
        ("Threshold DAC", power["power_dac_uw"]),
        ("Latch with its clock buffer", power["power_latch_uw"]),
        ("Bias references", power["power_references_uw"]),
    ]
    lines = [f"The analog channel's figures are from the power bench of the sign-off run of {date} at tt, 1.2 V, 27 C and "
             "100 MHz, after calibration with the logic idle; the logic's are from the flow bench of the same run, the routed "
             "cells with the typical Liberty (1.2 V, 25 C) and their clock gated.", "",
             "| Block | Power |", "|---|---|"]
    lines += [f"| {name} | {value:.1f} uW |" for name, value in rows]
    lines += [f"| Analog channel | {power['power_uw']:.1f} uW |",
              f"| Calibration logic, idle | {flow['idle_power_uw']:.2f} uW |",
              f"| Pixel while it takes hits | {total:.1f} uW (specification: at most 250 uW) |",
              f"| Calibration logic while it calibrates, 140 to 280 ns after power-up | {flow['calibrating_power_uw']:.0f} uW |"]
    return "\n".join(lines)


def flow_text(values, date):
    lines = [f"The calibration logic goes through the kit's stock OpenROAD flow (`make flow`, run by the flow bench of the sign-off run of {date})"
             " at 100 MHz with its slow and fast Liberty corners and a 5% derate.", "",
             "| Figure | Value |", "|---|---|",
             f"| Worst setup slack, slow and fast corners | {values['setup_slack_ns']:.3f} ns |",
             f"| Worst hold slack, slow and fast corners | {values['hold_slack_ns']:.3f} ns |",
             f"| Violations left by the detailed router | {values['route_violations']:g} |",
             f"| Cell area | {values['area_um2']:.0f} um2 |"]
    if "cells" in values:
        lines.append(f"| Cells after the flow | {values['cells']:g} |")
    return "\n".join(lines)


def pending_text(path):
    rows = [line.split(None, 1) for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        return "Nothing is open: every row of the specification is met and every part is built."
    lines = ["These items are open and listed in `signoff/pending`, which CI prints:", ""]
    for key, *reason in rows:
        lines.append(f"- `{key}`: {reason[0] if reason else 'no reason given'}")
    return "\n".join(lines)


def build(args):
    values = read_values(args.signoff / "spec" / "values.csv")
    summary_rows = read_summary(args.signoff / "spec" / "table.md")
    latch_rows = read_summary(args.latch / "spec" / "table.md")
    verdict, date = read_verdict(args.signoff / "report.json")
    latch_verdict, latch_date = read_verdict(args.latch / "report.json")
    rows = spec_rows(ROOT / "signoff" / "segcal.toml", ROOT / "signoff" / "segcal.limits.toml",
                     ROOT / "signoff" / "latch.toml")
    scurves = scurve_results(args.signoff)
    flow = flow_results(args.signoff)
    power = power_results(args.signoff)
    trim = read_trim(args.mc / "trim")
    ranges = read_range(args.mc / "range")
    mc_settings = read_mc_settings(args.mc)
    mc_date = datetime.date.fromtimestamp((args.mc / "trim").stat().st_mtime).isoformat()
    source = f"`signoff run signoff/segcal.toml` of {date}"

    # Plots
    args.work.mkdir(parents=True, exist_ok=True)
    args.plots.mkdir(parents=True, exist_ok=True)
    channel = rerun_channel(args.signoff / "spec" / "channel" / "tt", args.work / "channel_tt", args.signoff / "spice")
    plot_transient(channel, args.plots / "channel_transient.png", f"a rerun of the tt channel run of {source.replace('`', '')}; latch extracted")
    plot_offsets(trim, args.plots / "offset_trim.png", f"{mc_label(mc_settings)} of {mc_date}; latch extracted")
    print("running the gain and noise benches over pad capacitance", flush=True)
    for bench, extra in (("gain", []), ("noise", ["--at", "temp=85"])):
        command = ["signoff", "sim", "signoff/segcal.toml", bench, "--corner", "tt,ss,ff", "--samples", "0",
                   "--at", "cdet=100f,150f,200f,250f,300f", *extra, "-j", str(args.jobs), "--out", str(args.pad / bench)]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise DataError(f"{' '.join(command)} exited {done.returncode}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    gain = sweep(args.pad / "gain", "gain", "gain_mv_per_fc")
    noise = sweep(args.pad / "noise", "noise", "enc_fc")
    today = datetime.date.today().isoformat()
    plot_pad(gain, noise, values, args.plots / "gain_noise_pad.png",
             f"runs of make datasheet on {today} (schematic, latch extracted as load)")
    subprocess.run([sys.executable, "-m", "scripts.plot_scurve", str(args.signoff), str(args.work / "params"),
                    str(args.plots / "scurve_signoff.png"), "--by", "make datasheet"], cwd=ROOT, check=True)

    # Page
    fields = {
        "generated": (f"This page is generated by `make datasheet` (`scripts/datasheet.py`, from `doc/datasheet.in.md`) out of {source} "
                      f"({verdict}), `signoff run signoff/latch.toml` of {latch_date} ({latch_verdict}) and `{mc_label(mc_settings)}` of {mc_date}. "
                      "Edit the template, not this page."),
        "results_intro": (f"The table is the sign-off's own, from {source} at the tt, ss and ff corners of the specification, "
                          "with the netlist that each figure comes from. The amplifier, follower pair and DAC are schematics with "
                          "junction areas and estimated wire loads, and the latch is its drawn layout's extraction wherever a bench "
                          "holds it. The sign-off's table marks every row of this configuration as met on the schematic, because only "
                          "those three blocks are schematics; the netlist column says which rows hold the extracted latch."),
        "results_table": results_table(summary_rows, rows),
        "latch_table": results_table(latch_rows, rows),
        "scurve_table": scurve_table(scurves),
        "mc_text": mc_text(trim, ranges, mc_date, mc_settings),
        "pad_text": (f"The curves are from runs of the gain and noise benches that `make datasheet` made on {today}, at each corner's "
                     "supply and temperature for the gain and at 85 C for the noise, where the specification sets its limit. The "
                     "crosses are the sign-off run's own figures. The noise is an estimate from .noise at the latch input, referred to "
                     "the pad charge, because ngspice has no periodic noise analysis."),
        "flow_text": flow_text(flow, date),
        "power_text": power_text(power, flow, date),
        "pending_text": pending_text(ROOT / "signoff" / "pending"),
    }
    template = string.Template(args.template.read_text())
    try:
        page = template.substitute(fields)
    except (KeyError, ValueError) as error:
        raise DataError(f"{args.template}: {error}") from error
    args.out.write_text(page)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
