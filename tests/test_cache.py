import json
import os
import shutil
import subprocess

import pytest

from ulv_netdelay import cache
from ulv_netdelay.cache import Cache, CacheError, NetlistError, deck_key
from ulv_netdelay.runner import SPICEINIT, _worker_folder, build_dir, simulate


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


# the text that ngspice reads
NEWLINES = ["\v", "\f", "\x1c", "\x1d", "\x1e", "\x85", "\u2028", "\u2029"]


@pytest.mark.parametrize("separator", NEWLINES + ["\r"], ids=[repr(value) for value in NEWLINES + ["\r"]])
def test_line_break_that_ngspice_does_not_take_changes_the_key(tmp_path, separator):
    path = tmp_path / "load.spice"
    path.write_text(".subckt load y\n* note\ncload y 0 2f\n.ends\n")
    first = deck_key(deck(path), tmp_path, "")

    # ngspice reads the element as part of the comment
    path.write_bytes(f".subckt load y\n* note{separator}cload y 0 2f\n.ends\n".encode())
    assert deck_key(deck(path), tmp_path, "") != first
    assert deck_key(deck(path).replace("vin in", f"*{separator}vin in"), tmp_path, "") != deck_key(deck(path),
                                                                                                   tmp_path, "")


def test_bytes_that_are_not_text_stay_apart(tmp_path):
    path = tmp_path / "load.spice"
    path.write_bytes(b".subckt load y\n* \xff\ncload y 0 2f\n.ends\n")
    first = deck_key(deck(path), tmp_path, "")
    path.write_bytes(b".subckt load y\n* \xfe\ncload y 0 2f\n.ends\n")
    assert deck_key(deck(path), tmp_path, "") != first


DIVIDER = "* divider\nvdd vdd 0 1\nrtop vdd out 1k\n{bottom}\n.control\nop\necho \"ulv vout $&v(out)\"\n.endc\n.end\n"


def ngspice_vout(folder, text):
    deck_path = folder / "divider.sp"
    deck_path.write_bytes(text.encode())
    log = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL, check=True).stdout
    return float(next(line for line in log.splitlines() if line.startswith("ulv vout")).split()[2])


def test_carriage_returns_are_dropped_as_ngspice_drops_them(tmp_path):
    plain = DIVIDER.format(bottom="rbottom out 0 1k")
    carried = DIVIDER.replace("\n", "\r\n").format(bottom="rbottom out 0 1\rk")
    assert deck_key(carried, tmp_path, "") == deck_key(plain, tmp_path, "")
    assert ngspice_vout(tmp_path, carried) == ngspice_vout(tmp_path, plain) == pytest.approx(0.5)


def test_form_feed_is_no_line_break_for_ngspice(tmp_path):
    plain = DIVIDER.format(bottom="* bottom\nrbottom out 0 1k")
    fed = DIVIDER.format(bottom="* bottom\frbottom out 0 1k")
    assert deck_key(fed, tmp_path, "") != deck_key(plain, tmp_path, "")
    assert ngspice_vout(tmp_path, plain) == pytest.approx(0.5)
    assert ngspice_vout(tmp_path, fed) == pytest.approx(1.0)


def test_file_name_counts_by_its_content(tmp_path):
    """The one change the key makes: a file that ngspice reads stands for the digest of its content."""
    one, two = tmp_path / "one.spice", tmp_path / "two.spice"
    for path in (one, two):
        path.write_text(".subckt load y\ncload y 0 2f\n.ends\n")
    assert deck_key(deck(one), tmp_path, "") == deck_key(deck(two), tmp_path, "")
    two.write_text(".subckt load y\ncload y 0 3f\n.ends\n")
    assert deck_key(deck(one), tmp_path, "") != deck_key(deck(two), tmp_path, "")


@pytest.fixture
def kit_root(tmp_path, monkeypatch):
    root = tmp_path / "pdk"
    (root / "sky130A" / "models" / "deep").mkdir(parents=True)
    (root / "sky130A" / "models" / "top.spice").write_text(".param sw_vth0 = 0.0\n.include 'deep/device.spice'\n")
    (root / "sky130A" / "models" / "deep" / "device.spice").write_text(".model nfet nmos vth0={0.49+sw_vth0}\n")
    monkeypatch.setenv("PDK_ROOT", str(root))
    return root


@pytest.mark.parametrize("line", [
    ".include {path}", ".INCLUDE {path}", ".inc {path}", ".incl {path}", "  .include '{path}'", '\t.include "{path}"',
    ".include {path} $ comment", "\r.include {path}\r", ".lib {path} tt", ".LIB '{path}' tt", "\ufeff.include {path}",
], ids=["include", "upper case", "inc", "incl", "quoted", "double quoted", "comment", "carriage returns", "lib",
        "lib quoted", "byte order mark"])
