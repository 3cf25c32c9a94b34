from pathlib import Path

import pytest

from ulv_netdelay import nets

RC = Path(__file__).resolve().parent / "cases" / "rc"
NOMINAL = "tt_025C_1v80"
GARBLED = ".subckt bbb DRV SNK1\nR1 DRV SNK1 100\nQ1 SNK1 0 0 npn\n.ends\n"


@pytest.fixture
def project(plain_project):
    """Three plain-resistor nets beside an empty pending list."""
    folder = plain_project / "nets"
    folder.mkdir()
    for name in ("aaa", "bbb", "ccc"):
        (folder / f"{name}.spice").write_text((RC / "trunk3.spice").read_text().replace("trunk3", name))
    return folder


def contents(folder):
    return {path.relative_to(folder): path.read_text() for path in sorted(folder.rglob("*")) if path.is_file()}


def test_failing_net_leaves_the_previous_set(project, tmp_path):
    spef = tmp_path / "build" / "spef"
    nets.reduce_nets(project, [NOMINAL])
    before = contents(spef)
    assert len(before) == 3 * 2 * 3

    (project / "bbb.spice").write_text(GARBLED)
    (project / "ddd.spice").write_text((project / "aaa.spice").read_text().replace("aaa", "ddd"))
    with pytest.raises(nets.ReduceError, match=rf"net bbb failed, so {spef} keeps the set it held before: "
                                               r"\S+bbb.spice line 3: unknown element"):
        nets.reduce_nets(project, [NOMINAL])
    assert contents(spef) == before
    assert sorted(path.name for path in (tmp_path / "build").iterdir()) == ["nets", "spef"]


def test_failing_net_with_no_previous_set_writes_none(project, tmp_path):
    (project / "bbb.spice").write_text(GARBLED)
    with pytest.raises(nets.ReduceError, match=rf"net bbb failed, so no {tmp_path / 'build' / 'spef'} is written"):
        nets.reduce_nets(project, [NOMINAL])
    assert not (tmp_path / "build" / "spef").exists()
    assert not (tmp_path / "build" / "nets" / f"reduced_{NOMINAL}.json").exists()


def test_failure_in_the_reduced_files_leaves_the_previous_set(project, tmp_path, monkeypatch):
    spef = tmp_path / "build" / "spef"
    nets.reduce_nets(project, [NOMINAL])
    before = contents(spef)

    def refuse(net):
        if net.name == "ccc":
            raise ValueError("skeleton refused")
        return net.skeleton()

    monkeypatch.setattr(nets, "reduced_net", refuse)
    with pytest.raises(nets.ReduceError, match="net ccc failed, so .* keeps the set it held before: skeleton refused"):
        nets.reduce_nets(project, [NOMINAL])
    assert contents(spef) == before


def test_interrupt_leaves_the_previous_set(project, tmp_path, monkeypatch):
    spef = tmp_path / "build" / "spef"
    nets.reduce_nets(project, [NOMINAL])
    before = contents(spef)

    def interrupt(path, temp):
        if Path(path).stem == "bbb":
            raise KeyboardInterrupt
        return {}

    monkeypatch.setattr(nets, "resistor_values", interrupt)
    with pytest.raises(KeyboardInterrupt):
        nets.reduce_nets(project, [NOMINAL])
    assert contents(spef) == before
    assert sorted(path.name for path in (tmp_path / "build").iterdir()) == ["nets", "spef"]


def test_net_with_a_loop_is_refused(project, tmp_path):
    spef = tmp_path / "build" / "spef"
    nets.reduce_nets(project, [NOMINAL])
    before = contents(spef)
    (project / "bbb.spice").write_text((RC / "mesh.spice").read_text().replace("mesh", "bbb"))
    with pytest.raises(nets.ReduceError, match=r"net bbb failed, so .* keeps the set it held before: \S+bbb.spice "
                                               r"line 7: R5 closes a resistor loop in net bbb, as does line 9: R7\. "
                                               r"OpenSTA 3.1 drops"):
        nets.reduce_nets(project, [NOMINAL])
    assert contents(spef) == before


def test_stale_partial_folder_is_cleared(project, tmp_path):
    stale = tmp_path / "build" / ".spef.partial" / "inv_2"
    stale.mkdir(parents=True)
    (stale / "old.spef").write_text("")
    nets.reduce_nets(project, [NOMINAL])
    assert not (tmp_path / "build" / ".spef.partial").exists()
    assert not (tmp_path / "build" / "spef" / "inv_2" / "old.spef").exists()
    assert (tmp_path / "build" / "spef" / "buf_8" / NOMINAL / "ccc_reduced.spef").is_file()
