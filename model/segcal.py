"""Segcal channel model"""

import dataclasses
import json
import math
from pathlib import Path

import numpy as np
from scipy.optimize import brentq
from scipy.stats import norm

FULL_CODE = 63

# Units of each bank bit, LSB first; a little under binary, so that no carry exceeds one step
BIT_UNITS = (1, 2, 4, 7, 14, 28)


@dataclasses.dataclass(frozen=True)
class Params:
    corner: str
    vdd: float
    temp_c: float
    gain_mv_per_fc: float
    pedestal_mv: float
    follower_gain: float
    dac_step_mv: float
    trim_step_mv: float
    unit_ratio: float
    noise_mv: float


FIELDS = [field.name for field in dataclasses.fields(Params)]


def check_params(values, where="parameters"):
    """Params from a mapping; a missing key or a value that is not a finite number raises ValueError."""
    missing = [name for name in FIELDS if name not in values]
    if missing:
        raise ValueError(f"{where}: missing {', '.join(missing)}")
    if not isinstance(values["corner"], str) or not values["corner"]:
        raise ValueError(f"{where}: corner is not a name: {values['corner']!r}")
    checked = {"corner": values["corner"]}
    for name in FIELDS[1:]:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{where}: {name} is not a number: {value!r}")
        checked[name] = float(value)
    return Params(**checked)


def load_params(path):
    """Read one corner's parameters from its JSON file."""
    path = Path(path)
    try:
        values = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    if not isinstance(values, dict):
        raise ValueError(f"{path}: not a table of parameters")
    return check_params(values, str(path))


def units(code):
    """Units switched in by a bank code, the sum of BIT_UNITS over its set bits."""
    if not 0 <= code <= FULL_CODE or int(code) != code:
        raise ValueError(f"a bank code is a whole number from 0 to {FULL_CODE}, not {code!r}")
    return sum(weight for bit, weight in enumerate(BIT_UNITS) if int(code) >> bit & 1)


def trim_shift_mv(p, code):
    """Offset moved by a bank code at amp_out, trim_step * n / (1 + unit_ratio * n) for its n units."""
    n = units(code)
    return p.trim_step_mv * n / (1.0 + p.unit_ratio * n)


def trim_range_mv(p):
    return trim_shift_mv(p, FULL_CODE)


def threshold_fc(p, code, residue_mv):
    """Threshold at the pad, (code * dac_step - residue - pedestal) / gain."""
    return (code * p.dac_step_mv - residue_mv - p.pedestal_mv) / p.gain_mv_per_fc


def _residue_span(p, side):
    if side == 1:
        return 0.0, p.trim_step_mv
    if side == -1:
        return -p.trim_step_mv, 0.0
    raise ValueError(f"side must be +1 or -1, not {side!r}")


def _mean_phi(low, width):
    """Mean of Phi(x) for x uniform on [low, low + width], from the antiderivative x Phi(x) + phi(x)."""
    if width < 1e-9:
        return norm.cdf(low + 0.5 * width)

    def integral(x):
        return x * norm.cdf(x) + norm.pdf(x)

    return (integral(low + width) - integral(low)) / width


def efficiency(p, charge_fc, code, side):
    """Hit probability at a pulse charge.

    A decision flags when gain * q + pedestal + residue - code * dac_step + noise > 0, with
    the residue uniform over one trim step on the side of the sign decision and Gaussian
    noise of noise_mv rms.
    """
    if p.noise_mv <= 0:
        raise ValueError(f"noise_mv must be positive, not {p.noise_mv}")
    low, high = _residue_span(p, side)
    charge = np.asarray(charge_fc, dtype=float)
    margin = p.gain_mv_per_fc * charge + p.pedestal_mv - code * p.dac_step_mv
    result = _mean_phi((margin + low) / p.noise_mv, (high - low) / p.noise_mv)
    return float(result) if result.ndim == 0 else result


def charge_at_fc(p, code, side, level):
    """Charge at which the efficiency reaches level (0 < level < 1)."""
    if not 0.0 < level < 1.0:
        raise ValueError(f"level must lie between 0 and 1, not {level}")
    centre = threshold_fc(p, code, 0.0)
    reach = (p.trim_step_mv + 10.0 * p.noise_mv) / p.gain_mv_per_fc
    return brentq(lambda q: efficiency(p, q, code, side) - level, centre - reach, centre + reach, xtol=1e-9)


def fifty_percent_fc(p, code, side):
    return charge_at_fc(p, code, side, 0.5)


def width_fc(p, code, side):
    """Half the charge between the 16% and 84% points, which is sigma for a Gaussian s-curve."""
    low = charge_at_fc(p, code, side, norm.cdf(-1.0))
    high = charge_at_fc(p, code, side, norm.cdf(1.0))
    return 0.5 * (high - low)


def dispersion_fc(p):
    """Rms of the trimmed threshold over pixels, the residue uniform on (-step, step): step / (sqrt(3) gain)."""
    return p.trim_step_mv / math.sqrt(3.0) / p.gain_mv_per_fc


def enc_fc(p):
    return p.noise_mv / p.gain_mv_per_fc
