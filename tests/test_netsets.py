import json
import re
import shutil
from pathlib import Path

import pytest

from ulv_netdelay import cli, driver, netlayout, nets, wireshare
from ulv_netdelay.rcnet import NetError, read_net

CASES = Path(__file__).resolve().parent / "cases"
RC = CASES / "rc"
NOMINAL = "tt_025C_1v80"
TREE = (RC / "trunk3.spice").read_text()
BAD = {
    "no driver": (".subckt bad IN SNK1\nR1 IN SNK1 100\nC1 SNK1 0 1f\n.ends\n",
                  r"bad.spice line 1: subcircuit bad has no DRV port"),
    "no sink": (".subckt bad DRV\nR1 DRV n1 100\nC1 n1 0 1f\n.ends\n",
                r"bad.spice line 1: subcircuit bad has no sink port"),
    "island": (".subckt bad DRV SNK1\nR1 DRV SNK1 100\nC1 SNK1 0 1f\nR2 n1 n2 50\nC2 n2 0 1f\n.ends\n",
               r"bad.spice line 4: no resistive path from DRV to n1, n2"),
    "loop": ((RC / "mesh.spice").read_text().replace("mesh", "bad"),
             r"bad.spice line 7: R5 closes a resistor loop in net bad"),
}


@pytest.fixture
def project(plain_project):
    return plain_project


def contents(folder):
    return {path.relative_to(folder): path.read_text() for path in sorted(folder.rglob("*")) if path.is_file()}


@pytest.mark.parametrize("fault", BAD)
def test_bad_file_is_named_and_the_others_written_in_their_own_folder(project, capsys, fault):
    drawn = project / "build" / "spef" / "inv_2"
    drawn.mkdir(parents=True)
    (drawn / "good.spef").write_text("the drawn set's\n")
    (project / "build" / "nets").mkdir()
    (project / "build" / "nets" / f"reduced_{NOMINAL}.json").write_text("{}")
    before = contents(project / "build")
    mine = project / "mine"
    mine.mkdir()
    (mine / "good.spice").write_text(TREE.replace("trunk3", "good"))
    text, message = BAD[fault]
    (mine / "bad.spice").write_text(text)

    assert cli.main(["reduce", "--nets", str(mine)]) == 1
    err = capsys.readouterr().err
    assert "ulv-netdelay reduce: 1 of 2 net files refused and left out of build/netsets/mine/spef" in err
    assert err.count("bad.spice") == 1
    assert "good.spice" not in err
    assert re.search(message, err)

    own = project / "build" / "netsets" / "mine"
    assert set(contents(own / "spef")) == {Path(driver, name) for driver in ("inv_2", "buf_8")
                                          for name in ("good.spef", "good.v", f"{NOMINAL}/good_reduced.spef")}
    summary = json.loads((own / "nets" / f"reduced_{NOMINAL}.json").read_text())
    assert list(summary["nets"]) == ["good"]
    assert re.search(message, summary["refused"]["bad.spice"])
    assert {path: text for path, text in contents(project / "build").items()
            if path.parts[0] != "netsets"} == before


def test_every_file_refused_writes_nothing(project):
    mine = project / "mine"
    mine.mkdir()
    (mine / "bad.spice").write_text(BAD["no driver"][0])
    with pytest.raises(nets.ReduceError, match=r"every net of \S*mine is refused, so no \S+netsets/mine/spef is "
                                               r"written:\n  \S+bad.spice line 1"):
        nets.reduce_nets(nets.own_set(mine))
    assert not (project / "build" / "netsets" / "mine" / "spef").exists()


def test_subcircuit_not_named_after_its_file_is_refused(project):
    mine = project / "mine"
    mine.mkdir()
    (mine / "good.spice").write_text(TREE.replace("trunk3", "good"))
    (mine / "other.spice").write_text("* a comment\n" + TREE.replace("trunk3", "good"))
    summaries = nets.reduce_nets(nets.own_set(mine))
    assert summaries[NOMINAL]["refused"] == {
        "other.spice": f"{mine / 'other.spice'} line 3: subcircuit good is not named after its file; name it other "
                       f"or rename the file"}


def test_drawn_set_still_stops_on_a_bad_net(project):
    folder = project / "nets"
    folder.mkdir()
    (folder / "good.spice").write_text(TREE.replace("trunk3", "good"))
    (folder / "bad.spice").write_text(BAD["no driver"][0])
    with pytest.raises(nets.ReduceError, match="net bad failed"):
        nets.reduce_nets(folder, [NOMINAL])


