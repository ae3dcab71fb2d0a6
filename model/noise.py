"""Output noise: the amplifier with its bias and the divider, referred to fb and shaped by the loop."""

import numpy as np

from model import loop

BOLTZMANN = 1.380649e-23


def divider_density(blocks, temperature):
    """Thermal noise of the divider at fb: 4kT times its Thevenin resistance beta (1 - beta) R."""
    resistance = blocks.beta * (1 - blocks.beta) / blocks.g_divider
    return np.sqrt(4 * BOLTZMANN * (temperature + 273.15) * resistance)


def output_density(blocks, load, temperature):
    """Frequency and output noise density: e_fb |T / (1 + T)| / beta, reference excluded."""
    point = blocks.light if load < (blocks.light.load + blocks.full.load) / 2 else blocks.full
    frequency = point.frequency
    at_fb = np.sqrt(point.noise_ea ** 2 + divider_density(blocks, temperature) ** 2)
    gain = loop.response(loop.loop_gain(blocks, load), frequency)
    return frequency, at_fb * np.abs(gain / (1 + gain)) / blocks.beta
