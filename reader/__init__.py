"""Quadrature tap reader"""
from .taps import ReaderError, TapReading, load_wrdata, read_signals, read_taps

__all__ = ["ReaderError", "TapReading", "load_wrdata", "read_signals", "read_taps"]
