"""layout/merge_fingers.py: parallel fingers of an extracted netlist become one device each."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout/merge_fingers.py"
CASE = ROOT / "tests/cases/fingers.spice"


def run(src, dst):
    return subprocess.run([sys.executable, str(SCRIPT), str(src), str(dst)], capture_output=True, text=True)


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        if line.startswith("XM"):
            fields = line.split()
            found[tuple(fields[1:6])] = dict(p.split("=") for p in fields[6:])
    return found


def test_fingers_merge_with_summed_width_and_areas(tmp_path):
    out = tmp_path / "merged.spice"
    assert run(CASE, out).returncode == 0
    merged = devices(out)
    nfet = merged[("a", "g", "s", "vss", "sky130_fd_pr__nfet_01v8")]
    assert nfet["nf"] == "3" and float(nfet["w"]) == pytest.approx(6)
    # drain and source in either order: the ends that the merged device calls drain
    assert float(nfet["ad"]) == pytest.approx(1.5) and float(nfet["as"]) == pytest.approx(0.75)
    assert float(nfet["pd"]) == pytest.approx(12) and float(nfet["ps"]) == pytest.approx(6)
    pfet = merged[("b", "g", "vdd", "vdd", "sky130_fd_pr__pfet_01v8")]
    assert pfet["nf"] == "1" and float(pfet["w"]) == pytest.approx(4)


def test_resistors_capacitors_and_ports_are_kept(tmp_path):
    out = tmp_path / "merged.spice"
    assert run(CASE, out).returncode == 0
    text = out.read_text()
    assert "X4 vdd b vss sky130_fd_pr__res_high_po_5p73 l=15.75" in text
    assert "Cw0 a b 1.5e-15" in text
    assert ".subckt core a b g s vdd vss" in text and ".ends core" in text


def test_a_device_line_without_its_width_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(CASE.read_text().replace(" w=4 l=0.5", " l=0.5"))
    done = run(bad, tmp_path / "merged.spice")
    assert done.returncode != 0 and "no w" in done.stderr


def test_a_device_with_fingers_already_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(CASE.read_text().replace(" w=4 l=0.5", " w=4 l=0.5 nf=2"))
    done = run(bad, tmp_path / "merged.spice")
    assert done.returncode != 0 and "single finger" in done.stderr
