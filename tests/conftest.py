"""Tests import the project's Python packages (model/) from the repository root; built test cells are
shared by the whole session."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """built(kit, cell) -> path of the cell's GDS, built fresh with Magic once per session."""
    import builtcells

    cache = {}

    def get(kit, cell):
        if (kit, cell) not in cache:
            cache[kit, cell] = builtcells.build(kit, cell, tmp_path_factory.mktemp(f"{kit}-{cell}"))
        return cache[kit, cell]

    return get
