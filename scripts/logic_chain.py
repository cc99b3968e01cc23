"""Chain model for the calibration logic testbench"""

import argparse
import math
from pathlib import Path

from model import segcal

HIT_FC = 4.0
DECISIONS = 7
SEARCHES = 4


def offset_cases(p):
    """Offsets to run as (name, offset_mv, decisions a hit lifts, decisions a hit lowers, judged)."""
    span = segcal.trim_range_mv(p)
    step = segcal.trim_shift_mv(p, 1)

    # Size a hit during calibration at its whole charge on Cf, either way
    # A hit moves amp_out down during its pulse and up after it, by less than this.
    hit = HIT_FC * p.gain_mv_per_fc

    # Place an offset halfway along the step above a code, so the last decision is clear of noise
    def centre(code):
        return (segcal.trim_shift_mv(p, code) + segcal.trim_shift_mv(p, code + 1)) / 2

    # Take a code whose last decision a hit overturns
    # The last bit is kept when the code is odd. A hit upwards keeps a cleared
    # bit on trim_p and clears a kept one on trim_n, and a hit downwards does the opposite.
    def overturned(fraction, on_p, upwards):
        odd = on_p != upwards
        code = 2 * round((fraction * 63 - odd) / 2) + odd
        return centre(code) if on_p else -centre(code)

    sign, msb, last = 0, 1, DECISIONS - 1
    up, down = 1, -1
    cases = [
        ("zero", 0.0, [], True),
        ("a third of a step up", step / 3, [], True),
        ("a third of a step down", -step / 3, [], True),
        ("vlo 6 mV below vref", 6.0, [], True),
        ("vlo 3 mV above vref", -3.0, [], True),
        ("0.17 of the range up", 0.17 * span, [], True),
        ("0.29 of the range down", -0.29 * span, [], True),
        ("0.52 of the range up", 0.52 * span, [], True),
        ("0.61 of the range down", -0.61 * span, [], True),
        ("0.88 of the range up", 0.88 * span, [], True),
        ("0.95 of the range down", -0.95 * span, [], True),
        ("range edge up", 0.99 * span, [], True),
        ("range edge down", -0.99 * span, [], True),
        ("beyond the range up", 1.3 * span, [], True),
        ("beyond the range down", -1.6 * span, [], True),
        ("hit up on the sign, search 1", -hit / 2, [(0, sign, up)], True),
        ("hit down on the sign, search 1", hit / 2, [(0, sign, down)], True),
        ("hit up on the sign, 1.5 steps down", -1.5 * step, [(0, sign, up)], True),
        ("hit down on the sign, search 2", 0.7 * hit, [(1, sign, down)], True),
        ("hit up on sign and MSB, search 1", -0.4 * hit, [(0, sign, up), (0, msb, up)], True),
        ("hit up on the last, search 1, p", overturned(0.31, True, True), [(0, last, up)], True),
        ("hit up on the last, search 1, n", overturned(0.43, False, True), [(0, last, up)], True),
        ("hit down on the last, search 1, p", overturned(0.47, True, False), [(0, last, down)], True),
        ("hit down on the last, search 1, n", overturned(0.26, False, False), [(0, last, down)], True),
        ("hit down on the last, search 2, p", overturned(0.23, True, False), [(1, last, down)], True),
        ("hit up on the last, search 2, n", overturned(0.37, False, True), [(1, last, up)], True),
        ("hits up on the sign, searches 1, 3", -hit / 2, [(0, sign, up), (2, sign, up)], True),
        ("hits down on the sign, searches 2, 4", 0.7 * hit, [(1, sign, down), (3, sign, down)], True),
        ("hits both ways, searches 1 to 4", -0.3 * hit, [(0, sign, up), (1, msb, down), (2, last, up), (3, sign, down)], False),
        ("hits up on the MSB, searches 1, 3", segcal.trim_shift_mv(p, 32) - 0.3 * hit, [(0, msb, up), (2, msb, up)], False),
        ("hits up on every sign", -hit / 2, [(search, sign, up) for search in range(SEARCHES)], False),
        ("hits up on every last, n", overturned(0.2, False, True), [(search, last, up) for search in range(SEARCHES)], False),
    ]

    def mask(hits, direction):
        return sum(1 << (DECISIONS * search + decision) for search, decision, way in hits if way == direction)

    return [(name, offset, mask(hits, up), mask(hits, down), judged) for name, offset, hits, judged in cases], hit


def real(value):
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {value}")
    return f"{value:.6f}"


def law_lines(index, path, p):
    """Assignments of one corner's bank law, noise and cases."""
    shifts = [segcal.trim_shift_mv(p, code) for code in range(64)]
    # A carry of the redundant bank may hold the shift, but never lowers it
    if shifts[0] != 0.0 or shifts[-1] <= 0.0 or any(later < earlier for earlier, later in zip(shifts, shifts[1:])):
        raise ValueError(f"{path}: the bank law does not rise from 0 with the code")
    if p.noise_mv < 0.0:
        raise ValueError(f"{path}: negative noise_mv")
    cases, hit = offset_cases(p)
    lines = [f"      {index}: begin",
             f'        law_source = "{path}";',
             f'        law_corner = "{p.corner}";',
             f"        unit_ratio = {real(p.unit_ratio)};",
             f"        noise_mv = {real(p.noise_mv)};",
             f"        hit_mv = {real(hit)};"]
    lines += [f"        shift_mv[{code}] = {real(value)};" for code, value in enumerate(shifts)]
    lines.append("      end")
    case_lines = [f"      {index}: case (number)"]
    width = DECISIONS * SEARCHES
    for number, (name, offset, up, down, judged) in enumerate(cases):
        case_lines.append(f'        {number}: set_case("{name}", {real(offset)}, {width}\'d{up}, {width}\'d{down}, {int(judged)});')
    case_lines.append("      endcase")
    return lines, case_lines, len(cases)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", nargs="+", type=Path, help="model parameter files, one a corner")
    parser.add_argument("--out", type=Path, required=True, help="SystemVerilog include to write")
    args = parser.parse_args()

    laws, cases, counts = [], [], set()
    for index, path in enumerate(args.params):
        print(f"reading {path}", flush=True)
        p = segcal.load_params(path)
        lines, case_lines, count = law_lines(index, path.as_posix(), p)
        print(f"  {p.corner}: step {p.trim_step_mv:.3f} mV, Cu/C0 {p.unit_ratio:.4f}, range {segcal.trim_range_mv(p):.2f} mV, "
              f"noise {p.noise_mv:.3f} mV, hit {HIT_FC * p.gain_mv_per_fc:.2f} mV", flush=True)
        laws += lines
        cases += case_lines
        counts.add(count)

    text = ["// Segcal chain model, written by model/logic_chain.py",
            f"localparam int LawCount = {len(args.params)};",
            f"localparam int CaseCount = {counts.pop()};",
            "",
            "task automatic load_law(input int law);",
            "    case (law)"] + laws + [
            "      default: $fatal(1, \"no law %0d\", law);",
            "    endcase",
            "endtask",
            "",
            "task automatic load_case(input int law, input int number);",
            "    case (law)"] + cases + [
            "    endcase",
            "endtask",
            ""]
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(text))
    print(f"wrote {args.out}", flush=True)


if __name__ == "__main__":
    main()
