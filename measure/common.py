"""Shared readers and errors for the bench scripts."""

import os
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A bench output that cannot be measured."""


def run_dir():
    """Return the bench's run folder from SIGNOFF_DIR, or the current folder."""
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def read_table(path, columns):
    """Read an ngspice wrdata table with a header line and return the named columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: file empty")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: columns {missing} missing from header {header}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: expected rows of {len(header)} numbers")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return {name: data[:, header.index(name)] for name in columns}


def report(name, value, digits=4):
    """Print one figure the way signoff reads it."""
    print(f"{name} = {value:.{digits}g}", flush=True)
