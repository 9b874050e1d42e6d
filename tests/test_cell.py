from pathlib import Path

import gdstk
import pytest

from samplechain.kit import LAYERS
from samplechain.layout import cell

CASES = Path(__file__).resolve().parent / "cases"


def write(tmp_path, body, ports="A B VDD VSS"):
    path = tmp_path / "cell.spice"
    path.write_text(f".subckt c {ports}\n{body}\n.ends c\n")
    return path


def test_follower_is_drawn_with_every_port_labelled(tmp_path):
    ports, instances = cell.read_subckt(CASES / "follower.spice", "follower")
    library = cell.draw_cell(ports, instances, "follower")
    out = tmp_path / "follower.gds"
    library.write_gds(out)
    top = gdstk.read_gds(out).top_level()
    assert [c.name for c in top] == ["follower"]
    texts = {label.text for label in top[0].labels}
    assert texts == set(ports)
    layers = {(label.layer, label.texttype) for label in top[0].labels}
    assert layers <= {LAYERS["met3.label"], LAYERS["met1.label"]}


def test_current_order_puts_the_output_path_first():
    ports, instances = cell.read_subckt(CASES / "follower.spice", "follower")
    order = [i.name for i in cell._current_order(instances, ports)]
    # XM1, XM2 and XM4 have a drain or source on a port other than a supply, XM3 sits under XM2
    assert order == ["XM1", "XM2", "XM4", "XM3"]
    reverse = [i.name for i in cell._current_order(list(reversed(instances)), ports)]
    assert reverse == ["XM4", "XM2", "XM1", "XM3"]


@pytest.mark.parametrize("body, message", [
    ("XM1 A B VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1", "takes 4 nets"),
    ("XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1", "not allowed"),
    ("XM1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1", "has no l"),
    ("XM1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1u l=1", "not a plain number"),
    ("M1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1", "cannot read line"),
    ("XM1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1.5", "whole number"),
])
def test_garbled_netlist_refused(tmp_path, body, message):
    with pytest.raises(ValueError, match=message):
        cell.read_subckt(write(tmp_path, body), "c")


def test_missing_netlist_and_subckt_refused(tmp_path):
    with pytest.raises(ValueError, match="no such netlist"):
        cell.read_subckt(tmp_path / "absent.spice", "c")
    with pytest.raises(ValueError, match="no subckt other"):
        cell.read_subckt(write(tmp_path, "XM1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1"), "other")


def test_multiplier_refused(tmp_path):
    ports, instances = cell.read_subckt(write(tmp_path, "XM1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 m=2"), "c")
    with pytest.raises(ValueError, match="m=2"):
        cell.draw_cell(ports, instances, "c")


def test_main_fails_with_status_2(tmp_path, capsys):
    assert cell.main([str(tmp_path / "absent.spice"), "c", str(tmp_path / "c.gds")]) == 2
    assert "no such netlist" in capsys.readouterr().err


def column(x0, x1):
    return cell.Column("n", x0, x1, 0.0, True)


def test_free_x_clears_every_column_in_any_order():
    own = [column(0.0, 0.3), column(2.0, 2.3)]
    others = [column(0.2, 0.5), column(2.6, 2.9)]
    for listed in (others, list(reversed(others))):
        x = cell._free_x(own, listed, 0.0)
        assert x > 0
        moved = [column(c.x0 + x, c.x1 + x) for c in own]
        assert not any(a.clashes(b) for a in moved for b in listed)
        # the least shift but one grid step of margin: two steps less clashes
        back = [column(c.x0 + x - 0.01, c.x1 + x - 0.01) for c in own]
        assert any(a.clashes(b) for a in back for b in listed)
