"""G_c, node x swing and branch current of one mixer path at a corner, on the extracted core (design run, not a sign-off bench)."""

import argparse
import cmath
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model import fit
from woomix import corners

ROOT = Path(__file__).resolve().parent.parent
CORE_NETLIST = ROOT / "build/extracted/mixer_core_merged.spice"
CORE_GDS = ROOT / "build/gds/mixer_core.gds"
PHASES = (0, 120, 240)
WINDOW_TOLERANCE = 0.01
SMALL_SIGNAL_ARF = 0.02
MEASURES = (
    "isp_a", "isn_a", "iqp_a", "iqn_a",
    "isp", "isn", "iqp", "iqn",
    "xmin", "xmax", "gmin", "gmax", "vbrf_v", "vbpair_v", "ilo", "icore", "lob_min", "lob_max",
    "la_min", "la_max",
)

# An edge that never crosses 10 or 90% of the supply has no time, so these may be missing.
EDGES = ("lob_rise", "lob_fall")


class CharacterizeError(Exception):
    pass


def port_to_gate(dbm, balun_gain):
    """Differential gate amplitude for a port tone at dbm from a matched 50 ohm source."""
    port_peak = math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))
    return balun_gain * port_peak


def parse_output(text):
    found = dict(re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", text))
    for name, value in re.findall(r"(?m)^@m\.xm\.\w+\.\S+\[(\w+)\]\s*=\s*([-+0-9.eE]+)", text):
        found[name] = value
    return found


def transconductor_finger(text):
    """Name of the I path's xgp_i (or one of its fingers) in a mixer_core netlist, schematic or extracted."""
    body = re.search(r"(?ms)^\.subckt mixer_core .*?^\.ends", text)
    if not body:
        raise CharacterizeError("no mixer_core subcircuit in the core netlist")
    for line in body[0].lower().splitlines():
        words = line.split()
        if len(words) > 5 and words[0].startswith("x") and "nfet" in words[5] \
                and words[2] == "rfp" and "xp_i" in (words[1], words[3]):
            return words[0]
    raise CharacterizeError("the core netlist has no nfet with its gate on rfp and a drain on xp_i")


def extracted_core(netlist=None, gds=None):
    """The extracted core netlist that the benches simulate and the transconductor whose vdsat is printed."""
    netlist = CORE_NETLIST if netlist is None else netlist
    gds = CORE_GDS if gds is None else gds
    if not netlist.is_file():
        raise CharacterizeError(f"{netlist} is missing; run make layout")
    if gds.is_file() and gds.stat().st_mtime > netlist.stat().st_mtime:
        raise CharacterizeError(f"{netlist} is older than {gds}; run make layout")
    return netlist, transconductor_finger(netlist.read_text())


# With --balun the tone comes from a 50 ohm port through the balun, so both paths share its
# gate nodes as in the whole circuit; arf stays the differential gate amplitude that A_b gives.
BALUN_RF = """* port tone through the balun, EMF twice the matched port peak
.include {root}/circuits/balun.spice
vport src 0 dc 0 sin(0 {{2*arf/ab}} {{2*flo}} 0 0 {{phase}})
rport src rf 50
xbal rf rfp rfn vbrf 0 balun
"""


def run_phase(corner, phase, params, folder, core, balun=False):
    netlist, finger = core
    run = folder / f"{corner}_{phase}"
    run.mkdir(parents=True, exist_ok=True)
    deck = (ROOT / "benches/path_char.sp").read_text()
    schematic = ".include ../circuits/mixer_core.spice\n"
    if schematic not in deck or "@m.xm.xgp_i." not in deck:
        raise CharacterizeError("benches/path_char.sp has no mixer_core include or xgp_i vdsat print to replace")
    deck = deck.replace(schematic, f".include {netlist}\n").replace("@m.xm.xgp_i.", f"@m.xm.{finger}.")
    if balun:
        rf = re.search(r"(?m)^vrfp .*\nvrfn .*\n", deck)
        if not rf:
            raise CharacterizeError("benches/path_char.sp has no vrfp and vrfn lines to replace")
        deck = deck.replace(rf[0], BALUN_RF.format(root=ROOT))
    deck = deck.replace("../circuits/", f"{ROOT}/circuits/")
    extra = " ".join(f"{name}={value}" for name, value in {"phase": phase, **params}.items())
    header = corners.header(corner, os.environ["PDK_ROOT"])

    # the last .param wins, so the overrides go just above the control block
    deck = deck.replace(".control", f".param {extra}\n.control", 1)
    title, body = deck.split("\n", 1)
    (run / "run.sp").write_text(f"{title}\n{header}{body}")
    done = corners.ngspice(run)
    (run / "run.log").write_text(done.stdout + done.stderr)
    found = parse_output(done.stdout)
    missing = [name for name in MEASURES + ("vdsat",) if name not in found]
    if done.returncode or missing:
        raise CharacterizeError(f"{corner} phase {phase}: ngspice failed or measures missing {missing}; see {run}")
    return {name: float(value) for name, value in found.items()}


def conversion(results, arf, suffix=""):
    """G_c and conversion angle of each path from the summing-node DC currents at the RF phases.

    The differential current is offset + (G_c arf) cos(phase - angle), so three or more evenly
    spaced phases give G_c and the angle exactly and the offset drops out.
    """
    rows = {}
    count = len(PHASES)
    for path, (plus, minus) in (("I", ("isp", "isn")), ("Q", ("iqp", "iqn"))):
        # phase_fourier gives (G_c arf) exp(-j angle) for a current that follows cos(phase - angle)
        turning = fit.phase_fourier(PHASES, [results[phase][plus + suffix] - results[phase][minus + suffix]
                                             for phase in PHASES])
        rows[path] = {
            "gc_ms": abs(turning) / arf * 1e3,
            "angle_deg": -math.degrees(cmath.phase(turning)),
            "branch_ma": -sum(results[phase][plus + suffix] + results[phase][minus + suffix] for phase in PHASES) / (2 * count) * 1e3,
        }
    return rows


def check_windows(early, late, tolerance=WINDOW_TOLERANCE):
    """Raise when the two windows disagree on G_c of either path by more than tolerance."""
    for path in late:
        before, after = early[path]["gc_ms"], late[path]["gc_ms"]
        if not (math.isfinite(before) and math.isfinite(after)) or after <= 0:
            raise CharacterizeError(f"path {path}: G_c not measured ({before} and {after} mS)")
        change = abs(after - before) / after
        if change > tolerance:
            raise CharacterizeError(
                f"path {path}: G_c moved from {before:.4f} to {after:.4f} mS between the two windows "
                f"({change:.1%}, over {tolerance:.0%}), so the path is not in steady state")


def characterize(corner, params, folder, core, jobs=3, balun=False):
    arf = float(params.get("arf", SMALL_SIGNAL_ARF))
    with ThreadPoolExecutor(jobs) as pool:
        results = dict(zip(PHASES, pool.map(lambda phase: run_phase(corner, phase, params, folder, core, balun), PHASES)))
    rows = conversion(results, arf)
    try:
        check_windows(conversion(results, arf, "_a"), rows)
        problem = None
    except CharacterizeError as error:
        problem = str(error)
    return rows, results[0], problem


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m woomix.characterize")
    parser.add_argument("corner", choices=sorted({**corners.CORNERS, **corners.CROSSED}))
    parser.add_argument("params", nargs="*", help="deck .param overrides as name=value")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--dbm", type=float, help="also run a port tone at this level, e.g. -20")
    parser.add_argument("--ab", type=float, default=2.8, help="balun voltage step-up to the differential gates")
    parser.add_argument("--balun", action="store_true", help="drive the port through the balun instead of the gates")
    parser.add_argument("--out", type=Path, default=ROOT / "build/characterize")
    options = parser.parse_args(argv)
    params = dict(argument.split("=", 1) for argument in options.params)
    if options.balun:
        params.setdefault("ab", f"{options.ab:g}")
    corner = options.corner

    try:
        core = extracted_core()
        print(f"{corner}: mixer core extracted from the layout, {os.path.relpath(core[0], ROOT)} (vdsat of {core[1]})")
        rows, first, problem = characterize(corner, params, options.out, core, options.jobs, options.balun)
        problems = [problem]
        large = None
        if options.dbm is not None:
            arf = port_to_gate(options.dbm, options.ab)
            large, _, problem = characterize(corner, {**params, "arf": f"{arf:.6g}"}, options.out / f"dbm{options.dbm:g}",
                                             core, options.jobs, options.balun)
            problems.append(problem and f"at {options.dbm:g} dBm, {problem}")
    except CharacterizeError as error:
        print(f"characterize {corner} FAILED: {error}", file=sys.stderr)
        return 1

    for path, row in rows.items():
        print(f"{corner} {path}: gc_ms = {row['gc_ms']:.3f} angle_deg = {row['angle_deg']:.1f} branch_ma = {row['branch_ma']:.3f}")
    print(f"{corner}: x_min = {first['xmin']:.3f} x_max = {first['xmax']:.3f} vdsat = {first['vdsat']:.3f} "
          f"gate_min = {first['gmin']:.3f} gate_max = {first['gmax']:.3f}")
    print(f"{corner}: vbrf = {first['vbrf_v']:.3f} vbpair = {first['vbpair_v']:.3f} "
          f"lo_supply_ma = {-(first['ilo'] + first['icore']) * 1e3:.3f} (last inverters {-first['icore'] * 1e3:.3f})")
    # Q doubles the 45 degree LO, so its conversion angle sits 90 degrees from I's
    apart = (rows["Q"]["angle_deg"] - rows["I"]["angle_deg"] + 180) % 360 - 180
    gain_ratio = 20 * math.log10(rows["Q"]["gc_ms"] / rows["I"]["gc_ms"])
    print(f"{corner}: iq_phase_error_deg = {abs(apart) - 90:+.2f} iq_gain_db = {gain_ratio:+.2f}")
    edges = {name: f"{first[name] * 1e12:.0f}" if name in first else "none" for name in EDGES}
    print(f"{corner}: lo0b {first['lob_min']:.3f} to {first['lob_max']:.3f} V, rise/fall_ps = {edges['lob_rise']}/{edges['lob_fall']}, "
          f"last inverter output {first['la_min']:.3f} to {first['la_max']:.3f} V")
    if large is not None:
        arf = port_to_gate(options.dbm, options.ab)
        for path in rows:
            change = 20 * math.log10(large[path]["gc_ms"] / rows[path]["gc_ms"])
            print(f"{corner} {path}: at {options.dbm:g} dBm (A_b {options.ab:g}, {arf * 1e3:.1f} mV peak differential "
                  f"at the gates) gc_ms = {large[path]['gc_ms']:.3f} change_db = {change:+.2f}")

    # figures stay printed for design use, but a path not in steady state fails the run
    problems = [problem for problem in problems if problem]
    for problem in problems:
        print(f"characterize {corner} FAILED: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
