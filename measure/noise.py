"""Band-averaged input-referred noise from a .noise run."""

import sys

import numpy as np

from measure.common import MeasureError, read_table, report, run_dir

BAND_HZ = (1.0, 20.0)


def band_average(frequency, psd, band=BAND_HZ):
    """Return the root of the mean PSD over the band (for A^2/Hz in, A/rtHz out)."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.shape != psd.shape or frequency.size < 2:
        raise MeasureError("need matching frequency and PSD arrays of two points or more")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must rise")
    if np.any(psd < 0):
        raise MeasureError("a PSD cannot be negative")
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"data {frequency[0]:.3g} to {frequency[-1]:.3g} Hz do not cover {low} to {high} Hz")
    grid = np.linspace(low, high, 2001)
    return float(np.sqrt(np.trapezoid(np.interp(grid, frequency, psd), grid) / (high - low)))


def main():
    table = read_table(run_dir() / "noise.dat", ("frequency", "psd"))
    irn = band_average(table["frequency"], table["psd"])
    report("irn_pa", irn * 1e12)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"noise: {error}")
