"""Band-averaged input-referred noise from a .noise run."""

import sys
from pathlib import Path

import numpy as np

from measure.common import MeasureError, read_table, report, run_dir

BAND_HZ = (1.0, 20.0)
ELECTRODES = ("rctp", "rctn", "rsp", "rsn", "rre")
BLOCKS = {"xdac": "idac", "xbias": "bias", "xint": "integrator", "xcm": "cmloop"}
CMLOOP_OUTPUTS = ("xmpo_p", "xmpo_n", "xmno_p", "xmno_n", "xmpc_p", "xmpc_n", "xmnc_p", "xmnc_n")
LARGEST = 5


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


def read_raw(path):
    """Read an ngspice ASCII rawfile of real vectors and return {name: values}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file missing")
    lines = iter(path.read_text().splitlines())
    header = {}
    for line in lines:
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise MeasureError(f"{path}: no variable list")
    if header.get("Flags") != "real":
        raise MeasureError(f"{path}: only real rawfiles are read, not {header.get('Flags')!r}")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count") from None
    names = []
    for line in lines:
        if line.startswith("Values:"):
            break
        fields = line.split()
        if len(fields) < 2:
            raise MeasureError(f"{path}: bad variable line {line!r}")
        names.append(fields[1])
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} variables listed, header says {count}")
    try:
        numbers = [float(field) for line in lines for field in line.split()]
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    # Each point starts with its index, then one value for each variable
    if len(numbers) != points * (count + 1):
        raise MeasureError(f"{path}: {len(numbers)} numbers, expected {points * (count + 1)}")
    values = np.array(numbers).reshape(points, count + 1)[:, 1:]
    return {name: values[:, index] for index, name in enumerate(names)}


def device_totals(vectors):
    """Return the output noise of each device, leaving out its parts (name_flicker, name_thermal and such)."""
    names = {name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"}
    return {name[len("onoise_"):]: vectors[name] for name in names if name.rsplit("_", 1)[0] not in names}


def block_of(device):
    """Return the block that a device belongs to, from its instance path."""
    path = device.split(".")
    if len(path) == 1:
        return "electrodes" if path[0] in ELECTRODES else "bench"
    block = BLOCKS.get(path[1], path[1])
    if block == "cmloop" and len(path) > 3 and path[3] in CMLOOP_OUTPUTS:
        return "cmloop_out"
    return block


def contributions(vectors, band=BAND_HZ):
    """Return each block's and each device's band-averaged input-referred noise, in A/rtHz."""
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in vectors:
            raise MeasureError(f"vector {name} missing")
    frequency = vectors["frequency"]
    refer = (vectors["inoise_spectrum"] / vectors["onoise_spectrum"]) ** 2
    devices = {name: value ** 2 * refer for name, value in device_totals(vectors).items()}
    if not devices:
        raise MeasureError("no device contributions")
    blocks = {}
    for name, psd in devices.items():
        block = block_of(name)
        blocks[block] = blocks.get(block, 0) + psd
    return ({name: band_average(frequency, psd, band) for name, psd in blocks.items()},
            {name: band_average(frequency, psd, band) for name, psd in devices.items()})


def main():
    table = read_table(run_dir() / "noise.dat", ("frequency", "psd"))
    irn = band_average(table["frequency"], table["psd"])
    report("irn_pa", irn * 1e12)

    # Shares of the blocks and the largest devices, each referred to the input
    blocks, devices = contributions(read_raw(run_dir() / "noise_parts.raw"))
    for name in sorted(blocks):
        report(f"irn_{name}_pa", blocks[name] * 1e12)
    unlisted = np.sqrt(max(irn ** 2 - sum(value ** 2 for value in blocks.values()), 0.0))
    report("irn_unlisted_pa", unlisted * 1e12)
    for name in sorted(devices, key=devices.get, reverse=True)[:LARGEST]:
        print(f"largest: {name} {devices[name] * 1e12:.4g} pA/rtHz", flush=True)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"noise: {error}")
