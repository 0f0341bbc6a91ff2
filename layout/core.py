# Core leaf cells

import importlib
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from layout.primitives import new_layout  # noqa: E402

OUTPUT = "build/layout"

# Each leaf cell is drawn by layout/NAME.py, whose draw(layout) returns the cell's canvas.
CELLS = [
    "integrator_cint",
    "integrator_reset",
    "idac",
    "integrator_ota",
    "cmloop_core",
    "bias",
    "comparator",
]


def main():
    names = sys.argv[1:] or CELLS
    for name in names:
        module = importlib.import_module(f"layout.{name}")
        print(f"drawing {name}", flush=True)
        canvas = module.draw(new_layout())
        path = os.path.join(OUTPUT, f"{name}.gds")
        canvas.write(path)
        print(f"wrote {path} with ports {' '.join(canvas.ports)}", flush=True)


if __name__ == "__main__":
    main()
