import os
from pathlib import Path

import numpy as np

from .offset import MeasurementError


def read(name, columns):
    """wrdata writes time and value for every vector; return time and the named values."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / name
    if not path.is_file():
        raise MeasurementError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from error
    if data.shape[1] != 2 * len(columns) or data.shape[0] < 10:
        raise MeasurementError(f"{path}: {data.shape[1]} columns for {len(columns)} vectors")
    waves = {"time": data[:, 0]}
    for index, column in enumerate(columns):
        waves[column] = data[:, 2 * index + 1]
    return waves


def vdd():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise MeasurementError("SIGNOFF_VDD is not set")
    return float(value)


def checked(time, value, name="waveform"):
    """time and value as float arrays, refused when missing, of unequal length or garbled."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasurementError(f"{name} missing or of unequal length")
    if not np.all(np.isfinite(value)) or np.any(np.diff(time) < 0):
        raise MeasurementError(f"{name} garbled")
    return time, value
