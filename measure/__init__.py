"""Sequences and waveform measurements of the macro benches."""
