# Core leaf cells

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from layout import integrator_cint  # noqa: E402
from layout.primitives import new_layout  # noqa: E402

OUTPUT = "build/layout"

# drawing modules, one per leaf cell
CELLS = [
    ("integrator_cint", integrator_cint),
]


def main():
    names = sys.argv[1:]
    for name, module in CELLS:
        if names and name not in names:
            continue
        print(f"drawing {name}", flush=True)
        layout = new_layout()
        canvas = module.draw(layout)
        path = os.path.join(OUTPUT, f"{name}.gds")
        canvas.write(path)
        print(f"wrote {path}", flush=True)


if __name__ == "__main__":
    main()
