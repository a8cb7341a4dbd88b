import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
os.environ.setdefault("PDK_ROOT", "/opt/pdk")


@pytest.fixture
def run_dir(tmp_path):
    return tmp_path / "run"
