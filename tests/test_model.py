"""Tests of the channel model, the s-curve bench's readers and its bisection sequencer."""

import concurrent.futures
import dataclasses
import json
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.stats import norm

from model import segcal
from scripts import plot_scurve, runlog, scurve

ROOT = Path(__file__).resolve().parents[1]

VDD = 1.2


def params(**changes):
    values = dict(
        corner="tt",
        vdd=1.2,
        temp_c=27.0,
        gain_mv_per_fc=2.5,
        pedestal_mv=0.0,
        follower_gain=0.9,
        dac_step_mv=1.25,
        trim_step_mv=1e-9,
        unit_ratio=0.01,
        noise_mv=0.5,
    )
    values.update(changes)
    return segcal.Params(**values)


# Model equations


def test_gaussian_scurve_point_and_width():
    p = params()
    print("pure noise: threshold 2.0 fC, width 0.2 fC")
    assert segcal.fifty_percent_fc(p, 4, 1) == pytest.approx(2.0, abs=0.02)
    assert segcal.width_fc(p, 4, 1) == pytest.approx(0.2, abs=0.02)
    assert segcal.efficiency(p, 2.2, 4, 1) == pytest.approx(norm.cdf(1.0), abs=1e-6)
    assert segcal.efficiency(p, 1.8, 4, -1) == pytest.approx(norm.cdf(-1.0), abs=1e-6)


def test_residue_moves_the_point_by_half_a_step_each_side():
    p = params(trim_step_mv=1.0, noise_mv=0.2, pedestal_mv=0.1)
    up, down = segcal.fifty_percent_fc(p, 4, 1), segcal.fifty_percent_fc(p, 4, -1)
    print(f"step 1 mV, pedestal 0.1 mV: 50% at {up:.4f} fC (trim_p) and {down:.4f} fC (trim_n)")
    assert up == pytest.approx((5.0 - 0.5 - 0.1) / 2.5, abs=1e-6)
    assert down == pytest.approx((5.0 + 0.5 - 0.1) / 2.5, abs=1e-6)


def test_efficiency_against_quadrature():
    p = params(trim_step_mv=0.8, noise_mv=0.3)
    for side in (1, -1):
        for charge in (1.6, 1.85, 2.0, 2.3):
            margin = 2.5 * charge - 5.0
            low, high = (0.0, 0.8) if side == 1 else (-0.8, 0.0)
            expected = quad(lambda r: norm.cdf((margin + r) / 0.3), low, high)[0] / 0.8
            print(f"side {side:+d}, {charge} fC: {segcal.efficiency(p, charge, 4, side):.6f} against {expected:.6f}")
            assert segcal.efficiency(p, charge, 4, side) == pytest.approx(expected, abs=1e-6)


def test_uniform_residue_without_noise():
    p = params(trim_step_mv=1.0, noise_mv=1e-6)
    charge = (5.0 - 0.25) / 2.5
    assert segcal.efficiency(p, charge, 4, 1) == pytest.approx(0.75, abs=1e-3)
    assert segcal.efficiency(p, charge, 4, -1) == pytest.approx(0.0, abs=1e-3)
    with pytest.raises(ValueError):
        segcal.efficiency(p, charge, 4, 0)


def test_efficiency_of_an_array_rises():
    curve = segcal.efficiency(params(trim_step_mv=0.7), np.linspace(1.0, 3.0, 21), 4, 1)
    assert curve.shape == (21,)
    assert np.all(np.diff(curve) > 0)
    assert curve[0] < 1e-3 and curve[-1] > 1 - 1e-3


def test_dispersion_against_a_population():
    p = params(trim_step_mv=0.9)
    rng = np.random.default_rng(7)
    residues = rng.uniform(0.0, 0.9, 200_000) * rng.choice([-1.0, 1.0], 200_000)
    spread = np.std([segcal.threshold_fc(p, 4, residue) for residue in residues[:20_000]])
    print(f"dispersion {segcal.dispersion_fc(p):.4f} fC, population {spread:.4f} fC")
    assert segcal.dispersion_fc(p) == pytest.approx(0.9 / math.sqrt(3) / 2.5, rel=1e-9)
    assert segcal.dispersion_fc(p) == pytest.approx(spread, rel=0.03)


