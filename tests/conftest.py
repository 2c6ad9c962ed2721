import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@pytest.fixture
def cases():
    return Path(__file__).resolve().parent / "cases"


@pytest.fixture
def run(tmp_path, monkeypatch):
    """A run folder for a post script, as the sign-off run gives it, at the records' supply."""
    from records import VDD
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path
