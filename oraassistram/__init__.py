"""Measurements and checks of the oraassistram SRAM macro."""

class MeasureError(Exception):
    """A waveform or log that a measurement cannot use."""
