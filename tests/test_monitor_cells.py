"""Netlist checks of the duty-cycle monitor: its ports, and the tap that each ladder code selects."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LADDER = ROOT / "cells" / "bq_dcm_ladder.sp"


def ports(cell):
    text = (ROOT / "cells" / f"{cell}.sp").read_text()
    return re.search(rf"(?m)^\.subckt {cell} (.*)$", text)[1].split()


def transistors(text):
    """Every transistor of the ladder as (name, type, drain, gate, source)."""
    found = re.findall(r"(?m)^(x\S+) (\S+) (\S+) (\S+) \S+ sg13_lv_([np])mos", text)
    return [(name, kind, drain, gate, source) for name, drain, gate, source, kind in found]


def logic_levels(devices, code):
    """Switch-level settle of the select logic: a node is 1 when conducting pMOS reach vdd, 0 when nMOS reach vss."""
    levels = {"vdd": 1, "vss": 0}
    levels.update({f"s{bit}": (code >> bit) & 1 for bit in range(5)})
    for _ in range(len(devices)):
        changed = False
        for node in {d for _, _, d, _, _ in devices} | {s for _, _, _, _, s in devices}:
            if node in ("vdd", "vss") or re.fullmatch(r"s\d", node):
                continue
            for rail, kind, on in (("vdd", "p", 0), ("vss", "n", 1)):
                seen, todo = {node}, [node]
                while todo:
                    here = todo.pop()
                    for _, k, drain, gate, source in devices:
                        if k != kind or levels.get(gate) != on or here not in (drain, source):
                            continue
                        other = source if here == drain else drain
                        if other not in seen:
                            seen.add(other)
                            todo.append(other)
                if rail in seen and levels.get(node) != levels[rail]:
                    levels[node] = levels[rail]
                    changed = True
        if not changed:
            break
    return levels


def reached(text, code):
    """String nodes joined to tap by complementary switches that conduct at code."""
    devices = transistors(text)
    levels = logic_levels(devices, code)
    pairs = {}
    for _, kind, drain, gate, source in devices:
        if "tap" in (drain, source):
            node = source if drain == "tap" else drain
            pairs.setdefault(node, {})[kind] = levels.get(gate)
    taps = []
    for node, gates in pairs.items():
        assert set(gates) == {"n", "p"}, f"{node}: not a transmission gate"
        assert None not in gates.values(), f"{node}: a switch gate has no level at code {code}"
        assert gates["n"] != gates["p"], f"{node}: nMOS and pMOS gates are not complementary at code {code}"
        if gates["n"]:
            taps.append(node)
    return sorted(taps)


def test_ports_as_the_plan_lists_them():
    assert ports("bq_dcm_rc") == ["in", "out", "vss"]
    assert ports("bq_dcm_ladder") == ["vdd", "vss", "s0", "s1", "s2", "s3", "s4", "tap"]
    assert ports("bq_dcm_swap") == ["vdd", "vss", "a", "b", "swap", "inp", "inn"]
    assert ports("bq_strongarm") == ["vdd", "vss", "clk", "inp", "inn", "dec"]


@pytest.mark.parametrize("code", range(21))
def test_each_code_selects_its_own_tap(code):
    assert reached(LADDER.read_text(), code) == [f"t{code}"]


@pytest.mark.parametrize("code", range(21, 32))
def test_codes_past_the_ladder_select_no_tap(code):
    assert reached(LADDER.read_text(), code) == []


def test_string_has_twenty_equal_units_between_the_ends():
    text = LADDER.read_text()
    units = re.findall(r"(?m)^xru(\d+) t(\d+) t(\d+) \S+ rppd (w=\S+ l=\S+)", text)
    assert [(int(a), int(b)) for _, a, b, _ in units] == [(k, k + 1) for k in range(20)]
    assert len({size for *_, size in units}) == 1


def test_a_broken_gate_is_caught():
    text = LADDER.read_text()
    broken = re.sub(r"(?m)^(xps3 \S+) enb3 ", r"\1 en3 ", text)
    assert broken != text
    with pytest.raises(AssertionError):
        reached(broken, 3)
