import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402


def test_listed_key_read(tmp_path):
    case = tmp_path / "c.case"
    case.write_text("nsel = 8  # N\nlisted = skip_search_relock\n")
    assert logic.read_case(case) == {"nsel": "8", "listed": "skip_search_relock"}


def test_unknown_key_refused(tmp_path):
    case = tmp_path / "c.case"
    case.write_text("listd = x\n")
    with pytest.raises(ValueError):
        logic.read_case(case)


def test_listed_cases_on_pending():
    keys = logic.pending_keys()
    for path in logic.CASES.glob("*.case"):
        listed = logic.read_case(path).get("listed")
        assert listed is None or listed in keys, path.name
