"""Model headers for the sign-off corners, for decks run outside signoff (characterization, model)."""

import re
import subprocess
import sys
from pathlib import Path

CORNERS = {
    "tt": ("tt", "nom", "nom", 1.8, 27),
    "ss_hot": ("ss", "high", "high", 1.7, 85),
    "ss_cold": ("ss", "high", "high", 1.7, -40),
    "ff_hot": ("ff", "low", "low", 1.9, 85),
}

# crossings of the specification's ranges that the sign-off corners leave out (design runs only)
CROSSED = {
    "ff_hot_lowv": ("ff", "low", "low", 1.7, 85),
    "ff_hot_highrc": ("ff", "high", "high", 1.9, 85),
    "ff_cold": ("ff", "low", "low", 1.9, -40),
    "ss_cold_lowrc": ("ss", "low", "low", 1.7, -40),
    "ss_hot_lowrc": ("ss", "low", "low", 1.7, 85),
    "ss_cold_highv": ("ss", "high", "high", 1.9, -40),
    "sf_hot": ("sf", "nom", "nom", 1.7, 85),
    "fs_hot": ("fs", "nom", "nom", 1.7, 85),
}


def _section(path, name):
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if body is None:
        raise SystemExit(f"no section {name} in {path}")
    for line in body[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def ngspice(folder):
    """Run folder/run.sp in batch mode with the kit's compatibility mode, as signoff runs every deck."""
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    return subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)


def header(corner, pdk_root):
    process, res, cap, vdd, temp = {**CORNERS, **CROSSED}[corner]
    library = Path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    text = "\n".join(_section(library, process))

    # the kit pairs its passive corners with typical devices only
    if res != "nom":
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    return f"* {corner}\n{text}\n.temp {temp}\n.param vdd={vdd}\n"


if __name__ == "__main__":
    import os
    out = Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)
    for name in CORNERS:
        (out / f"{name}.lib").write_text(header(name, os.environ["PDK_ROOT"]))
