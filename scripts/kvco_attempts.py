#!/usr/bin/env python3
"""Records of the three best attempts at a flat Kvco, which the locked row vco_kvco_flatness names as out of reach.

The attempts are numbered as in doc/notes/vco-kvco-linearity.md. Each record is what
`signoff sim signoff/pll.toml vco --corner tt,slow,fast` prints on the tree that held the attempt's varactor:

- attempt 2, the temperature-tracking bias with pMOS halves, is the cell at 68c33de;
- attempt 4 is that tree with the low half at 2 x 280 um on 0.55 pF, the change made here to a copy;
- attempt 11 is the cell as it stands, on this tree.

The old trees run in git work trees under build/kvco, which are removed again. The records go to
doc/runs/vco_kvco_attempt_N.log, each with a first line that names its attempt, its commit and its change.
"""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "kvco"
CORNERS = ("tt", "slow", "fast")
# the lines that a deck echoes as its figures, name = value
FIGURE = re.compile(r"^[a-z][a-z0-9_]* = \S+$", re.MULTILINE)


def low_half_280um(text):
    """Attempt 4: attempt 2's low varactor half at 2 x 280 um (m = 28 of 10 um) on 0.55 pF (19 x 19 um)."""
    changes = [
        ("xcclp outp glp cap_cmim w=17.2u l=17.2u", "xcclp outp glp cap_cmim w=19u l=19u"),
        ("xccln outn gln cap_cmim w=17.2u l=17.2u", "xccln outn gln cap_cmim w=19u l=19u"),
        ("xvlp vtune glp vtune vtune sg13_lv_pmos w=10u l=0.26u ng=2 m=23", "xvlp vtune glp vtune vtune sg13_lv_pmos w=10u l=0.26u ng=2 m=28"),
        ("xvln vtune gln vtune vtune sg13_lv_pmos w=10u l=0.26u ng=2 m=23", "xvln vtune gln vtune vtune sg13_lv_pmos w=10u l=0.26u ng=2 m=28"),
    ]
    for old, new in changes:
        if text.count(old) != 1:
            raise RuntimeError(f"cells/bq_vco.sp does not hold {old!r} once")
        text = text.replace(old, new)
    return text


# attempt: (commit, change to cells/bq_vco.sp, words for the record's first line); no commit is this tree
ATTEMPTS = {
    2: ("68c33de", None, "pMOS low half 2 x 230 um on 0.45 pF, high half 2 x 120 um on 2.4 pF, the cell at that commit"),
    4: ("68c33de", low_half_280um, "attempt 2 with the low half at 2 x 280 um on 0.55 pF, changed in a copy of that commit's cell"),
    11: (None, None, "nMOS low half 2 x 140 um on 0.54 pF with glo at 20 mV, the cell"),
}


def git(*args, cwd=ROOT):
    return subprocess.run(["git", *args], cwd=cwd, check=True, capture_output=True, text=True).stdout.strip()


def drop(tree):
    """Remove a work tree of an old commit, if there is one."""
    subprocess.run(["git", "worktree", "remove", "--force", str(tree)], cwd=ROOT, capture_output=True)


def record(attempt):
    commit, change, words = ATTEMPTS[attempt]
    tree = ROOT
    if commit:
        tree = WORK / f"attempt_{attempt}"
        drop(tree)
        git("worktree", "add", "--detach", str(tree), commit)
        if change:
            cell = tree / "cells" / "bq_vco.sp"
            cell.write_text(change(cell.read_text()))
    named = commit or git("describe", "--always", "--dirty")
    out = WORK / f"attempt_{attempt}_run"
    try:
        done = subprocess.run(["signoff", "sim", "signoff/pll.toml", "vco", "--corner", ",".join(CORNERS), "-j",
                               str(len(CORNERS)), "--out", str(out)], cwd=tree, capture_output=True, text=True)
    finally:
        if commit:
            drop(tree)
    printed = done.stdout + done.stderr
    # signoff sim exits 1 while a row is missed, as this one is
    if done.returncode not in (0, 1):
        raise RuntimeError(f"attempt {attempt}: signoff sim exited with {done.returncode}; see {out}\n{printed[-2000:]}")
    parts = []
    for corner in CORNERS:
        log = out / "spec" / "vco" / corner / "run.log"
        figures = FIGURE.findall(log.read_text(errors="replace")) if log.is_file() else []
        if not any(line.startswith("kvco_flatness_pct ") for line in figures):
            raise RuntimeError(f"attempt {attempt}: the vco bench printed no kvco_flatness_pct at {corner}; see {log}")
        parts.append(f"\n## {corner}: the figures that the bench printed\n" + "\n".join(figures) + "\n")
    rows = [line for line in printed.splitlines() if line.startswith("row ")]
    head = (f"# Written by make kvco-attempts (scripts/kvco_attempts.py) at {git('describe', '--always', '--dirty')}: "
            f"Kvco attempt {attempt} of doc/notes/vco-kvco-linearity.md, {words}; the vco bench at tt, slow and fast "
            f"(`signoff sim signoff/pll.toml vco --corner tt,slow,fast`) on the tree at {named}, schematic\n")
    text = head + "".join(parts) + "\n## rows, as signoff sim judged them\n" + "\n".join(rows) + "\n"
    (ROOT / "doc" / "runs" / f"vco_kvco_attempt_{attempt}.log").write_text(text)
    return attempt


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    try:
        with ThreadPoolExecutor(len(ATTEMPTS)) as pool:
            for attempt in pool.map(record, ATTEMPTS):
                print(f"kvco_attempts: doc/runs/vco_kvco_attempt_{attempt}.log written")
    except (RuntimeError, subprocess.CalledProcessError) as error:
        print(f"kvco_attempts: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
