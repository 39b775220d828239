"""G_c, node x swing and branch current of one mixer path at a corner (design run, not a sign-off bench)."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from woomix import corners

ROOT = Path(__file__).resolve().parent.parent
PHASES = (0, 90, 180, 270)
MEASURES = ("isp", "isn", "iqp", "iqn", "xmin", "xmax", "gmin", "gmax", "vbrf_v", "vbpair_v")


def run_phase(corner, phase, params, folder):
    run = folder / f"{corner}_{phase}"
    run.mkdir(parents=True, exist_ok=True)
    deck = (ROOT / "benches/path_char.sp").read_text()
    deck = deck.replace("../circuits/", f"{ROOT}/circuits/")
    extra = " ".join(f"{name}={value}" for name, value in {"phase": phase, **params}.items())
    header = corners.header(corner, os.environ["PDK_ROOT"])

    # the last .param wins, so the overrides go just above the control block
    deck = deck.replace(".control", f".param {extra}\n.control", 1)
    title, body = deck.split("\n", 1)
    (run / "run.sp").write_text(f"{title}\n{header}{body}")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
    found = dict(re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout))
    missing = [name for name in MEASURES if name not in found]
    if done.returncode or missing:
        raise SystemExit(f"{corner} phase {phase}: ngspice failed or measures missing {missing}; see {run}")
    return {name: float(found[name]) for name in MEASURES}


def characterize(corner, params, folder, jobs=2):
    with ThreadPoolExecutor(jobs) as pool:
        results = dict(zip(PHASES, pool.map(lambda phase: run_phase(corner, phase, params, folder), PHASES)))
    arf = float(params.get("arf", 0.02))
    rows = {}
    for path, (plus, minus) in (("I", ("isp", "isn")), ("Q", ("iqp", "iqn"))):
        diff = {phase: results[phase][plus] - results[phase][minus] for phase in PHASES}
        inphase, quadrature = (diff[0] - diff[180]) / 2, (diff[90] - diff[270]) / 2
        rows[path] = {
            "gc_ms": math.hypot(inphase, quadrature) / arf * 1e3,
            "angle_deg": math.degrees(math.atan2(quadrature, inphase)),
            "branch_ma": -(results[0][plus] + results[0][minus]) / 2 * 1e3,
        }
    return rows, results[0]


if __name__ == "__main__":
    corner = sys.argv[1]
    params = dict(argument.split("=") for argument in sys.argv[2:])
    rows, first = characterize(corner, params, ROOT / "build/characterize")
    for path, row in rows.items():
        print(f"{corner} {path}: gc_ms = {row['gc_ms']:.3f} angle_deg = {row['angle_deg']:.1f} branch_ma = {row['branch_ma']:.3f}")
    print(f"{corner}: x_min = {first['xmin']:.3f} x_max = {first['xmax']:.3f} gate_min = {first['gmin']:.3f} gate_max = {first['gmax']:.3f}")
    print(f"{corner}: vbrf = {first['vbrf_v']:.3f} vbpair = {first['vbpair_v']:.3f}")
