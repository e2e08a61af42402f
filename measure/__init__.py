"""Waveform measurements and ngspice runs for the rufous-tick benches."""
