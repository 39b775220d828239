"""benches/flow.py: reading the slacks, DRC and antenna counts of the flow's reports."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

STA_LOG = """\
max_delay/setup group clk
dac_i[5] (output)                       4.80    2.63    2.17 (MET)
worst slack max 2.1731
worst slack min -0.0512
"""

DRC_REPORT = """\
violation type: Metal Spacing
\tsrcs: net:_052_ net:VSS
\tbbox = (9.9600, 17.6900) - (10.0000, 19.7100) on Layer met2
violation type: Short
\tsrcs: net:net2 net:VSS
\tbbox = (9.9600, 34.4300) - (10.0000, 37.0500) on Layer met2
"""


def test_slacks_read_with_sign():
    assert flow.read_slacks(STA_LOG) == (pytest.approx(2.1731), pytest.approx(-0.0512))


@pytest.mark.parametrize(
    "text",
    [
        "",
        "worst slack max 2.1731\n",
        "worst slack min 0.1\n",
        "worst slack max 2.1731\nworst slack max 1.0\nworst slack min 0.1\n",
        "worst slack max INF\nworst slack min 0.1\n",
        "worst slack max 1e+30\nworst slack min 0.1\n",
        "worst slack max 2.17ns\nworst slack min 0.1\n",
    ],
)
def test_slacks_missing_or_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.read_slacks(text)


@pytest.mark.parametrize("values", [(2.2, 3.9), (3.9, 2.2)])
def test_worst_corner_either_order(values):
    assert flow.worst(values) == 2.2


def test_worst_hold_negative():
    assert flow.worst([0.26, -0.11]) == -0.11


def test_drc_count():
    assert flow.count_drc(DRC_REPORT) == 2
    assert flow.count_drc("") == 0


def test_antennas():
    text = "[INFO ANT-0002] Found 3 net violations.\nantenna violations 3\n"
    assert flow.read_antennas(text) == 3
    for garbled in ("", "antenna violations \n", "antenna violations x\n", "antenna violations -1\n"):
        with pytest.raises(flow.FlowError):
            flow.read_antennas(garbled)


def test_router_metric():
    assert flow.router_violations('{"detailedroute__route__drc_errors": 4}') == 4
    for garbled in ("", "{}", '{"detailedroute__route__drc_errors": "x"}', "[1]"):
        with pytest.raises(flow.FlowError):
            flow.router_violations(garbled)
