import re
from pathlib import Path

import pytest

from ulv_netdelay import kit

CASES = Path(__file__).resolve().parent / "cases" / "kit"


def test_conventions_missing_file(tmp_path):
    path = tmp_path / "missing.lib"
    with pytest.raises(kit.KitError, match=re.escape(str(path))):
        kit.conventions(path=str(path))


@pytest.mark.parametrize("name", ["garbled_value.lib", "unbalanced.lib"])
def test_conventions_garbled_header(name):
    path = CASES / name
    with pytest.raises(kit.KitError, match=re.escape(str(path))):
        kit.conventions(path=str(path))


def test_conventions_garbled_unit():
    path = CASES / "garbled_unit.lib"
    with pytest.raises(kit.KitError, match=re.escape(str(path))):
        kit.conventions(path=str(path))


def test_wrong_kit(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.pdk_path()


def test_mismatch_section_switches_mismatch_on():
    assert ".param MC_MM_SWITCH=1" in kit.model_header("tt_mm").splitlines()


def test_typical_section_keeps_mismatch_off():
    assert ".param MC_MM_SWITCH=0" in kit.model_header("tt").splitlines()


def test_missing_kit_names_the_variable(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    monkeypatch.delenv("PDK", raising=False)
    message = "process kit not found at /nokit/sky130A (PDK_ROOT=/nokit, PDK=sky130A by default)"
    with pytest.raises(kit.KitError, match=re.escape(message)):
        kit.pdk_path()


def test_kit_defaults(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setenv("PDK", "")
    assert kit.kit_environment() == {"PDK_ROOT": "/opt/pdk", "PDK": "sky130A"}
