"""Recorded targets: block benches at crossed corners, mismatch spreads, and step settling."""

import argparse
import csv
import os
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = Path("signoff/camdelta.toml")
OUT = Path("build/targets")

# name, process, supply, temperature, passives (None: typical)
CROSSED = (
    ("ss_cold", "ss", 1.08, 0, "wcs"),
    ("ss_hot", "ss", 1.08, 70, "wcs"),
    ("ff_hot_low", "ff", 1.08, 70, "bcs"),
    ("ff_cold_high", "ff", 1.32, 0, "bcs"),
    ("sf", "sf", 1.2, 27, None),
    ("fs", "fs", 1.2, 27, None),
    ("ss_bcs", "ss", 1.08, 0, "bcs"),
    ("ff_wcs", "ff", 1.32, 70, "wcs"),
)
CROSSED_BENCHES = ("integrator_dc", "ota_cmfb_loop", "integrator_loop", "boost_loop", "input_cm_loop",
                   "comparator", "idac_unit", "dac_charge", "noise")

# Block benches that only the recorded targets run; CI takes these figures from the model bench and the core
TARGET_BENCHES = (
    {"name": "integrator_dc", "deck": "benches/integrator_dc.spice"},
    {"name": "comparator", "deck": "benches/comparator.spice"},
    {"name": "idac_unit", "deck": "benches/idac_unit.spice"},
)

# target, bench, figure, corners, samples
SPREADS = {
    "comparator_offset": ("comparator", "comparator.offset_mv", ("ss", "ff"), 40),
    "input_offset": ("offset", "offset.ioff_na", ("tt",), 40),
}

# case, current before and after the step (A), first sample after the step (0: from reset), cycles
STEP_CASES = (
    ("overload_p250_to_p50", 250e-9, 50e-9, 20, 160),
    ("reset_to_p100", 0.0, 100e-9, 0, 70),
    ("step_m50_to_p50", -50e-9, 50e-9, 16, 110),
)
STEP_BENCH = {"name": "step", "deck": "benches/step.spice", "post": "python3 -m measure.step", "minutes": 120}
STEP_OUT = Path("build/step")
RESET_OPEN = 56.25e-6
SAMPLE_PERIOD = 100e-6


class TargetError(RuntimeError):
    """A target that cannot be set up or read."""


def toml_value(value):
    """Return value as TOML text."""
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise TargetError(f"cannot write {value!r} as TOML")


def toml_table(name, table, array=False):
    """Return one TOML table, or one entry of an array of tables."""
    lines = [f"[[{name}]]" if array else f"[{name}]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in table.items()]
    return "\n".join(lines) + "\n"


def load_configuration(path=CONFIG):
    """Return the project configuration merged with the limits file that it includes."""
    if not path.is_file():
        raise TargetError(f"{path}: file missing")
    config = tomllib.loads(path.read_text())
    limits_path = Path(config.get("include", ""))
    if not limits_path.is_file():
        raise TargetError(f"{path}: included limits {limits_path} missing")
    limits = tomllib.loads(limits_path.read_text())
    config["kit"] = limits["kit"]
    config["spec"] = limits.get("spec", []) + config.get("spec", [])
    config["corner"] = limits.get("corner", [])
    return config


def write_configuration(path, config, corners, benches, rows):
    """Write a configuration of kind models that runs benches at corners and judges rows there."""
    available = config.get("bench", []) + [bench for bench in TARGET_BENCHES
                                            if bench["name"] not in {known["name"] for known in config.get("bench", [])}]
    known = {bench["name"] for bench in available}
    missing = [name for name in benches if name not in known]
    if missing:
        raise TargetError(f"benches {missing} are not in {CONFIG}")
    parts = [f'kind = "models"\nkit = {toml_value(config["kit"])}\n',
             toml_table("models", {"no_liberty": "recorded bench runs, outside sign-off"}),
             toml_table("library", config["library"])]
    parts += [toml_table("cell", cell, array=True) for cell in config.get("cell", [])]
    if "spice" in config:
        parts.append(toml_table("spice", config["spice"]))
    parts += [toml_table("corner", corner, array=True) for corner in corners]
    parts += [toml_table("bench", bench, array=True) for bench in available if bench["name"] in benches]
    parts += [toml_table("spec", row, array=True) for row in rows]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(parts))


