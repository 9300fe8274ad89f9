import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import trim_span  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_span_of_each_row():
    found = trim_span.spans(CASES / "trim_values.csv")
    assert found["spo_trimmed_mismatch"] == (5.5, -3.0, 2.5, 2)
    assert found["spo_trimmed_mismatch_cold"] == (19.5, -7.5, 12.0, 3)
    assert found["spo_trimmed_mismatch_hot"] == (7.0, -1.0, 6.0, 2)


def test_nominal_row_is_not_a_sample():
    assert trim_span.spans(CASES / "trim_values.csv")["spo_trimmed_mismatch"][3] == 2


def test_missing_row_fails():
    with pytest.raises(ValueError):
        trim_span.spans(CASES / "trim_values_no_cold.csv")


def test_missing_file_fails():
    result = subprocess.run([sys.executable, "scripts/trim_span.py", str(CASES / "no_such_values.csv")],
                            capture_output=True, text=True, cwd=CASES.parent.parent)
    assert result.returncode != 0
