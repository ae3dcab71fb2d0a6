"""Atarail loop model: small-signal loop, load step, errors, noise and supply rejection."""
