import subprocess

import pytest

from ulv_netdelay import extract, kit
from ulv_netdelay.extract import ExtractionError, canonical

HEAD = """* NGSPICE file created from sky130_fd_sc_hd__inv_2.ext - technology: sky130A

.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
"""

FIRST = HEAD + """C0 A VGND 0.0686f
C1 A VNB 0.19622f
C2 VGND Y 0.1547f
C3 VPWR Y 0.20921f
.ends
"""

SECOND = HEAD + """C0 Y VPWR 0.20921f
C1 VGND A 0.0686f
C2 Y VGND 0.1547f
C3 VNB A 0.19622f
.ends
"""


def test_canonical_ignores_capacitor_order():
    assert canonical(FIRST) == canonical(SECOND)


@pytest.mark.parametrize("line", [
    "C2 VGND Y",
    "C2 VGND Y 0.1547f 0.2f",
    "C2 VGND Y 0.15x47f",
])
def test_canonical_rejects_garbled_capacitor(line):
    with pytest.raises(ExtractionError):
        canonical(FIRST.replace("C2 VGND Y 0.1547f", line))


def test_magic_sees_the_kit_variables(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.delenv("PDK", raising=False)
    started = []

    def run(command, **options):
        started.append((command, options["env"]))
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(extract.subprocess, "run", run)
    extract.run_magic(extract.SCRIPT, tmp_path, CELLS="inv_2")
    (command, environment), = started
    assert environment["PDK_ROOT"] == "/opt/pdk" and environment["PDK"] == "sky130A"
    assert command[command.index("-rcfile") + 1] == "/opt/pdk/sky130A/libs.tech/magic/sky130A.magicrc"


def test_extract_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(kit.KitError, match="PDK_ROOT=/nokit"):
        extract.extract_cells(["inv_2"], tmp_path / "cells")
    assert not (tmp_path / "cells").exists()
