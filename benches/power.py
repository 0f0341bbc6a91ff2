"""Channel power: the idle analog part from transistors and the routed logic from its power report."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from measure.ngspice import spiceinit  # noqa: E402
from model.ideal_loop import Loop  # noqa: E402

RUN = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "power"))
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
SETTLE = 140e-6
STOP = 440e-6

RESULTS = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "camdelta_logic" / "base"
CONSTRAINTS = ROOT / "flow" / "constraint.sdc"
REPLAY = ROOT / "tests" / "logic" / "replay.sv"
CELLS = PDK / "libs.ref" / "sg13g2_stdcell"
TYPICAL = CELLS / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
ACTIVITY_INPUT = 55e-9
ACTIVITY_SAMPLES = 40
STEP_LIMIT = 300

DECK = """camdelta power: idle channel with the logic through d_cosim
.include {header}
.include {netlist}
.param iin=0
.include {root}/ip/integrator.spice
.include {root}/ip/cmloop.spice
.include {root}/ip/modulator.spice
.include {root}/benches/include/electrodes.spice
.include {root}/benches/include/logic.spice

Vdd vdd 0 {{vdd}}
.include {root}/benches/include/channel.spice
.include {root}/benches/include/reset_start.spice

.option method=gear reltol=1e-4

.control
set num_threads=1
shell ln -sf {root}/build/logic/camdelta_logic camdelta_logic
save i(vdd)
tran 0.1u {stop} 0 0.5u
meas tran idd_avg avg i(vdd) from={settle} to={stop}
let analog_uw = -idd_avg * {vdd} * 1e6
echo "analog_uw = $&analog_uw"
.endc
.end
"""


DUMP = """// Activity dump of the replayed logic
`timescale 1ns / 1ps

module activity_dump;

    string path;

    initial begin
        if ($value$plusargs("vcd=%s", path)) begin
            $dumpfile(path);
            $dumpvars(0, replay.dut);
        end
    end

endmodule
"""

POWER = """read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
read_vcd -scope replay/dut {vcd}
puts "section annotation"
report_activity_annotation
puts "section power"
report_power -digits 6
puts "section end"
"""

POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")


class PowerError(Exception):
    pass


def sections(text):
    """Split a session's output at its 'section NAME' lines; the session must reach 'section end'."""
    found = {}
    current = None
    for line in text.splitlines():
        if line.startswith("section "):
            current = line.split(None, 1)[1].strip()
            found[current] = []
        elif current is not None:
            found[current].append(line.rstrip())
    if "end" not in found:
        raise PowerError("the power session stopped before its last section")
    return found


def annotated_pins(lines):
    """Return the pins annotated from the VCD; every pin must be."""
    counts = {}
    for line in lines:
        found = re.match(r"^(vcd|unannotated)\s+(\d+)$", line.strip())
        if found:
            counts[found.group(1)] = int(found.group(2))
    if set(counts) != {"vcd", "unannotated"}:
        raise PowerError("the activity annotation report is incomplete")
    if counts["vcd"] == 0 or counts["unannotated"]:
        raise PowerError(f"{counts['unannotated']} pins have no activity from the VCD, {counts['vcd']} have")
    return counts["vcd"]


def total_power(lines):
    """Return the total power in W of a report_power table, after checking its sums."""
    rows = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0] in POWER_GROUPS + ("Total",) and len(fields) == 6 and fields[5].endswith("%"):
            try:
                rows[fields[0]] = [float(field) for field in fields[1:5]]
            except ValueError as error:
                raise PowerError(f"unparsed power row '{line}'") from error
    missing = [name for name in POWER_GROUPS + ("Total",) if name not in rows]
    if missing:
        raise PowerError("the power report has no row for " + ", ".join(missing))
    for name, (internal, switching, leakage, total) in rows.items():
        if abs(internal + switching + leakage - total) > 1e-3 * abs(total) + 1e-15:
            raise PowerError(f"the {name} row does not add up")
    total = rows["Total"][3]
    if abs(sum(rows[name][3] for name in POWER_GROUPS) - total) > 1e-3 * abs(total) + 1e-15:
        raise PowerError("the groups do not add up to the total")
    if total <= 0:
        raise PowerError(f"the total power {total} W is not positive")
    return total


def replayed_codes(text):
    """Return the codes of the replay bench's output, one cycle a line."""
    codes = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 3 or not all(re.fullmatch(r"-?\d+", field) for field in fields):
            raise PowerError(f"unparsed replay line '{line}'")
        codes.append(int(fields[0]))
    return codes


def step(command, name, cwd):
    """Run one tool, keep its log and return its output."""
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=STEP_LIMIT)
    except FileNotFoundError as error:
        raise PowerError(f"{command[0]} is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise PowerError(f"{name} ran over {STEP_LIMIT} s") from error
    (RUN / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PowerError(f"{name} exited {result.returncode}, see {RUN / (name + '.log')}")
    return result.stdout


def logic_power():
    """Return the routed logic's power in W over a conversion at ACTIVITY_INPUT."""
    netlist, odb, spef = RESULTS / "6_final.v", RESULTS / "6_final.odb", RESULTS / "6_final.spef"
    models = [CELLS / "verilog" / "sg13g2_stdcell.v", CELLS / "verilog" / "sg13g2_udp.v"]
    needed = [netlist, odb, spef, CONSTRAINTS, REPLAY, TYPICAL] + models
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        raise PowerError("missing " + ", ".join(missing) + " (make flow routes the logic)")

    # Replay the model's decisions into the routed netlist
    loop = Loop()
    codes = loop.run(ACTIVITY_INPUT, ACTIVITY_SAMPLES)
    (RUN / "decisions.txt").write_text("\n".join(str(q) for q in loop.decisions) + "\n")
    (RUN / "activity_dump.v").write_text(DUMP)
    print(f"power: routed netlist in Icarus, {ACTIVITY_SAMPLES} samples of the ideal loop's decisions at "
          f"{ACTIVITY_INPUT * 1e9:+.0f} nA", flush=True)
    step(["iverilog", "-g2012", "-o", "gate", str(REPLAY), "activity_dump.v", str(netlist), *map(str, models)],
         "iverilog", RUN)
    step(["vvp", "-n", "gate", "+decisions=decisions.txt", "+output=codes.txt", "+vcd=activity.vcd"], "vvp", RUN)
    replayed = replayed_codes((RUN / "codes.txt").read_text())
    if replayed[:len(codes)] != codes:
        raise PowerError(f"the routed netlist gave codes {replayed[:len(codes)]}, the model {codes}")

    # Report power at the typical Liberty with the VCD's activity
    print(f"power: report_power at {TYPICAL.name} with the routed parasitics", flush=True)
    script = POWER.format(liberty=TYPICAL, odb=odb, sdc=CONSTRAINTS, spef=spef, vcd=RUN / "activity.vcd")
    (RUN / "logic_power.tcl").write_text(script)
    found = sections(step(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", "logic_power.tcl"],
                          "logic_power", RUN))
    for name in ("annotation", "power"):
        if name not in found:
            raise PowerError(f"the power session has no {name} section")
    pins = annotated_pins(found["annotation"])
    total = total_power(found["power"])
    print(f"power: {pins} pins annotated from the VCD", flush=True)
    return total


def main():
    RUN.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Take the routed logic's share first, always at the typical Liberty, so that a missing flow fails early
    logic = logic_power() * 1e6
    print(f"logic_uw = {logic:.4g}", flush=True)

    print(f"power: idle channel at {vdd} V, averaged from {SETTLE * 1e6:.0f} to {STOP * 1e6:.0f} us", flush=True)
    spiceinit(RUN)
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                       stop=STOP, settle=SETTLE, vdd=vdd)
    (RUN / "power.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "power.spice"], cwd=RUN, capture_output=True, text=True)
    (RUN / "power.log").write_text(result.stdout + result.stderr)
    found = re.search(r"^analog_uw = (\S+)", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not found:
        sys.exit(f"power: ngspice failed (exit {result.returncode}), see {RUN / 'power.log'}")
    analog = float(found.group(1))
    print(f"analog_uw = {analog:.4g}", flush=True)
    print(f"total_uw = {analog + logic:.4g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except PowerError as error:
        sys.exit(f"power: {error}")
