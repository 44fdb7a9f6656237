"""Shared test fixtures"""

import json
import os
from pathlib import Path

import pytest

from gravel.lut.build import PARTS

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def tables():
    """Return the folder of the built tables (make lut), failing when the build is missing or partial."""
    root = Path(os.environ.get("GRAVEL_LUT", ROOT / "build" / "lut"))
    manifest = root / "manifest.json"
    if not manifest.is_file():
        pytest.fail(f"no table build in {root}: run make lut")
    try:
        parts = json.loads(manifest.read_text())["parts"]
    except (ValueError, KeyError, TypeError) as error:
        pytest.fail(f"{manifest} is garbled: {error}")
    missing = [part for part in PARTS if part not in parts]
    if missing:
        pytest.fail(f"the table build in {root} lacks {', '.join(missing)}: run make lut")
    return root
