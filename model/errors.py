"""Output error: amplifier offset and divider ratio with their sigmas, and load and line regulation."""

import numpy as np

from model import psrr, spice
from model.steady import operating_point, pin_voltage


def offset(fb, current, vref):
    """Amplifier input offset: where its current crosses zero, less the reference."""
    if not (current[0] > 0 > current[-1]):
        raise spice.MeasureError("the amplifier current does not cross zero in the sweep")
    crossing = int(np.flatnonzero(current <= 0)[0])
    fraction = current[crossing - 1] / (current[crossing - 1] - current[crossing])
    return fb[crossing - 1] + fraction * (fb[crossing] - fb[crossing - 1]) - vref


def output_error_pct(beta_nominal, offset_v, beta, vref):
    """Error of vout = (vref + Vos) / beta against 1.5 vref, with 1.5 the nominal 1/beta."""
    return 100 * ((vref + offset_v) / beta / (vref / beta_nominal) - 1)


def sigma_error_pct(offsets, betas, beta_nominal, vref):
    """Sigma of the output error over the samples, and the two parts of it."""
    errors = [output_error_pct(beta_nominal, o, b, vref) for o, b in zip(offsets, betas)]
    return {
        "error_sigma_pct": float(np.std(errors, ddof=1)),
        "offset_sigma_mv": 1000 * float(np.std(offsets, ddof=1)),
        "ratio_sigma_pct": 100 * float(np.std(np.asarray(betas) / beta_nominal, ddof=1)),
    }


def draws(offset_sigma, ratio_sigma, count, seed=1):
    """Output errors in % from independent normal draws of offset (V) and ratio (fraction)."""
    generator = np.random.default_rng(seed)
    return generator.normal(0, offset_sigma, count), generator.normal(0, ratio_sigma, count)


def regulation(blocks):
    """Load regulation from 0.5 to 10 mA (V) and line regulation (V/V) at DC."""
    pins = []
    for load in (blocks.light.load, blocks.full.load):
        gate, out = operating_point(blocks, load)
        pins.append(pin_voltage(blocks, out, blocks.follower_current(gate, out)))
    line = abs(psrr.closed_loop(blocks, blocks.full.load, blocks.full.frequency)[0])
    return pins[1] - pins[0], float(line)
