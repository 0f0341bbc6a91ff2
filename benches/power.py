"""Idle power of the channel's analog part, and the total once the logic's routed power is known."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
RUN = Path(os.environ["SIGNOFF_DIR"])
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LOGIC_POWER = ROOT / "build" / "flow" / "power_uw.txt"
SETTLE = 140e-6
STOP = 440e-6

DECK = """camdelta power: idle channel with the logic through d_cosim
.include {header}
.include {netlist}
.param iin=0
.include {root}/ip/integrator.spice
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


def spiceinit():
    """Write the run folder's .spiceinit with the kit's compact models."""
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {PDK}/libs.tech/ngspice/osdi/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    (RUN / ".spiceinit").write_text("\n".join(lines) + "\n")


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"power: idle channel at {vdd} V, averaged from {SETTLE * 1e6:.0f} to {STOP * 1e6:.0f} us", flush=True)
    spiceinit()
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

    # Add the logic's share from the routed netlist's power report
    if not LOGIC_POWER.is_file():
        print(f"power: no routed logic power report at {LOGIC_POWER}, so total_uw is not given", flush=True)
        return
    logic = float(LOGIC_POWER.read_text().split()[0])
    print(f"logic_uw = {logic:.4g}", flush=True)
    print(f"total_uw = {analog + logic:.4g}", flush=True)


if __name__ == "__main__":
    main()
