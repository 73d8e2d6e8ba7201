import json

import pytest

from agatesizer import arrays_doc

PLACEMENT = "tests/cases/arrays_doc_placement.json"
REPORT = "tests/cases/arrays_doc_report.json"


def _run(tmp_path, placement=PLACEMENT, report=REPORT):
    out = tmp_path / "core_arrays.md"
    code = arrays_doc.main([str(placement), str(report), str(out), "--run", "the probe run"])
    return code, out


def test_grid_shows_the_cross_quad_top_row_first(tmp_path):
    code, out = _run(tmp_path)
    text = out.read_text()

    assert code == 0
    grid = text.split("```")[1].strip().splitlines()
    assert grid == ["d  d  d  d", "d  m4 m3 d", "d  m3 m4 d", "d  d  d  d"]
    assert "| probe_load | 1100.0 | 22.0 |" in text
    assert "the probe run" in text


def _variant(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


@pytest.mark.parametrize("placement, report, says", [
    (None, '{"figures": {"probe_load.area_um2": 1100.04}}', "figures.probe_load.wiring_fF"),
    (None, '{"figures": {"probe_load.area_um2": "big", "probe_load.wiring_fF": 1}}', "figures.probe_load.area_um2"),
    (None, '{"verdict": "PASS"}', "figures: missing"),
    ('{"cells": [', None, "not a JSON file"),
    ('{"cells": []}', None, "cells: expected 1 to"),
    ('{"cells": [{"cell": "probe_load"}]}', None, "holds no array"),
])
def test_bad_input_names_its_key_and_writes_nothing(tmp_path, capsys, placement, report, says):
    placement_path = _variant(tmp_path, "placement.json", placement) if placement else PLACEMENT
    report_path = _variant(tmp_path, "report.json", report) if report else REPORT
    code, out = _run(tmp_path, placement_path, report_path)
    error = capsys.readouterr().err.strip().splitlines()

    assert code == 2
    assert len(error) == 1 and says in error[0]
    assert not out.exists()


def test_unit_outside_the_grid_fails(tmp_path, capsys):
    placement = json.loads(open(PLACEMENT).read())
    placement["cells"][0]["arrays"][0]["units"][0]["row"] = 4
    code, out = _run(tmp_path, _variant(tmp_path, "placement.json", json.dumps(placement)))

    assert code == 2 and "lies outside the grid" in capsys.readouterr().err
    assert not out.exists()


def test_missing_input_fails(tmp_path, capsys):
    code, out = _run(tmp_path, tmp_path / "absent.json")

    assert code == 2 and "cannot be read" in capsys.readouterr().err
    assert not out.exists()
