"""Measurement of RF testbench results: waveforms, spectra, compression and S-parameters."""

from .compression import (
    CompressionError,
    CompressionPoint,
    at_compression,
    compression_point,
    p1db,
    pae_percent,
    small_signal_gain,
)
from .spectrum import (
    CoherenceError,
    Spectrum,
    TwoToneResult,
    dbm_to_watts,
    mean_value,
    peak_to_dbm,
    tone_power_dbm,
    two_tone,
    two_tone_imd3,
    watts_to_dbm,
)
from .twoport import MixedMode, mixed_mode, read_sparameters, stability_factors
from .waveform import (
    MeasureError,
    WaveformError,
    read_table,
    read_wrdata,
    resample,
    uniform_grid,
    window_points,
)

__all__ = [
    "CoherenceError",
    "CompressionError",
    "CompressionPoint",
    "MeasureError",
    "MixedMode",
    "Spectrum",
    "TwoToneResult",
    "WaveformError",
    "at_compression",
    "compression_point",
    "dbm_to_watts",
    "mean_value",
    "mixed_mode",
    "p1db",
    "pae_percent",
    "peak_to_dbm",
    "read_sparameters",
    "read_table",
    "read_wrdata",
    "resample",
    "small_signal_gain",
    "stability_factors",
    "tone_power_dbm",
    "two_tone",
    "two_tone_imd3",
    "uniform_grid",
    "watts_to_dbm",
    "window_points",
]
