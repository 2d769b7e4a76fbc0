import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import flow  # noqa: E402

REPORT = """\
OpenROAD 26Q2
Startpoint: gain_trim.state$_DFF_PN0_ (rising edge-triggered flip-flop clocked by ref)
section setup
worst slack max -1.2345
section hold
worst slack min 0.0871
unrouted gain_trim._0412_
section unrouted
unrouted gain_trim._0412_
unrouted nets 1
section antenna
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 3 pin violations.
section cells
cells 10890 area 134589.7
"""

DRC = """\
violation type: Short
\tsrcs: net1 net2
\tbbox = ( 10.0, 20.0 ) - ( 10.2, 20.4 ) on Layer Metal2
violation type: EOL
\tsrcs: net3
\tbbox = ( 11.0, 20.0 ) - ( 11.2, 20.4 ) on Layer Metal3
"""

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 3346.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
"""


def test_known_report():
    assert flow.worst_slack(REPORT, "setup") == pytest.approx(-1.2345)
    assert flow.worst_slack(REPORT, "hold") == pytest.approx(0.0871)
    assert flow.unrouted_nets(REPORT) == 1
    assert flow.antenna_violations(REPORT) == (2, 3)
    assert flow.cell_count(REPORT) == (10890, pytest.approx(134589.7))
    assert flow.route_violations(DRC, ROUTE_LOG) == 2
    assert flow.route_violations("", "[INFO DRT-0199]   Number of violations = 0.\nComplete detail routing\n") == 0


@pytest.mark.parametrize("read, garbled", [
    (lambda text: flow.worst_slack(text, "setup"), REPORT.replace("section setup\n", "")),
    (lambda text: flow.worst_slack(text, "setup"), REPORT.replace("worst slack max -1.2345", "worst slack max INF")),
    (lambda text: flow.worst_slack(text, "setup"), REPORT.replace("worst slack max -1.2345", "worst slack max -1.2.3")),
    (lambda text: flow.worst_slack(text, "hold"), REPORT.replace("section hold\n", "section setup\n")),
    (lambda text: flow.worst_slack(text, "hold"), REPORT.replace("worst slack min 0.0871\n", "")),
    (lambda text: flow.worst_slack(text, "hold"), REPORT.replace("slack min 0.0871", "slack max 0.0871")),
    (flow.unrouted_nets, REPORT.replace("unrouted nets 1", "unrouted nets")),
    (flow.unrouted_nets, REPORT.split("section unrouted")[0]),
    (flow.antenna_violations, REPORT.replace("[INFO ANT-0001] Found 3 pin violations.\n", "")),
    (flow.cell_count, REPORT.replace("cells 10890 area 134589.7", "cells ten area 134589.7")),
])
def test_garbled_report_fails(read, garbled):
    with pytest.raises(flow.ReportError):
        read(garbled)


def test_router_disagreement_fails():
    with pytest.raises(flow.ReportError):
        flow.route_violations(DRC, ROUTE_LOG.replace("= 2.", "= 0."))
    with pytest.raises(flow.ReportError):
        flow.route_violations(DRC, ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""))
    with pytest.raises(flow.ReportError):
        flow.route_violations("", "")
