import os

import pytest

from ulv_netdelay.cache import deck_key


def deck(netlist):
    return f"* load\n.include {netlist}\nvin in 0 1.8\n.end\n"


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "load.spice"
    path.write_text("cload y 0 2f\n")
    return path


def test_same_text_same_key(netlist, tmp_path):
    assert deck_key(deck(netlist), tmp_path, "") == deck_key(deck(netlist), tmp_path, "")


def test_included_edit_changes_key(netlist, tmp_path):
    first = deck_key(deck(netlist), tmp_path, "")
    netlist.write_text("cload y 0 3f\n")
    assert deck_key(deck(netlist), tmp_path, "") != first


def test_included_edit_within_one_clock_tick_changes_key(netlist, tmp_path):
    stamp = netlist.stat()
    first = deck_key(deck(netlist), tmp_path, "")

    # a coarse file system clock gives the edit the old mtime
    netlist.write_text("cload y 0 3f\n")
    os.utime(netlist, ns=(stamp.st_atime_ns, stamp.st_mtime_ns))
    assert deck_key(deck(netlist), tmp_path, "") != first
