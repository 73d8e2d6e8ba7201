import shutil
from pathlib import Path

import pytest

from agatesizer import design, sizing, tables


@pytest.fixture(scope="session")
def size_design():
    """Sizes a design file once a session: the sized record, or the exception sizing raised."""
    found = {}

    def size(path):
        if path not in found:
            try:
                spec = design.load(path)
                sizing.precheck(spec)
                library = tables.open_library("build/tables", spec.temperatures)
                found[path] = sizing.size(spec, library, jobs=sizing.workers())
            except Exception as error:
                found[path] = error
        return found[path]

    return size


@pytest.fixture(scope="session")
def passives_at(tmp_path_factory):
    """Passive tables by temperature; those of make size are reused when present and current, else swept."""
    folder = tmp_path_factory.mktemp("tables")
    for path in Path("build/tables").glob("passives_*.npz"):
        shutil.copy(path, folder)
    known = {}

    def at(temperature):
        if temperature not in known:
            try:
                known[temperature] = tables.sweep_passives(temperature, folder)
            except tables.TableError as error:
                pytest.fail(f"passive tables: {error}")
        return known[temperature]

    at.folder = folder
    return at
