"""The I/Q decks: the variant of bq_div2 that the divider bench builds, and the figures that each deck prints."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COPY = ["xtd", "xdp", "xdn", "xrdp", "xrdn", "xcdp", "xcdn"]


def variant_command():
    deck = (ROOT / "benches" / "iq_div2.sp").read_text()
    lines = [line.strip() for line in deck.splitlines() if "variant.spice" in line and line.strip().startswith("shell")]
    assert len(lines) == 1
    return re.match(r'shell python3 -c "(.*)"$', lines[0]).group(1)


def build_variant(folder, cells):
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text("* run\n.include cells.spice\nx1 a b bq_div2\n.control\ntran 1p 1n\n.endc\n.end\n")
    subprocess.run(["python3", "-c", variant_command()], cwd=folder, check=True)
    return (folder / "variant.spice").read_text(), (folder / "variant.sp").read_text(), (folder / "removed").read_text()


def names(netlist):
    return [line.split()[0] for line in netlist.splitlines() if line.strip() and line[0] not in "*.+"]


def test_variant_drops_the_copy_only(tmp_path):
    cells = (ROOT / "cells" / "bq_div2.sp").read_text() + ".subckt other td dp\nxtd td dp vss vss sg13_lv_nmos\n.ends other\n"
    variant, deck, removed = build_variant(tmp_path, cells)
    original = names((ROOT / "cells" / "bq_div2.sp").read_text())
    assert removed == str(len(COPY))
    assert [name for name in original if name not in COPY] == names(variant)[:-1]
    assert "xtd td dp vss vss sg13_lv_nmos" in variant
    assert ".include variant.spice" in deck and ".control" not in deck and deck.rstrip().endswith(".end")


def test_variant_reads_continued_lines(tmp_path):
    cells = ".subckt bq_div2 vdd vss ckp ckn ip in qp qn ib\nm1 dn qp\n+ td vss sg13_lv_nmos w=4u\nc5 qp vss 1f\n.ends\n"
    variant, _, removed = build_variant(tmp_path, cells)
    assert removed == "1"
    assert "m1" not in variant and "c5 qp vss 1f" in variant


def test_decks_print_their_rows():
    figures = {"iq.sp": ["spacing_deg", "duty_pct"], "iq_div2.sp": ["spacing_deg"], "iq_obuf.sp": ["duty_mid_pct"]}
    for deck, printed in figures.items():
        text = (ROOT / "benches" / deck).read_text()
        for figure in printed:
            assert re.search(rf"^\s*echo {figure} = \$&", text, re.MULTILINE), (deck, figure)
