import os

import pytest

from ulv_netdelay.cache import deck_key


def deck(netlist):
    return f"* load\n.include {netlist}\nvin in 0 1.8\n.end\n"


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "load.spice"
    path.write_text(".subckt load y\ncload y 0 2f\n.ends\n")
    return path


def test_same_text_same_key(netlist, tmp_path):
    assert deck_key(deck(netlist), tmp_path, "") == deck_key(deck(netlist), tmp_path, "")


def test_included_edit_changes_key(netlist, tmp_path):
    first = deck_key(deck(netlist), tmp_path, "")
    netlist.write_text(".subckt load y\ncload y 0 3f\n.ends\n")
    assert deck_key(deck(netlist), tmp_path, "") != first


def test_included_edit_within_one_clock_tick_changes_key(netlist, tmp_path):
    stamp = netlist.stat()
    first = deck_key(deck(netlist), tmp_path, "")

    # a coarse file system clock gives the edit the old mtime
    netlist.write_text(".subckt load y\ncload y 0 3f\n.ends\n")
    os.utime(netlist, ns=(stamp.st_atime_ns, stamp.st_mtime_ns))
    assert deck_key(deck(netlist), tmp_path, "") != first


CLEAN = """* a cell
.subckt cell a y vdd
m1 y a vdd vdd pmos w=1 l=0.15
+ ad=0.1
.model sw sw vt=0.9
.ends
"""


@pytest.mark.parametrize("text, line", [
    (CLEAN + ".control\nshell touch /tmp/ulv_hacked\n.endc\n", 7),
    (CLEAN.replace(".ends", "shell touch /tmp/ulv_hacked\n.ends"), 6),
    (CLEAN.replace(".ends", ".exec echo hi\n.ends"), 6),
    (CLEAN + ".include other.spice\n", 7),
    (CLEAN.replace(".ends\n", ""), 2),
], ids=["control block", "shell", "exec", "include outside", "unclosed"])
def test_netlist_with_commands_is_refused(tmp_path, text, line):
    from ulv_netdelay.cache import NetlistError

    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(NetlistError, match=f"{path} line {line}:"):
        deck_key(deck(path), tmp_path, "")


def test_clean_netlist_passes(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(CLEAN)
    assert deck_key(deck(path), tmp_path, "")


def test_corrupt_cache_entry_is_moved_aside(tmp_path, capsys):
    from ulv_netdelay.cache import Cache

    cache = Cache(tmp_path)
    key = "ab" + "0" * 62
    cache.put(key, {"p1": [1.0], "_stats": {}})
    assert cache.get(key) == {"p1": [1.0], "_stats": {}}
    entry = tmp_path / "ab" / f"{key}.json"
    entry.write_text(entry.read_text()[:5])
    assert cache.get(key) is None
    assert not entry.exists() and entry.with_suffix(".unreadable").is_file()
    assert str(entry) in capsys.readouterr().err
