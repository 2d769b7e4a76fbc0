"""Netlist checks of the duty-cycle monitor: its ports, and the tap that each ladder code selects."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def ports(cell):
    text = (ROOT / "cells" / f"{cell}.sp").read_text()
    return re.search(rf"(?m)^\.subckt {cell} (.*)$", text)[1].split()


def switches(text):
    """Transistors of the ladder's multiplexer as (type, drain, gate, source)."""
    found = re.findall(r"(?m)^x([np])\d_\d+ (\S+) (\S+) (\S+) \S+ sg13_lv_[np]mos", text)
    return [(kind, drain, gate, source) for kind, drain, gate, source in found]


def reached(text, code):
    """Ladder nodes joined to tap by switches that conduct at code, walking the tree from tap."""
    levels = {f"s{bit}": (code >> bit) & 1 for bit in range(5)}
    levels.update({f"sb{bit}": 1 - ((code >> bit) & 1) for bit in range(5)})
    pairs = {}
    for kind, drain, gate, source in switches(text):
        pairs.setdefault((drain, source), {})[kind] = levels[gate]
    edges = {}
    for (drain, source), gates in pairs.items():
        assert set(gates) == {"n", "p"}, f"{drain}-{source} is not a transmission gate"
        assert gates["n"] != gates["p"], f"{drain}-{source}: nMOS and pMOS gates are not complementary"
        if gates["n"]:
            edges.setdefault(drain, set()).add(source)
            edges.setdefault(source, set()).add(drain)
    seen, todo = {"tap"}, ["tap"]
    while todo:
        for node in edges.get(todo.pop(), ()):
            if node not in seen:
                seen.add(node)
                todo.append(node)
    return sorted(node for node in seen if re.fullmatch(r"t\d+", node))


def test_ports_as_the_plan_lists_them():
    assert ports("bq_dcm_rc") == ["in", "out", "vss"]
    assert ports("bq_dcm_ladder") == ["vdd", "vss", "s0", "s1", "s2", "s3", "s4", "tap"]
    assert ports("bq_dcm_swap") == ["vdd", "vss", "a", "b", "swap", "inp", "inn"]
    assert ports("bq_strongarm") == ["vdd", "vss", "clk", "inp", "inn", "dec"]


@pytest.mark.parametrize("code", range(21))
def test_each_code_selects_its_own_tap(code):
    text = (ROOT / "cells" / "bq_dcm_ladder.sp").read_text()
    assert reached(text, code) == [f"t{code}"]


@pytest.mark.parametrize("code", range(21, 32))
def test_codes_past_the_ladder_select_no_tap(code):
    text = (ROOT / "cells" / "bq_dcm_ladder.sp").read_text()
    assert reached(text, code) == []


def test_string_has_twenty_equal_units_between_the_ends():
    text = (ROOT / "cells" / "bq_dcm_ladder.sp").read_text()
    units = re.findall(r"(?m)^xru(\d+) t(\d+) t(\d+) \S+ rppd (w=\S+ l=\S+)", text)
    assert [(int(a), int(b)) for _, a, b, _ in units] == [(k, k + 1) for k in range(20)]
    assert len({size for *_, size in units}) == 1


def test_a_broken_gate_is_caught():
    text = (ROOT / "cells" / "bq_dcm_ladder.sp").read_text()
    broken = re.sub(r"(?m)^(xp0_3 \S+) sb0 ", r"\1 s0 ", text)
    assert broken != text
    with pytest.raises(AssertionError):
        reached(broken, 3)
