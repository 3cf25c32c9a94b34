import json
import os
from pathlib import Path

import pytest

os.environ["ULV_JOBS"] = "2"

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session", autouse=True)
def build_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("ULV_BUILD", str(folder))
        patch.setenv("ULV_CELL_NETLISTS", str(CASES / "cells"))
        yield folder


@pytest.fixture
def plain_project(tmp_path, monkeypatch):
    """Nets of plain resistors at the nominal corner alone, with a 4.7 fF receiver and an empty pending list; the
    build folder is tmp_path/build."""
    from types import SimpleNamespace

    from ulv_netdelay import nets

    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("ULV_BUILD", str(tmp_path / "build"))
    monkeypatch.setattr(nets, "resistor_values", lambda path, temp: {})
    monkeypatch.setattr(nets, "corner", lambda name: SimpleNamespace(temp=25.0))
    monkeypatch.setattr(nets, "pin_capacitance", lambda name, cell: {"capacitance": 4.7e-15})
    monkeypatch.setattr(nets, "corner_names", lambda: ["tt_025C_1v80"])
    monkeypatch.setattr(nets, "signed_corners", lambda left=None: ["tt_025C_1v80"])
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("")
    return tmp_path


def write_summary(folder, corner_name, names, **content):
    """A corner summary as characterise writes it beside a library, for tests that stand a library in: the
    library's sha256 and the digest of what each named cell is made from today."""
    from ulv_netdelay import kit
    from ulv_netdelay.liberty import library_name, library_record, made_from

    library = Path(folder) / f"{library_name(corner_name)}.lib"
    record = library_record(library, "tt", {kit.cell_name(cell): made_from(cell, "tt") for cell in names})
    path = Path(folder) / f"{corner_name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({**content, **record}))
    return path
