"""Model bench: block runs at the corner, the transistor channel at +55 nA, and the real-number model."""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from measure import ngspice, noise, sndr, transfer
from measure.common import MeasureError, check_logic_times, read_table, report
from model import run as model

ROOT = Path.cwd()
CELLS = ("bias", "integrator_ota", "integrator_cint", "integrator_reset", "cmloop_core", "comparator", "idac")
BENCHES = ROOT / "benches"

AGREEMENT_INPUT = 55e-9
AGREEMENT_SETTLE = 8
AGREEMENT_COUNT = 96
# one free cycle after the release, then the settling and averaged samples
AGREEMENT_CYCLES = 1 + AGREEMENT_SETTLE + AGREEMENT_COUNT
SINE_AMPLITUDE = 50e-9
SINE_CYCLES = 17
SEED = 1
# (name, .option line, largest step) of the channel run's attempts, each taken only when the one before stopped with
# "timestep too small". The first is the transfer deck's own; the second the looser reltol of 1e-3 with the kit's
# default abstol of 1 pA; the last the block benches' tight tolerances, which need about 41 CPU-minutes at tt on the
# schematic. doc/failures.rst records where each stopped and passed.
CHANNEL_SETTINGS = (
    ("channel", ".option method=gear reltol=2e-4 abstol=1e-11 chgtol=1e-13", "1u"),
    ("channel_abstol", ".option method=gear reltol=1e-3 chgtol=1e-13", "1u"),
    ("channel_tight", ".option method=gear reltol=1e-4", "0.5u"),
)


class BenchError(RuntimeError):
    """A block run or model run that gave no usable figure."""


def compose(name, parameters=None, options=None):
    """Return one of the project's bench decks for a run at this corner."""
    return ngspice.compose(BENCHES / f"{name}.spice", ROOT, os.environ["SIGNOFF_HEADER"],
                           os.environ["SIGNOFF_NETLIST"], CELLS, parameters, options)


def deck(name, folder, needs, parameters=None):
    """Run one of the project's bench decks at this corner and return its figures."""
    text = compose(name, parameters)
    print(f"model: block run {name}", flush=True)
    return ngspice.run(text, folder, name, needs)


def fit_noise(frequency, psd):
    """Return (white, flicker at 1 Hz) of a PSD in A^2/Hz, fitted as white + flicker / f by relative least squares.

    A negative white part is taken as none and the flicker part fitted alone.
    """
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if (frequency.size < 3 or frequency.shape != psd.shape or not np.all(np.isfinite(psd))
            or np.any(frequency <= 0) or np.any(psd <= 0)):
        raise MeasureError("need three or more points of positive frequency and PSD")
    weight = 1 / psd
    basis = np.column_stack([np.ones_like(frequency), 1 / frequency]) * weight[:, None]
    white, flicker = np.linalg.lstsq(basis, psd * weight, rcond=None)[0]
    if white < 0:
        white = 0.0
        flicker = float(np.sum(weight ** 2 * psd / frequency) / np.sum((weight / frequency) ** 2))
    if flicker < 0:
        raise MeasureError(f"the PSD rises with frequency (flicker fit {flicker:.3g}), not a white and 1/f shape")
    return float(white), float(flicker)


def block_parameters(folder):
    """Return the model's parameters from block runs at this corner."""
    integrator = deck("integrator_dc", folder / "integrator_dc",
                      ("gain_db", "swing_pos_v", "swing_neg_v", "cint_pf"))
    loop = deck("integrator_loop", folder / "integrator_loop", ("tau_us",))
    dac = deck("dac_charge", folder / "dac_charge",
               ("ip_outp", "ip_outn", "gain_err_pct", "qpulse_pos_fc", "qpulse_neg_fc"))
    comparator = deck("comparator", folder / "comparator", ("offset_mv",))
    deck("noise", folder / "noise", ("vod_mv",))
    table = read_table(folder / "noise" / "noise.dat", ("frequency", "psd"))
    white, flicker = fit_noise(table["frequency"], table["psd"])

    # The N unit draws from outp and the P unit feeds outn during a positive code
    unit_n, unit_p = -dac["ip_outp"], dac["ip_outn"]
    if not (50e-9 < unit_n < 200e-9 and 50e-9 < unit_p < 200e-9):
        raise BenchError(f"DAC unit currents {unit_n:.4g} and {unit_p:.4g} A are not near 100 nA")
    parameters = {
        "cint": integrator["cint_pf"] * 1e-12,
        "gain_db": integrator["gain_db"],
        "swing": 2 * min(integrator["swing_pos_v"], integrator["swing_neg_v"]),
        "tau": loop["tau_us"] * 1e-6,
        "i_n": unit_n,
        "i_p": unit_p,
        "c_pos": dac["qpulse_pos_fc"] * 1e-15,
        "c_neg": dac["qpulse_neg_fc"] * 1e-15,
        "offset": -comparator["offset_mv"] * 1e-3,
        "s_white": white,
        "s_flicker": flicker,
    }
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise BenchError(f"model parameter {name} is {value}")
    band = noise.band_average(table["frequency"], table["psd"])
    fitted = noise.band_average(table["frequency"], white + flicker / table["frequency"])
    print(f"model: noise {band * 1e12:.3f} pA/rtHz from .noise, {fitted * 1e12:.3f} from the fit", flush=True)

    # Report the block figures that the datasheet quotes
    shown = {"integrator_gain_db": integrator["gain_db"], "integrator_swing_pos_v": integrator["swing_pos_v"],
             "integrator_swing_neg_v": integrator["swing_neg_v"], "integrator_cint_pf": integrator["cint_pf"],
             "electrode_tau_us": loop["tau_us"], "dac_gain_err_pct": dac["gain_err_pct"],
             "dac_qpulse_pos_fc": dac["qpulse_pos_fc"], "dac_qpulse_neg_fc": dac["qpulse_neg_fc"],
             "comparator_offset_mv": comparator["offset_mv"], "noise_irn_pa": band * 1e12,
             "noise_white_pa": math.sqrt(white) * 1e12, "noise_flicker_1hz_pa": math.sqrt(flicker) * 1e12}
    for name in ("hysteresis_mv", "decision_ns", "idd_ua"):
        if name in comparator:
            shown[f"comparator_{name}"] = comparator[name]
    for name in ("idd_ua", "cm_error_mv"):
        if name in integrator:
            shown[f"integrator_{name}"] = integrator[name]
    for name, value in shown.items():
        report(name, value)
    return parameters


