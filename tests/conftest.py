"""Shared test helpers"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))


@pytest.fixture
def wrdata(tmp_path):
    """Return a writer of wrdata-style files in the test's own folder."""
    def write(columns, name="data.txt"):
        path = tmp_path / name
        rows = zip(*columns.values())
        lines = [" ".join(f"{name:<16}" for name in columns)]
        lines += [" ".join(f"{value:.8e}" for value in row) for row in rows]
        path.write_text("\n".join(lines) + "\n")
        return path
    return write
