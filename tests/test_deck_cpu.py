import re
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "deck_cpu.py"


def test_outside_ngspice_it_fails():
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == ""
    assert "no ngspice process" in done.stderr


def test_a_deck_prints_its_cpu_seconds(tmp_path):
    deck = tmp_path / "cpu.sp"
    deck.write_text(f"""cpu seconds of a deck
v1 a 0 sin(0 1 1g)
r1 a b 1k
c1 b 0 1p
.control
tran 1p 20n
set deck_cpu = `{sys.executable} {SCRIPT}`
echo deck_cpu_seconds = $deck_cpu
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    found = re.findall(r"^deck_cpu_seconds = (\S+)$", done.stdout, re.MULTILINE)
    assert len(found) == 1
    assert 0 <= float(found[0]) < 60
