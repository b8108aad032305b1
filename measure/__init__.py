"""Measurement code of alacrity-null: waveform reading, offset, exchange step and THD."""
