"""Measurement and trim code for the feltap 6-bit resistor-string DAC."""