def crossed_corners():
    """Return the crossed corners as configuration tables."""
    corners = []
    for name, process, vdd, temp, passives in CROSSED:
        corner = {"name": name, "process": process, "vdd": vdd, "temp": temp}
        if passives:
            corner.update(res=passives, cap=passives, hbt=passives)
        corners.append(corner)
    return corners


def crossed_rows(config, benches):
    """Return the rows of the chosen benches, to be held at every crossed corner without mismatch."""
    rows = []
    for row in config["spec"]:
        if row["figure"].split(".")[0] not in benches or row.get("stretch"):
            continue
        rows.append({key: value for key, value in row.items()
                     if key not in ("corners", "samples", "at", "reason", "statistic")})
    return rows


def read_values(path):
    """Return the rows of a values.csv as (row, where, value) tuples."""
    if not path.is_file():
        raise TargetError(f"{path}: file missing")
    values = []
    with path.open() as handle:
        for record in csv.DictReader(handle):
            try:
                values.append((record["row"], record["where"], float(record["value"])))
            except (KeyError, TypeError, ValueError):
                raise TargetError(f"{path}: unreadable line {record}") from None
    if not values:
        raise TargetError(f"{path}: no values")
    return values


def spread(values):
    """Return (count, mean, sigma, worst) of a list of values, the worst being the largest magnitude."""
    if len(values) < 2:
        raise TargetError(f"{len(values)} values, need at least 2 for a spread")
    worst = max(values, key=abs)
    return len(values), statistics.fmean(values), statistics.stdev(values), worst


JOBS = os.environ.get("TARGET_JOBS", "2")


def run_signoff(config_path, benches, out, extra=()):
    command = ["signoff", "sim", "-j", JOBS, str(config_path), *benches, "--out", str(out), *extra]
    print("targets: " + " ".join(command), flush=True)
    result = subprocess.run(command)
    if result.returncode != 0:
        raise TargetError(f"signoff sim exited {result.returncode}")


def crossed(benches):
    config = load_configuration()
    path = OUT / "crossed.toml"
    write_configuration(path, config, crossed_corners(), benches, crossed_rows(config, benches))
    corners = ",".join(name for name, *_ in CROSSED)
    run_signoff(path, benches, OUT / "crossed", ("--corner", corners))
    print((OUT / "crossed" / "spec" / "table.md").read_text())


def spreads(names):
    config = load_configuration()
    for name in names:
        bench, figure, corners, samples = SPREADS[name]
        row = {"name": name, "figure": figure, "max": 1e6, "stretch": True, "samples": samples,
               "about": f"spread of {figure} over {samples} fixed-seed mismatch samples, recorded only"}
        path = OUT / f"{name}.toml"
        tables = [corner for corner in config["corner"] if corner["name"] in corners]
        write_configuration(path, config, tables, [bench], [row])
        run_signoff(path, [bench], OUT / name, ("--corner", ",".join(corners), "--samples", str(samples)))
        values = read_values(OUT / name / "spec" / "values.csv")
        for corner in corners:
            picked = [value for row_name, where, value in values
                      if row_name == name and where.split()[0] == corner]
            count, mean, sigma, worst = spread(picked)
            print(f"{name} {corner}: samples={count} mean={mean:.4g} sigma={sigma:.4g} worst={worst:.4g}", flush=True)


def step_time(index):
    """Return the time of a step that the sample of this index is the first to see, 0 for a step from reset."""
    return RESET_OPEN + index * SAMPLE_PERIOD if index else 0.0


def step_corners(config, cases=STEP_CASES):
    """Return one typical corner for each step case, with the case's levels, step time and cycles as params."""
    typical = [corner for corner in config["corner"] if corner["name"] == "tt"]
    if len(typical) != 1:
        raise TargetError("no single tt corner in the configuration")
    corners = []
    for name, before, after, index, cycles in cases:
        params = {"iin": f"{before:.6g}", "step_iin": f"{after:.6g}", "step_time": f"{step_time(index):.9g}",
                  "cycles": cycles}
        corners.append(typical[0] | {"name": name, "params": params})
    return corners


def read_model_summary(path):
    """Return the model's settling summary as {case: (before nA, after nA, step time, samples or None)}."""
    if not path.is_file():
        raise TargetError(f"{path}: file missing, run python3 -m model.step first")
    summary = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            try:
                samples = record["settle_samples"]
                summary[record["case"]] = (float(record["iin_na"]), float(record["step_iin_na"]),
                                           float(record["step_time_s"]), int(samples) if samples else None)
            except (KeyError, TypeError, ValueError):
                raise TargetError(f"{path}: unreadable line {record}") from None
    if not summary:
        raise TargetError(f"{path}: no cases")
    return summary


