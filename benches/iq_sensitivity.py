"""I path conversion angle against a gate offset on one LO device at a time (design run).

Run as python3 benches/iq_sensitivity.py tt --angle DEG --gc MS, with the I angle and G_c that
python3 -m woomix.characterize tt prints. The probed core is the schematic (circuits/mixer_core.spice),
because a drawn device is spread over many extracted fingers, while characterize runs the extracted core.
"""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from woomix import characterize, corners  # noqa: E402

# device, its subcircuit, and the parent and instance on the I path (none for the flat core)
DEVICES = {
    "chain0.xn1": ("lo_chain", "lo_driver", "xc0", "xn1"),
    "chain0.xp1": ("lo_chain", "lo_driver", "xc0", "xp1"),
    "chain0.xn2": ("lo_chain", "lo_driver", "xc0", "xn2"),
    "chain0.xp2": ("lo_chain", "lo_driver", "xc0", "xp2"),
    "chain0.xn3": ("lo_chain", "lo_driver", "xc0", "xn3"),
    "chain0.xp3": ("lo_chain", "lo_driver", "xc0", "xp3"),
    "chain180.xn1": ("lo_chain", "lo_driver", "xc180", "xn1"),
    "chain180.xp1": ("lo_chain", "lo_driver", "xc180", "xp1"),
    "chain180.xn2": ("lo_chain", "lo_driver", "xc180", "xn2"),
    "chain180.xp2": ("lo_chain", "lo_driver", "xc180", "xp2"),
    "chain180.xn3": ("lo_chain", "lo_driver", "xc180", "xn3"),
    "chain180.xp3": ("lo_chain", "lo_driver", "xc180", "xp3"),
    "path.xna": ("mixer_core", None, None, "xna_i"),
    "path.xpa": ("mixer_core", None, None, "xpa_i"),
    "path.xnb": ("mixer_core", None, None, "xnb_i"),
    "path.xpb": ("mixer_core", None, None, "xpb_i"),
    "path.xpap": ("mixer_core", None, None, "xpap_i"),
    "path.xpbp": ("mixer_core", None, None, "xpbp_i"),
    "path.xpan": ("mixer_core", None, None, "xpan_i"),
    "path.xpbn": ("mixer_core", None, None, "xpbn_i"),
    "path.xgp": ("mixer_core", None, None, "xgp_i"),
    "path.xgn": ("mixer_core", None, None, "xgn_i"),
}

# pairs and transconductors move the I offset too, so they need the three-phase angle
EXACT = ("path.xpap", "path.xpbp", "path.xpan", "path.xpbn", "path.xgp", "path.xgn")

# LO edge times at the last inverter outputs of the I path, read in the late window
EDGE_MEASURES = """
meas tran la_rise when v(xm.la_i)=$&mid rise=90
meas tran la_fall when v(xm.la_i)=$&mid fall=90
meas tran lb_rise when v(xm.lb_i)=$&mid rise=90
meas tran lb_fall when v(xm.lb_i)=$&mid fall=90
meas tran ga_rise when v(xm.ga_i)=$&gmid rise=90
meas tran ga_fall when v(xm.ga_i)=$&gmid fall=90
"""


def subckt(text, name):
    found = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends\s*$", text)
    return found[0]


def probe_text(text, device, offset):
    """Copy of the circuits with a DC source in series with one gate of one I path instance."""
    cell, parent, instance, name = DEVICES[device]
    body = subckt(text, cell)
    line = re.search(rf"(?m)^{name} .*$", body)[0]
    words = line.split()
    gate = words[2]

    # NMOS sees its gate lowered by the offset, so a positive offset is a higher threshold
    words[2] = "probe_gate"
    probed = body.replace(line, f"vprobe {gate} probe_gate dc {offset}\n" + " ".join(words), 1)

    # the core has one instance, so its device is probed in place
    if parent is None:
        return text.replace(body, probed, 1)

    probed = probed.replace(f".subckt {cell} ", f".subckt {cell}_probe ", 1)
    text = text + "\n" + probed + "\n"

    parent_body = subckt(text, parent)
    call = re.search(rf"(?m)^{instance} .*$", parent_body)[0]
    text = text.replace(call, re.sub(rf" {cell}$", f" {cell}_probe", call), 1)
    return text


