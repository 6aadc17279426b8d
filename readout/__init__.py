"""Measurements and tester procedure of the readout channel."""