def check_cases(summary, cases=STEP_CASES):
    """Fail unless every transistor case is in the model's summary with the same levels and step time."""
    for name, before, after, index, _ in cases:
        if name not in summary:
            raise TargetError(f"case {name} is not in the model's summary")
        levels = (round(before * 1e9, 3), round(after * 1e9, 3))
        if summary[name][:2] != levels or abs(summary[name][2] - step_time(index)) > 1e-9:
            raise TargetError(f"case {name} differs between the model's summary and the transistor cases")


def read_post_figures(path):
    """Return the figures that a step run's post script printed, as {name: value}."""
    if not path.is_file():
        raise TargetError(f"{path}: file missing")
    figures = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            continue
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise TargetError(f"{path}: unreadable line {line!r}") from None
    return figures


def step_figures(folder, cases=STEP_CASES):
    """Return {case: (samples or None, final error in nA)} from the step runs' post logs under folder."""
    figures = {}
    for name, _, _, index, _ in cases:
        path = folder / name / "post.log"
        found = read_post_figures(path)
        if found.get("settled") not in (0.0, 1.0) or "final_error_na" not in found:
            raise TargetError(f"{path}: no settling figures")
        if found.get("step_index") != index:
            raise TargetError(f"{path}: step at sample {found.get('step_index')}, not {index}")
        settled = found["settled"] == 1.0
        if settled and "settle_samples" not in found:
            raise TargetError(f"{path}: settled, but no settle_samples")
        figures[name] = (int(found["settle_samples"]) if settled else None, found["final_error_na"])
    return figures


def step_rows():
    """Return the stretch rows that record the step runs' figures."""
    return [{"name": "step_settled", "figure": "step.settled", "min": 0, "max": 1, "stretch": True,
             "about": "1 when the code settled within the run, recorded only"},
            {"name": "step_final_error", "figure": "step.final_error_na", "min": -1e6, "max": 1e6, "stretch": True,
             "about": "final mean of the code less the input after the step, recorded only"}]


def step_table(summary, figures, cases=STEP_CASES):
    """Return the lines of the settling table: the model's cases, with the transistor runs where there are any."""
    cycles = {name: count for name, *_, count in cases}
    lines = ["| case | model settling (samples) | transistor settling (samples) | transistor final error (nA) |",
             "|---|---|---|---|"]
    for name, (_, _, _, model) in summary.items():
        model_text = "not settled" if model is None else str(model)
        if name not in figures:
            lines.append(f"| {name} | {model_text} | not run | |")
            continue
        samples, error = figures[name]
        transistor = f"not settled in {cycles[name]} cycles" if samples is None else str(samples)
        lines.append(f"| {name} | {model_text} | {transistor} | {error:+.2f} |")
    return lines


def step(model_summary=STEP_OUT / "model" / "summary.csv", run=True):
    summary = read_model_summary(model_summary)
    check_cases(summary)
    if run:
        config = load_configuration()
        config["bench"] = [bench for bench in config.get("bench", []) if bench["name"] != "step"] + [STEP_BENCH]
        path = STEP_OUT / "step.toml"
        write_configuration(path, config, step_corners(config), ["step"], step_rows())
        corners = ",".join(name for name, *_ in STEP_CASES)
        run_signoff(path, ["step"], STEP_OUT / "transistors", ("--corner", corners))
    figures = step_figures(STEP_OUT / "transistors" / "spec" / "step")
    print("\n".join(step_table(summary, figures)), flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("target", choices=("crossed", "step") + tuple(SPREADS))
    parser.add_argument("--bench", action="append", help="crossed: run only these benches")
    parser.add_argument("--table", action="store_true", help="step: print the table of the last run, running nothing")
    arguments = parser.parse_args()
    if arguments.target == "crossed":
        crossed(arguments.bench or CROSSED_BENCHES)
    elif arguments.target == "step":
        step(run=not arguments.table)
    else:
        spreads([arguments.target])


if __name__ == "__main__":
    try:
        main()
    except TargetError as error:
        sys.exit(f"targets: {error}")