def test_outputs_of_a_set_stand_in_its_own_folder(project):
    mine = project / "mine"
    mine.mkdir()
    shutil.copy(CASES / "nets" / "met2_500_fo1.spice", mine)
    own = nets.own_set(mine)
    base = project / "build" / "netsets" / "mine"
    assert nets.spef_folder(own) == base / "spef"
    assert nets.summary_path(NOMINAL, own) == base / "nets" / f"reduced_{NOMINAL}.json"
    assert nets.subcircuit_folder(NOMINAL, own) == base / "nets" / NOMINAL
    assert driver.result_path(NOMINAL, own) == base / "drivers" / f"{NOMINAL}.json"
    assert wireshare.result_path(NOMINAL, nets=own) == base / "wireshare" / f"{NOMINAL}.json"
    assert nets.spef_folder() == project / "build" / "spef"
    assert wireshare.result_path(NOMINAL) == project / "build" / "wireshare" / f"{NOMINAL}.json"

    # a sweep trunk's name means nothing in a set of one's own: every net is a stage net
    assert [path.stem for path in nets.net_paths(own)] == ["met2_500_fo1"]
    with pytest.raises(FileNotFoundError, match="no net netlist"):
        nets.net_paths(mine)
    with pytest.raises(ValueError, match="length sweep needs the drawn fan-out-1 trunks"):
        nets.sweep_paths("met2", own)


def test_missing_folder_is_refused(project, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["check", "stages", "--nets", str(project / "absent")])
    assert stop.value.code == 2
    assert f"net folder {project / 'absent'} not found" in capsys.readouterr().err


def test_wireshare_of_a_set_has_no_length_crossings(project, monkeypatch):
    mine = project / "mine"
    mine.mkdir()
    own = nets.own_set(mine)
    taken = []
    monkeypatch.setattr(wireshare, "run_corner", lambda corner_name, pairs, layers, every_net, nets:
                        taken.append((layers, every_net, nets)))
    wireshare.build_wireshare([NOMINAL], nets=own)
    assert taken == [((), True, own)]
    with pytest.raises(wireshare.WireShareError, match="leave out --nets or --sample"):
        wireshare.build_wireshare([NOMINAL], sample=True, nets=own)

    share = {"value": 0.2, "resolution": 1e-5}
    row = {"dfull": 1e-10, "wire_delay": {"value": 1e-11, "resolution": 1e-14}, "wire_share": share,
           "resistive_share": share}
    text = wireshare.format_summary({"corner": NOMINAL, "slew": 1e-10, "records": {"inv_2/rise/x": {"sinks": {
        "snk1": row}}}, "crossings": {}, "model_crossings": {}, "no_sweep": wireshare.NO_SWEEP})
    assert text.splitlines()[-1] == ("  no length crossings: the length crossings need the drawn fan-out-1 trunks of "
                                     "several lengths on a layer, which a set of one's own does not hold; run "
                                     "wireshare without --nets for them")


def test_sink_past_nine_reads_and_names_its_nodes(tmp_path):
    ports = " ".join(f"SNK{index}" for index in range(1, 12))
    lines = [f".subckt wide DRV {ports}"]
    lines += [f"R{index} DRV SNK{index} {10 * index}" for index in range(1, 12)]
    lines += [f"C{index} SNK{index} 0 1f" for index in range(1, 12)]
    path = tmp_path / "wide.spice"
    path.write_text("\n".join(lines + [".ends"]) + "\n")
    net = read_net(path)
    assert net.sinks[-1] == "SNK11"
    _, nodes, sinks = nets.port_nodes(path, "p")
    assert nodes[-1] == "s11_p" and sinks[-1] == "snk11"
    path.write_text(path.read_text().replace("SNK11", "SNK12"))
    with pytest.raises(NetError, match=r"wide.spice line 1: ports DRV SNK1 .* are not DRV and SNK1 to SNK11"):
        read_net(path)


def test_net_of_plain_resistors_needs_no_kit_values():
    assert netlayout.resistor_values(RC / "trunk3.spice", 25.0) == {}


def test_nets_of_the_projects_own_reduce_and_match_a_hand_elmore(project):
    """The three nets of tests/cases/usernets, written by hand and never drawn, go through reduce --nets.

    Hand Elmore of line_fo2 at SNK2 with the fixture's 4.7 fF at each sink: ten 250 ohm sections, the k-th seeing
    15 fF at each of the 11 - k nodes past it, 4.7 fF at SNK2 and, for k up to 5, the 1 fF stub and its 4.7 fF:
    250 * (15 fF * 55 + 10 * 4.7 fF + 5 * 5.7 fF) = 225.125 ps.
    """
    summaries = nets.reduce_nets(nets.own_set(CASES / "usernets"))
    summary = summaries[NOMINAL]
    assert sorted(summary["nets"]) == ["comb_fo6", "htree_fo4", "line_fo2"]
    assert summary["misses"] == {} and not summary.get("refused")
    line = summary["nets"]["line_fo2"]
    assert line["resistance"] == pytest.approx(2520.0)
    assert line["wire_capacitance"] == pytest.approx(151e-15)
    assert line["elmore"]["SNK2"] == pytest.approx(225.125e-12, rel=1e-6)
    assert line["elmore"]["SNK1"] < line["elmore"]["SNK2"]
    own = project / "build" / "netsets" / "usernets" / "spef"
    assert {path.name for path in (own / "inv_2" / NOMINAL).iterdir()} == {
        f"{name}_reduced.spef" for name in ("comb_fo6", "htree_fo4", "line_fo2")}
