"""Loop gain and phase margin from double-injection data."""

import sys

import numpy as np

from measure.common import MeasureError, read_table, report, run_dir

COLUMNS = ("frequency", "tv_re", "tv_im", "ti_re", "ti_im")


def combine(tv, ti):
    """Return the loop gain from the voltage and current return ratios."""
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, loop_gain):
    """Return (phase margin in degrees, unity-gain frequency in Hz) of a loop gain T(f).

    The margin is 180 degrees plus the phase of T at the first falling crossing of |T| = 1, with the phase taken
    continuously from the lowest frequency, where a negative-feedback loop has T near +|T|.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 2 or frequency.shape != loop_gain.shape:
        raise MeasureError("need matching frequency and loop-gain arrays of two points or more")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must rise")
    magnitude_db = 20 * np.log10(np.abs(loop_gain))
    if magnitude_db[0] <= 0:
        raise MeasureError(f"loop gain {magnitude_db[0]:.1f} dB at {frequency[0]:.3g} Hz is not above 0 dB")
    crossings = np.nonzero((magnitude_db[:-1] > 0) & (magnitude_db[1:] <= 0))[0]
    if crossings.size == 0:
        raise MeasureError("loop gain never falls through 0 dB in the swept range")
    index = crossings[0]
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(np.degrees(np.angle(loop_gain[0]))) > 90:
        raise MeasureError(f"loop gain phase {phase[0]:.0f} deg at {frequency[0]:.3g} Hz: not negative feedback")

    # Interpolate at the crossing on a log-frequency axis
    log_f = np.log10(frequency[index:index + 2])
    weight = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
    ugf = 10 ** (log_f[0] + weight * (log_f[1] - log_f[0]))
    phase_at = phase[index] + weight * (phase[index + 1] - phase[index])
    margin = 180 + phase_at - phase[0] + np.degrees(np.angle(loop_gain[0]))
    return margin, ugf


def measure_file(path):
    """Return (phase margin, unity-gain frequency) of one loop.dat file."""
    table = read_table(path, COLUMNS)
    tv = table["tv_re"] + 1j * table["tv_im"]
    ti = table["ti_re"] + 1j * table["ti_im"]
    return phase_margin(table["frequency"], combine(tv, ti))


def main():
    folder = run_dir()
    files = sorted(folder.glob("loop*.dat"))
    if not files:
        raise MeasureError(f"{folder}: no loop*.dat file")
    margins = []
    for path in files:
        margin, ugf = measure_file(path)
        case = path.stem.removeprefix("loop").lstrip("_") or "main"
        print(f"loop {case}: margin {margin:.1f} deg at {ugf:.4g} Hz", flush=True)
        if len(files) > 1:
            report(f"pm_deg_{case}", margin)
            report(f"ugf_hz_{case}", ugf)
        margins.append((margin, ugf))
    margin, ugf = min(margins)
    report("pm_deg", margin)
    report("ugf_hz", ugf)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"loop: {error}")
