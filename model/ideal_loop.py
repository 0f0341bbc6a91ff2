"""Ideal camdelta loop: 16 slots, strobe, IIR predictor and the electrode pole as a lag."""

import math
import sys
from dataclasses import dataclass

SAMPLE_PERIOD = 100e-6
SLOTS = 16
SLOT = SAMPLE_PERIOD / SLOTS
UNIT = 100e-9
LSB = 2 * UNIT / SLOTS
FULL_SCALE = 8 * LSB
CINT = 25e-12
STROBE_SLOT = 15.5
LIMIT = 13


@dataclass
class Loop:
    """Loop parameters: electrode pole, DAC gain error and comparator offset."""

    tau: float = 20e-6
    dac_gain: float = 0.0
    offset: float = 0.0

    def run(self, iin, samples=32):
        """Return the output codes s[1..samples] for a steady input current from reset."""
        charge = 0.0
        self.peak_charge = 0.0
        lag = 0.0
        s = 0
        d = 0
        codes = []
        self.decisions = []
        self.widths = []

        def segment(duration, dac):
            nonlocal charge, lag
            if self.tau > 0:
                decay = math.exp(-duration / self.tau)
                delivered = dac * duration + (lag - dac) * self.tau * (1 - decay)
                lag = dac + (lag - dac) * decay
            else:
                delivered = dac * duration
                lag = dac
            charge += iin * duration - delivered
            self.peak_charge = max(self.peak_charge, abs(charge))

        while len(codes) < samples:
            # Run one cycle of left-aligned pulses, then strobe
            dac = math.copysign(2 * UNIT * (1 + self.dac_gain), d) if d else 0.0
            segment(SLOT, 0.0)
            segment(abs(d) * SLOT, dac)
            segment((STROBE_SLOT - 1 - abs(d)) * SLOT, 0.0)
            q = 1 if charge + self.offset * CINT > 0 else -1
            self.decisions.append(q)
            self.widths.append(d)
            segment((SLOTS - STROBE_SLOT) * SLOT, 0.0)

            # Update the predictor at slot 0
            s = max(-LIMIT, min(LIMIT, s + q))
            d = s + q
            codes.append(s)
        return codes


def window_error(codes, iin, settle=8, count=24):
    """Return the error of the mean code over count samples after settle, in A."""
    window = codes[settle:settle + count]
    return sum(window) / len(window) * LSB - iin


TAUS = (10e-6, 15e-6, 20e-6, 25e-6, 30e-6)
DAC_GAINS = (-0.005, -0.003, 0.0, 0.003, 0.005)
OFFSETS = (-5e-3, -2e-3, 0.0, 2e-3, 5e-3)
INPUTS = (55e-9, -30e-9)
ALGORITHM_BUDGET = 1.3e-9


def sweep():
    """Yield (tau, dac_gain, offset, iin, error) over the review's grid."""
    for tau in TAUS:
        for dac_gain in DAC_GAINS:
            for offset in OFFSETS:
                for iin in INPUTS:
                    loop = Loop(tau, dac_gain, offset)
                    yield tau, dac_gain, offset, iin, window_error(loop.run(iin), iin)


TYPICAL_TAU = 16e-6
ACQUISITION_INPUTS = tuple(step * 10e-9 for step in range(-10, 11) if step)
ACQUISITION_TOLERANCE = 2e-9


def acquisition(iin, tau=TYPICAL_TAU, samples=200, tolerance=ACQUISITION_TOLERANCE, count=24):
    """Return the first sample from which every mean over count codes stays within tolerance of iin.

    None means that the means are still outside the tolerance at the end of the run.
    """
    codes = Loop(tau).run(iin, samples)
    starts = range(samples - count + 1)
    outside = [start for start in starts if abs(sum(codes[start:start + count]) / count * LSB - iin) > tolerance]
    first = outside[-1] + 1 if outside else 0
    return first if first < len(starts) else None


def acquisition_table(tau=TYPICAL_TAU):
    """Yield (iin, samples to acquire, 8 + 24 window error, peak differential swing) from reset."""
    for iin in ACQUISITION_INPUTS:
        loop = Loop(tau)
        error = window_error(loop.run(iin), iin)
        yield iin, acquisition(iin, tau), error, loop.peak_charge / CINT


def print_acquisition():
    print(f"acquisition from reset, electrode pole {TYPICAL_TAU * 1e6:.0f} us, "
          f"means of 24 codes within {ACQUISITION_TOLERANCE * 1e9:.0f} nA")
    print("iin_na  samples  error_8_24_na  peak_swing_v")
    for iin, samples, error, swing in acquisition_table():
        shown = "never" if samples is None else str(samples)
        print(f"{iin * 1e9:6.0f}  {shown:>7}  {error * 1e9:13.2f}  {swing:12.2f}")


def main():
    if "--acquisition" in sys.argv[1:]:
        print_acquisition()
        return
    print("tau_us  worst_error_na  cases_over_budget")
    results = list(sweep())
    for tau in TAUS:
        errors = [abs(row[4]) for row in results if row[0] == tau]
        over = sum(error > ALGORITHM_BUDGET for error in errors)
        print(f"{tau * 1e6:6.0f}  {max(errors) * 1e9:14.2f}  {over:4d} of {len(errors)}")


if __name__ == "__main__":
    main()
