# ============================================================================
# tests/conftest.py    shared fixtures for the product code tests
# ============================================================================

import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))


@pytest.fixture(scope="session")
def shapes():
    with open(ROOT / "tests" / "cases" / "shapes.toml", "rb") as handle:
        return {entry["name"]: entry for entry in tomllib.load(handle)["shape"]}


@pytest.fixture(scope="session")
def trim_cases():
    with open(ROOT / "tests" / "cases" / "trim_tables.toml", "rb") as handle:
        return tomllib.load(handle)
