import json

import pytest

from ulv_netdelay.report import closest_items, signoff_excess


def item(name, table, low, high):
    return {"name": f"sky130_fd_sc_hd__inv_2/tt_025C_1v80/{name}", "table_ps": table, "ngspice_ps": [low, high],
            "text": name}


def test_delay_against_the_slowest_state():
    share, error = signoff_excess(item("delay/A-Y/rise", 104.0, 90.0, 100.0))
    assert error == pytest.approx(4.0) and share == pytest.approx(0.8)


def test_slew_inside_its_range_is_no_excess():
    assert signoff_excess(item("slew/A-Y/rise", 95.0, 90.0, 100.0)) == (0.0, 0.0)
    share, error = signoff_excess(item("slew/A-Y/rise", 85.5, 90.0, 100.0))
    assert error == pytest.approx(-5.0) and share == pytest.approx(1.0)


def test_small_values_use_the_two_picoseconds():
    share, _ = signoff_excess(item("delay/A-Y/rise", 11.0, 9.0, 10.0))
    assert share == pytest.approx(0.5)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_closest_first_in_both_orders(tmp_path, order):
    items = [item("delay/A-Y/rise", 102.0, 90.0, 100.0), item("delay/A-Y/fall", 95.5, 90.0, 100.0),
             item("slew/A-Y/fall", 120.0, 90.0, 100.0)]
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"arcs": {"items": [items[index] for index in order]}}}))
    names = [name.split("/", 2)[2] for name, _, _, _ in closest_items(path, 2)]
    assert names == ["slew/A-Y/fall", "delay/A-Y/fall"]


def test_missing_report_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        closest_items(tmp_path / "report.json")


@pytest.mark.parametrize("text", ["{", '{"checks": {}}', '{"checks": {"arcs": {"items": [{"name": "a/b"}]}}}'])
def test_garbled_report_fails(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        closest_items(path)


def test_item_of_another_kind_fails():
    with pytest.raises(ValueError, match="neither"):
        signoff_excess(item("energy/A-Y/rise", 1.0, 1.0, 1.0))