def transistor_codes(folder):
    """Return the codes of the whole channel on transistors at +55 nA, from reset.

    A run that stops with "timestep too small" is run again with the next of CHANNEL_SETTINGS; any other failure,
    or a stop in the last of them, fails the bench.
    """
    print(f"model: transistor channel at {AGREEMENT_INPUT * 1e9:.0f} nA for {AGREEMENT_CYCLES} cycles", flush=True)
    for attempt, (name, options, maxstep) in enumerate(CHANNEL_SETTINGS):
        text = compose("transfer", {"iin": f"{AGREEMENT_INPUT:g}", "cycles": AGREEMENT_CYCLES, "maxstep": maxstep},
                       options)
        try:
            ngspice.run(text, folder, name)
            break
        except MeasureError:
            log = (folder / f"{name}.log").read_text(errors="replace")
            if "Timestep too small" not in log or attempt == len(CHANNEL_SETTINGS) - 1:
                raise
            print(f"model: the channel run {name} stopped with timestep too small, running it again with "
                  f"{CHANNEL_SETTINGS[attempt + 1][1]!r} and steps of at most {CHANNEL_SETTINGS[attempt + 1][2]}s",
                  flush=True)
    check_logic_times(folder / f"{name}.log")
    _, events = transfer.read_events(folder / "codes.txt", ("code_valid",) + transfer.CODE_BITS)
    codes = transfer.decode_codes(events)
    if len(codes) < AGREEMENT_SETTLE + AGREEMENT_COUNT:
        raise BenchError(f"the transistor run gave {len(codes)} codes, "
                         f"{AGREEMENT_SETTLE + AGREEMENT_COUNT} are needed")
    return np.array(codes[:AGREEMENT_SETTLE + AGREEMENT_COUNT])


def agreement(parameters, transistor, folder):
    """Return the model's mean code at +55 nA less the transistors', in % of full scale, noise off."""
    record = model.simulate(parameters, {"iin": AGREEMENT_INPUT}, samples=AGREEMENT_SETTLE + AGREEMENT_COUNT,
                            folder=folder)
    modelled = record.codes[AGREEMENT_SETTLE:].mean()
    measured = transistor[AGREEMENT_SETTLE:].mean()
    print("model: transistor codes " + " ".join(map(str, transistor)), flush=True)
    print("model: model codes      " + " ".join(map(str, record.codes)), flush=True)
    report("mean_code_transistor", measured, 6)
    report("mean_code_model", modelled, 6)
    return 100 * (modelled - measured) / model.FULL_SCALE_CODE


def sine(parameters, folder, single_bit=False, noise_on=False):
    """Return the SNDR over 1 to 20 Hz of a coherent -6 dBFS sine, and the record's codes."""
    stimulus = {"amplitude": SINE_AMPLITUDE, "frequency": model.coherent_frequency(SINE_CYCLES)}
    record = model.simulate(parameters, stimulus, single_bit=single_bit, noise=noise_on, seed=SEED, folder=folder)
    codes = record.codes[model.SETTLE:]
    return sndr.analyse(codes, SINE_CYCLES), codes


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"model: corner {corner}, block runs, then the transistor channel, then the model", flush=True)
    ngspice.spiceinit(folder)

    # Take the model's parameters from the blocks at this corner
    parameters = block_parameters(folder)
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=2) + "\n")
    for name, value in parameters.items():
        print(f"model: parameter {name} = {value:.5g}", flush=True)

    # Run the whole channel on transistors for the agreement
    transistor = transistor_codes(folder / "channel")

    # Run the model
    model.build(folder / "model")
    error = agreement(parameters, transistor, folder / "model")
    report("agreement_pct", abs(error))
    report("agreement_signed_pct", error)
    noisy, codes = sine(parameters, folder / "model", noise_on=True)
    np.savetxt(folder / "sine_codes_iir.txt", codes, fmt="%d")
    quiet, _ = sine(parameters, folder / "model")
    single, codes = sine(parameters, folder / "model", single_bit=True)
    np.savetxt(folder / "sine_codes_single_bit.txt", codes, fmt="%d")
    report("signal_dbfs", noisy.signal_dbfs)
    if math.isfinite(noisy.thd_db):
        report("thd_db", noisy.thd_db)
    else:
        print("model: no in-band harmonic above the noise", flush=True)
    report("sqnr_db", quiet.sndr_db)
    report("sqnr_single_bit_db", single.sndr_db)
    report("sqnr_advantage_db", quiet.sndr_db - single.sndr_db)
    report("sndr_db", noisy.sndr_db)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, BenchError, model.ModelError, KeyError) as error:
        sys.exit(f"model: {error}")