def test_threshold_enc_and_bank_law():
    p = params(trim_step_mv=0.8, unit_ratio=0.02, pedestal_mv=0.2, noise_mv=0.25)
    assert segcal.threshold_fc(p, 4, 0.3) == pytest.approx((5.0 - 0.3 - 0.2) / 2.5)
    assert segcal.enc_fc(p) == pytest.approx(0.1)
    assert segcal.trim_shift_mv(p, 1) == pytest.approx(0.8 / 1.02)
    assert segcal.trim_range_mv(p) == pytest.approx(0.8 * 56 / (1 + 0.02 * 56))
    assert segcal.trim_shift_mv(p, 8) == pytest.approx(0.8 * 7 / (1 + 0.02 * 7))
    assert segcal.trim_shift_mv(p, 7) == pytest.approx(0.8 * 7 / (1 + 0.02 * 7))
    assert segcal.trim_shift_mv(p, 16) == pytest.approx(0.8 * 14 / (1 + 0.02 * 14))
    assert [segcal.units(code) for code in (0, 1, 3, 8, 15, 32, 63)] == [0, 1, 3, 7, 14, 28, 56]
    for code in (-1, 64, 2.5):
        with pytest.raises(ValueError):
            segcal.units(code)


# Parameter files


def write_json(path, values):
    path.write_text(json.dumps(values))
    return path


def test_load_params_round_trip(tmp_path):
    p = params(trim_step_mv=0.7)
    path = write_json(tmp_path / "tt.json", dict(dataclasses.asdict(p), generated_by="test"))
    assert segcal.load_params(path) == p


@pytest.mark.parametrize(
    "change",
    [{"gain_mv_per_fc": None}, {"noise_mv": "0.2"}, {"dac_step_mv": True}, {"pedestal_mv": float("nan")}, {"corner": 3}],
    ids=["missing", "string", "bool", "nan", "corner"],
)
def test_load_params_refuses_bad_values(tmp_path, change):
    values = dataclasses.asdict(params())
    for key, value in change.items():
        if value is None:
            del values[key]
        else:
            values[key] = value
    with pytest.raises(ValueError):
        segcal.load_params(write_json(tmp_path / "bad.json", values))


