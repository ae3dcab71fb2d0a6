"""Output noise: the amplifier with its bias and the divider, referred to fb and shaped by the loop."""

import numpy as np

from model import loop

BOLTZMANN = 1.380649e-23


def divider_density(blocks, temperature):
    """Thermal noise of the divider at fb: 4kT times its Thevenin resistance beta (1 - beta) R."""
    resistance = blocks.beta * (1 - blocks.beta) / blocks.g_divider
    return np.sqrt(4 * BOLTZMANN * (temperature + 273.15) * resistance)


def output_density(blocks, load, temperature):
    """Frequency and output noise density, reference excluded.

    The amplifier's noise e_ea sits at its input, so it reaches the output as
    e_ea |T / (1 + T)| / |beta(s)|. The divider's noise passes the same RC at fb
    as the output does, so it reaches the output as e_div |T / (1 + T)| / beta.
    """
    point = blocks.light if load < (blocks.light.load + blocks.full.load) / 2 else blocks.full
    frequency = point.frequency
    figures = loop.small_signal(blocks, load)
    gain = loop.response(loop.loop_gain(blocks, load), frequency)
    beta = np.abs(loop.response(loop.feedback(blocks, figures), frequency))
    closed = np.abs(gain / (1 + gain))
    amplifier = point.noise_ea * closed / beta
    divider = divider_density(blocks, temperature) * closed / blocks.beta
    return frequency, np.sqrt(amplifier ** 2 + divider ** 2)
