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