def test_load_params_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(FileNotFoundError):
        segcal.load_params(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", "vdd": 1.2,')
    with pytest.raises(ValueError):
        segcal.load_params(garbled)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_params_load(corner):
    path = ROOT / "model" / "params" / f"{corner}.json"
    p = segcal.load_params(path)
    assert p.corner == corner
    assert "generated_by" in json.loads(path.read_text())
    print(f"{corner}: 50% point at code 4 {segcal.fifty_percent_fc(p, 4, 1):.3f} fC (trim_p)")


# Readers of the bench


def test_read_table_refuses_bad_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a)\n 0 1\n 1e-9 2\n")
    assert scurve.read_table(good, ["v(a)"])["v(a)"][1] == 2
    with pytest.raises(ValueError, match="no column"):
        scurve.read_table(good, ["v(b)"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(a)\n 0 1\n 1e-9 2x\n")
    with pytest.raises(ValueError):
        scurve.read_table(garbled, ["v(a)"])
    short = tmp_path / "short.txt"
    short.write_text(" time v(a)\n 0 1\n 1e-9\n")
    with pytest.raises(ValueError):
        scurve.read_table(short, ["v(a)"])
    with pytest.raises(ValueError, match="no data file"):
        scurve.read_table(tmp_path / "none.txt", ["v(a)"])


def test_failed_ngspice_run_raises(tmp_path):
    scurve.write_spiceinit(tmp_path)
    decks = {
        "missing": "missing include\n.include /nonexistent/file.inc\nV1 a 0 1\nR1 a 0 1k\n.end\n",
        "vector": "no vector\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nwrdata v.txt v(nosuch)\n.endc\n.end\n",
    }
    for name, text in decks.items():
        deck = tmp_path / f"{name}.sp"
        deck.write_text(text)
        with pytest.raises(scurve.BenchError, match="failed"):
            scurve.run_deck(tmp_path, name, deck=deck)


def test_block_deck_inlines_includes_and_takes_settings(tmp_path, monkeypatch):
    print("writing a block deck from a sign-off deck with an include")
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "part.inc").write_text('Vs s 0 1\n.model m d_cosim sim_args=["$ROOT/build/x.vvp"]\n')
    (benches / "block.sp").write_text("Segcal test block\n.param cdet=100f\n.param other=1\n.include part.inc\n"
                                      f".include {scurve.ROOT}/cells/segcal_follower.spice\n.end\n")
    monkeypatch.setattr(scurve, "BENCHES", benches)
    deck = scurve.block_deck(tmp_path, "block", {"cdet": "200f"})
    lines = deck.read_text().splitlines()
    print("\n".join(lines))
    assert lines[:3] == ["Segcal model block from benches/block.sp", ".include signoff_header.spice", ".include signoff_netlist.spice"]
    assert ".param cdet=200f" in lines and ".param other=1" in lines
    assert "Vs s 0 1" in lines
    assert f'.model m d_cosim sim_args=["{scurve.ROOT}/build/x.vvp"]' in lines
    assert not any("segcal_follower" in line or "$ROOT" in line for line in lines)


def test_block_decks_are_the_signoff_decks(tmp_path):
    print("writing the model's block decks from benches/")
    for name, settings in scurve.BLOCK_DECKS.items():
        text = scurve.block_deck(tmp_path, name, settings).read_text()
        source = (scurve.BENCHES / f"{name}.sp").read_text().splitlines()
        assert source[-1].strip() in text.splitlines()
        assert ".include" not in text.replace(".include signoff_header.spice", "").replace(".include signoff_netlist.spice", "")
    assert ".param cdet=200f" in (tmp_path / "gain.sp").read_text()
    for name in ("front", "dac", "latch", "noise"):
        assert not (scurve.BENCHES / f"scurve_{name}.sp").exists()


def test_missing_block_figure_is_named():
    assert scurve.figure({"gain_mv_per_fc": 2.5}, "gain_mv_per_fc", "gain") == 2.5
    with pytest.raises(scurve.BenchError, match="benches/latch.sp printed no number for step_p_mv"):
        scurve.figure({"step_p_mv": float("nan")}, "step_p_mv", "latch")


def test_bank_law_recovers_its_ratio():
    full = 0.8 * 56 / (1 + 56 * 0.015)
    assert scurve.bank_law(0.8, full) == pytest.approx(0.015)
    assert scurve.bank_law(0.8, 2 * full) != pytest.approx(0.015, abs=0.005)
    with pytest.raises(ValueError):
        scurve.bank_law(-0.8, full)


# Channel bisection


def channel_table(threshold_code, trim_p=0, trim_n=0, sign=1, early_release=False, wrong_final=None, done=True, charge_scale=1.0):
    """Lines of the channel deck for a stand-in channel whose trip lies above threshold_code."""
    time = np.round(np.arange(0.0, 1010.0, 0.1), 3)
    table = {name: np.zeros_like(time) for name in scurve.CHANNEL_VECTORS}
    table["time"] = time * 1e-9
    busy_end = 170.0
    table["v(cal_busy)"][(time >= 30.0) & (time < busy_end)] = VDD
    table["v(seq_rst)"][:] = VDD
    code, probe = 0, 1 << (scurve.CHARGE_BITS - 1)
    start = (busy_end - 100.0) if early_release else busy_end
    for trial in range(scurve.CHARGE_BITS):
        code |= probe
        begin = start + 100.0 * trial
        release, decision = begin + 40.0, begin + 100.0
        table["v(seq_rst)"][(time >= release) & (time < decision)] = 0.0
        for k in range(scurve.CHARGE_BITS):
            table[f"v(charge{k})"][time >= begin] = (code >> k) & 1
        pulse = (time >= release + 10.0) & (time < release + 20.0)
        table["i(vpulse)"][pulse] = (1.0 + 0.02 * code) * charge_scale * 1e-15 / 10e-9
        flagged = code > threshold_code
        table["v(hit)"][(time >= decision - 5.0) & (time < decision + 5.0)] = VDD if flagged else 0.0
        if flagged:
            code &= ~probe
        probe >>= 1
    final = code if wrong_final is None else wrong_final
    for k in range(scurve.CHARGE_BITS):
        table[f"v(charge{k})"][time >= start + 100.0 * scurve.CHARGE_BITS] = (final >> k) & 1
    for k in range(6):
        table[f"v(trimp{k})"][:] = VDD * ((trim_p >> k) & 1)
        table[f"v(trimn{k})"][:] = VDD * ((trim_n >> k) & 1)
    table["v(code2)"][time >= busy_end] = VDD
    table["v(seq_sign)"][:] = sign
    table["v(seq_done)"][time >= start + 100.0 * scurve.CHARGE_BITS + 10.0] = 1.0 if done else 0.0
    return table


def test_bisection_known_answer():
    result = scurve.bisection(channel_table(91), VDD)
    print(f"stand-in trip above code 91: code {result['code']}, {result['threshold_fc']:.3f} fC")
    assert result["code"] == 91
    assert result["threshold_fc"] == pytest.approx(1.0 + 91.5 * 0.02)
    assert [trial["hit"] for trial in result["trials"]] == [False, True, False, False, True, False, False]


@pytest.mark.parametrize(
    "banks, sign, side",
    [((3, 0), 0, 1), ((0, 3), 1, -1), ((0, 0), 1, 1), ((0, 0), 0, -1)],
    ids=["trim_p", "trim_n", "sign_hit", "sign_no_hit"],
)
def test_bisection_side(banks, sign, side):
    assert scurve.bisection(channel_table(100, *banks, sign=sign), VDD)["side"] == side


@pytest.mark.parametrize(
    "change, message",
    [
        ({"trim_p": 2, "trim_n": 5}, "both banks"),
        ({"early_release": True}, "before the calibration ended"),
        ({"wrong_final": 90}, "the trials give"),
        ({"done": False}, "did not finish"),
        ({"charge_scale": 0.99}, "carried"),
        ({"charge_scale": 2.0}, "carried"),
    ],
    ids=["both_banks", "early_release", "wrong_final", "unfinished", "short_pulse", "double_pulse"],
)
def test_bisection_refuses_bad_runs(change, message):
    with pytest.raises(ValueError, match=message):
        scurve.bisection(channel_table(91, **change), VDD)


def test_bisection_refuses_a_clipped_threshold():
    with pytest.raises(ValueError, match="outside the charge span"):
        scurve.bisection(channel_table(127), VDD)


# Worst corner of the s-curve runs


def test_worst_corner_in_both_orders():
    first = {"tt": {"threshold_error_fc": 0.03}, "ss": {"threshold_error_fc": 0.11}}
    second = dict(reversed(list(first.items())))
    assert plot_scurve.worst_corner(first) == ("ss", 0.11)
    assert plot_scurve.worst_corner(second) == ("ss", 0.11)
    with pytest.raises(ValueError):
        plot_scurve.worst_corner({})


# Sequencer and planted fault


def test_sequencer_bench(tmp_path):
    compiled = tmp_path / "scurve_sequencer_tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", "scurve_sequencer_tb", "-o", str(compiled),
         str(ROOT / "benches" / "scurve_cosim.sv"), str(ROOT / "tests" / "cases" / "scurve_sequencer_tb.sv")],
        check=True,
    )
    done = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, check=True)
    print(done.stdout)
    assert "FAIL" not in done.stdout
    assert "PASS" in done.stdout.splitlines()