def deck(corner, device, offset, phase):
    circuits = "\n".join((ROOT / f"circuits/{name}.spice").read_text() for name in ("lo_driver", "mixer_core"))
    if device:
        circuits = probe_text(circuits, device, offset)
    text = (ROOT / "benches/path_char.sp").read_text()
    text = text.replace(".include ../circuits/lo_driver.spice\n", "")
    text = text.replace(".include ../circuits/mixer_core.spice\n", "")
    text = text.replace("../circuits/", f"{ROOT}/circuits/")
    text = text.replace(".control", f".param phase={phase}\n.control", 1)
    text = text.replace("save v(xm.xp_i)", "save v(xm.lb_i) v(xm.xp_i)", 1)
    text = text.replace("\n* x and gate a", "\nlet mid = 0.5*vdd_bench\nlet gmid = vbpair_v\n" + EDGE_MEASURES + "\n* x and gate a", 1)
    title, body = text.split("\n", 1)
    return f"{title}\n{corners.header(corner, os.environ['PDK_ROOT'])}{circuits}\n{body}"


def run(corner, device, offset, phase, folder):
    where = folder / f"{device or 'nominal'}_{phase}"
    where.mkdir(parents=True, exist_ok=True)
    (where / "run.sp").write_text(deck(corner, device, offset, phase))
    done = corners.ngspice(where)
    (where / "run.log").write_text(done.stdout + done.stderr)
    found = characterize.parse_output(done.stdout)
    if done.returncode or "isp" not in found:
        raise SystemExit(f"{device} phase {phase}: ngspice failed, see {where}")
    return {name: float(value) for name, value in found.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/iq_sensitivity.py")
    parser.add_argument("corner", choices=sorted(corners.CORNERS))
    parser.add_argument("devices", nargs="*", default=list(DEVICES))
    parser.add_argument("--offset", type=float, default=10e-3, help="gate offset in V")
    parser.add_argument("--angle", type=float, required=True, help="nominal I angle from woomix.characterize, deg")
    parser.add_argument("--gc", type=float, required=True, help="nominal I G_c from woomix.characterize, mS")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=ROOT / "build/iq_sensitivity")
    options = parser.parse_args(argv)

    # At the RF phase a quarter turn past the I angle the I current crosses its offset, so a
    # small angle change reads directly as a current change of G_c arf per radian. This holds
    # while the device leaves the I offset alone, which is true of the LO chains and last
    # inverters (they drive both halves of the path alike) but not of the pairs or transconductors.
    phase = options.angle + 90
    amplitude = options.gc * 1e-3 * characterize.SMALL_SIGNAL_ARF
    jobs = [None] + options.devices
    with ThreadPoolExecutor(options.jobs) as pool:
        results = dict(zip(jobs, pool.map(lambda device: run(options.corner, device, options.offset, phase, options.out), jobs)))
        exact = [None] + [device for device in options.devices if device in EXACT]
        runs = [(device, rf) for device in exact for rf in characterize.PHASES] if len(exact) > 1 else []
        done = pool.map(lambda job: run(options.corner, job[0], options.offset, job[1], options.out / "exact"), runs)
        angles = {}
        for (device, rf), result in zip(runs, done):
            angles.setdefault(device, {})[rf] = result
        angles = {device: characterize.conversion(by_phase, characterize.SMALL_SIGNAL_ARF)["I"]["angle_deg"]
                  for device, by_phase in angles.items()}

    base = results[None]
    edges = ("la_rise", "la_fall", "lb_rise", "lb_fall", "ga_rise", "ga_fall")
    print(f"{options.corner}: RF phase {phase:.2f} deg, offset {options.offset * 1e3:g} mV")
    print(f"{'device':14s} {'deg_per_mV':>10s} " + " ".join(f"{edge + '_ps':>10s}" for edge in edges))
    for device in options.devices:
        result = results[device]
        if device in angles:
            degrees = angles[device] - angles[None]
        else:
            change = (result["isp"] - result["isn"]) - (base["isp"] - base["isn"])
            degrees = math.degrees(math.asin(max(-1.0, min(1.0, change / amplitude))))
        shifts = [(result.get(edge, math.nan) - base.get(edge, math.nan)) * 1e12 for edge in edges]
        print(f"{device:14s} {degrees / (options.offset * 1e3):10.4f} " + " ".join(f"{shift:10.3f}" for shift in shifts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
