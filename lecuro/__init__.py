"""Lecuro PLL: benches and waveform measurement."""