def cmim_ff(side_um):
    """cap_cmim of the kit at typical: 1.5 fF/um2 of area and 0.04 fF/um of edge."""
    return 1.5 * side_um**2 + 0.04 * 4 * side_um


def gain_run(root, out):
    command = ["signoff", "sim", "signoff/segcal.toml", "scurve", "--corner", "tt", "--samples", "0"]
    command += ["--at", "gain_only=1", "--out", str(out)]
    print("running", " ".join(command), "in", root, flush=True)
    done = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=900)
    logs = sorted(out.glob("spec/scurve/*/command.log"))
    if not logs:
        raise AssertionError(f"no command log under {out} (exit {done.returncode})\n{done.stdout}\n{done.stderr}")
    values = runlog.figures(logs[0], runlog.MEASURED)
    for name in ("gain_mv_per_fc", "pedestal_mv"):
        if not math.isfinite(values.get(name, math.nan)):
            raise AssertionError(f"{logs[0]} holds no number for {name}")
    return values


def test_feedback_cap_fault_moves_the_model(tmp_path):
    copies = {}
    for name in ("clean", "patched"):
        copy = tmp_path / name
        for folder in ("cells", "benches", "model", "scripts", "signoff"):
            shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
        (copy / "build" / "layout").mkdir(parents=True)
        shutil.copy(ROOT / "build" / "layout" / "segcal_latch.gds", copy / "build" / "layout")
        copies[name] = copy
    patch = ROOT / "tests" / "faults" / "csa_feedback_cap.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copies["patched"], check=True)

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        futures = {name: pool.submit(gain_run, copy, copy / "build" / "fault") for name, copy in copies.items()}
        values = {name: future.result() for name, future in futures.items()}

    clean = segcal.load_params(ROOT / "model" / "params" / "tt.json")
    points = {}
    for name, figures in values.items():
        p = dataclasses.replace(clean, gain_mv_per_fc=figures["gain_mv_per_fc"], pedestal_mv=figures["pedestal_mv"])
        points[name] = segcal.fifty_percent_fc(p, 4, 1)
        print(f"{name}: gain {figures['gain_mv_per_fc']:.4f} mV/fC, 50% point {points[name]:.3f} fC")

    expected = cmim_ff(18.33) / cmim_ff(16.33)
    ratio = values["clean"]["gain_mv_per_fc"] / values["patched"]["gain_mv_per_fc"]
    print(f"gain ratio {ratio:.4f}, capacitor ratio {expected:.4f}")
    assert ratio == pytest.approx(expected, rel=0.03)
    assert points["patched"] > points["clean"]
    assert points["patched"] / points["clean"] == pytest.approx(expected, rel=0.05)