def test_every_line_that_reads_a_file_follows_it(kit_root, line):
    top = kit_root / "sky130A" / "models" / "top.spice"
    text = f"* models\n{line.format(path=top)}\n.end\n"
    first = deck_key(text, kit_root, "")
    (kit_root / "sky130A" / "models" / "deep" / "device.spice").write_text(".model nfet nmos vth0={0.5+sw_vth0}\n")
    cache._kit_digest.cache_clear()
    assert deck_key(text, kit_root, "") != first


def test_section_line_is_no_file(tmp_path):
    assert deck_key("* lib\n.lib tt\n.param a=1\n.endl tt\n.end\n", tmp_path, "")


def test_missing_included_file_fails(tmp_path):
    with pytest.raises(CacheError, match=f"included file missing: {tmp_path / 'none.spice'}"):
        deck_key(deck(tmp_path / "none.spice"), tmp_path, "")


def test_kit_reached_through_links_is_the_kit(kit_root, tmp_path, monkeypatch):
    text = f"* models\n.include {kit_root / 'sky130A' / 'models' / 'top.spice'}\n.end\n"
    first = deck_key(text, tmp_path, "")
    linked = tmp_path / "linked"
    subprocess.run(["cp", "-rs", str(kit_root), str(linked)], check=True)
    assert (linked / "sky130A" / "models" / "top.spice").is_symlink()
    monkeypatch.setenv("PDK_ROOT", str(linked))
    assert deck_key(text.replace(str(kit_root), str(linked)), tmp_path, "") == first


def test_project_file_outside_the_kit_is_still_checked(kit_root, tmp_path):
    path = tmp_path / "project" / "params.spice"
    path.parent.mkdir()
    shutil.copy(kit_root / "sky130A" / "models" / "top.spice", path)
    with pytest.raises(NetlistError, match=f"{path} line 1: '.param sw_vth0 = 0.0' is not part of a subcircuit"):
        deck_key(deck(path), tmp_path, "")


# cache entries
RESULTS = {"p1": [3.1e-11, 1.2e-11], "p2": [4.0e-11, 2.5e-11], "_stats": {"cpu": 1.0}}


@pytest.mark.parametrize("change", [
    lambda results: results["p1"].__setitem__(0, float("nan")),
    lambda results: results["p1"].__setitem__(0, -50e-12),
    lambda results: results["p2"].__setitem__(1, float("inf")),
    lambda results: results.pop("p2"),
    lambda results: results.update(p3=[1e-11]),
], ids=["nan", "negative", "infinite", "key dropped", "key added"])
def test_edited_cache_entry_is_named_and_run_again(tmp_path, capsys, change):
    cache_store = Cache(tmp_path)
    key = "cd" + "1" * 62
    cache_store.put(key, RESULTS)
    assert cache_store.get(key) == RESULTS
    entry = tmp_path / "cd" / f"{key}.json"
    stored = json.loads(entry.read_text())
    change(stored["results"])
    entry.write_text(json.dumps(stored))
    assert cache_store.get(key) is None
    assert not entry.exists() and entry.with_suffix(".unreadable").is_file()
    assert f"cache: {entry} unreadable (edited, its content does not match its digest)" in capsys.readouterr().err


@pytest.mark.parametrize("text", [json.dumps(RESULTS), json.dumps({"sha256": "0" * 64}),
                                  json.dumps({"sha256": "0" * 64, "results": [], "extra": 1})],
                         ids=["entry without digest", "no results", "extra field"])
def test_cache_entry_of_another_shape_is_run_again(tmp_path, capsys, text):
    cache_store = Cache(tmp_path)
    key = "cd" + "2" * 62
    entry = tmp_path / "cd" / f"{key}.json"
    entry.parent.mkdir()
    entry.write_text(text)
    assert cache_store.get(key) is None
    assert f"cache: {entry} unreadable (not a result record)" in capsys.readouterr().err


def test_edited_result_runs_the_deck_again(capsys):
    text = DIVIDER.format(bottom="rbottom out 0 3k")
    first = simulate(text, expect=["vout"])
    entry = Cache(build_dir() / "cache")._path(deck_key(text, _worker_folder(), SPICEINIT))
    stored = json.loads(entry.read_text())
    stored["results"]["vout"] = [float("nan")]
    entry.write_text(json.dumps(stored))
    again = simulate(text, expect=["vout"])
    assert again["vout"] == first["vout"] == [pytest.approx(0.75)] and again["_stats"].get("fresh")
    assert f"cache: {entry} unreadable (edited" in capsys.readouterr().err
