"""Positional instances of the cells and upper levels in the benches and scripts that write them by hand."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("bq_bias", "bq_obuf", "bq_pll", "bq_dcm_rc", "bq_dcm_ladder", "bq_dcm_swap", "bq_strongarm", "bq_dcm")
DECKS = ["benches/bias.sp", "benches/cp.sp", "benches/mmd.sp", "benches/pfd.sp", "benches/vco.sp",
         "benches/vco_drift.sp", "cells/bq_pll.sp", "scripts/gmid.py", "scripts/loop_decks.py", "scripts/pump_noise.py",
         "scripts/vco_noise.py", "cells/bq_dcm.sp", "benches/monitor.sp", "benches/duty.sp"]
INSTANCE = re.compile(rf"(?m)(?:^|\")\s*(x\w+)((?: [\w.]+)+?) ({'|'.join(CELLS)})\b")


def ports(cell):
    text = (ROOT / "cells" / f"{cell}.sp").read_text().replace("\n+ ", " ").replace("\n+", " ")
    return re.search(rf"(?m)^\.subckt {cell} (.*)$", text)[1].split()


def instances(path):
    text = (ROOT / path).read_text().replace("\n+ ", " ").replace("\n+", " ")
    return [(match[1], match[2].split(), match[3]) for match in INSTANCE.finditer(text)]


@pytest.mark.parametrize("path", DECKS)
def test_every_instance_has_every_port(path):
    found = instances(path)
    assert found, f"{path} has no instance of {', '.join(CELLS)}"
    for name, nets, cell in found:
        assert len(nets) == len(ports(cell)), f"{path}: {name} gives {len(nets)} nets to {cell}"


def test_bias_outputs_reach_their_buffers():
    bias = dict(zip(ports("bq_bias"), instances("cells/bq_pll.sp")[0][1]))
    buffers = {name: dict(zip(ports("bq_obuf"), nets)) for name, nets, cell in instances("cells/bq_pll.sp")
               if cell == "bq_obuf"}
    assert {name: nets["ib"] for name, nets in buffers.items()} == {
        "xobi": bias["ib_obi"], "xobq": bias["ib_obq"], "xobi2": bias["ib_obi2"], "xobq2": bias["ib_obq2"]}
    assert {name: nets["en"] for name, nets in buffers.items()} == {
        "xobi": "vdd", "xobq": "vdd", "xobi2": "pair2", "xobq2": "pair2"}


def test_model_buffers_leave_no_port_open():
    sys.path.insert(0, str(ROOT / "scripts"))
    import model_measure
    netlist = "".join((ROOT / "cells" / f"{cell}.sp").read_text() for cell in ("bq_bias", "bq_div2", "bq_obuf"))
    deck = model_measure.obuf_deck(netlist, 1.2, "obuf")
    for name in ("obi", "obq", "obi2", "obq2"):
        line = next(line for line in deck.splitlines() if line.startswith(f"x{name} "))
        assert f" {name}_" not in line, line
    assert not re.search(r"\bbias_ib_ob", deck)
