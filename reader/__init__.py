"""Spacing and duty cycle of the quadrature taps, read from waveforms."""
from .taps import ReaderError, TapReading, load_wrdata, read_signals, read_taps

__all__ = ["ReaderError", "TapReading", "load_wrdata", "read_signals", "read_taps"]
