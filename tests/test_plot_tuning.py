import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_tuning  # noqa: E402


def test_spans_of_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("f_k0_lo_ghz = 3.8755\nf_k0_hi_ghz = 3.7321\nother = 1\nf_k1_lo_ghz = 3.81\nf_k1_hi_ghz = 3.67\n")
    assert plot_tuning.spans(log) == {0: (3.8755, 3.7321), 1: (3.81, 3.67)}


def test_incomplete_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("f_k0_lo_ghz = 3.8755\nf_k1_lo_ghz = 3.81\nf_k1_hi_ghz = 3.67\n")
    with pytest.raises(ValueError):
        plot_tuning.spans(log)
    log.write_text("nothing\n")
    with pytest.raises(ValueError):
        plot_tuning.spans(log)
