"""Split-ground netlist tests"""

import importlib.util
from pathlib import Path

import pytest

from ladder.errors import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("split_ground", ROOT / "scripts/split_ground.py")
split_ground = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(split_ground)

ROLES = ("source", "local", "substrate", "vg2")


def record():
    returns = [{"name": f"cell{k}.{role}", "x": [100.0 * k, 100.0 * k + 50.0], "path": []}
               for k in range(1, 5) for role in ROLES]
    returns.append({"name": "term.gend", "x": [600.0, 700.0], "path": []})
    return {"returns": returns}


def netlist(extra=()):
    lines = [".subckt da_core g1 g2 g3 g4 d1 d2 d3 d4 gend vg2 vss"]
    for k in range(1, 5):
        lines += [
            f"x{k}.xm2 d{k} x{k}.gate2m x{k}.x vss sg13_lv_nmos w=0.00016 l=0.13u ng=80",
            f"X{k}0 x{k}.gate2 x{k}.gate2m vss rsil l=5u w=2u",
            f"X{k}1 vg2 x{k}.gate2 vss rsil l=15u w=2u",
            f"X{k}2 x{k}.s vss vss rppd l=1u w=60u b=0",
            f"X{k}3 x{k}.s vss cap_cmim l=40u w=40u",
            f"X{k}4 x{k}.gate2 vss cap_cmim l=27.8u w=46.62u",
            f"X{k}5 vg2 vss cap_cmim l=30u w=30u",
            f"Cw{k} g{k} vss 1e-15",
        ]
    lines += ["Cw9 gend vss 2e-15", "Cw10 net_250_5_4_43 vss 3e-15", *extra, ".ends da_core"]
    return "\n".join(lines) + "\n"


def split(tmp_path, text):
    path = tmp_path / "da_core_merged.spice"
    path.write_text(text)
    return split_ground.split(path, record())


def line_of(text, name):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


def test_each_vss_terminal_lands_on_its_return(tmp_path):
    text, moved = split(tmp_path, netlist())
    print(f"moved {moved} devices")
    assert line_of(text, "X22")[2:4] == ["ret_cell2_source", "ret_cell2_source"]
    assert line_of(text, "X33")[2] == "ret_cell3_source"
    assert line_of(text, "X44")[2] == "ret_cell4_local"
    assert line_of(text, "x1.xm2")[4] == "ret_cell1_substrate"
    assert line_of(text, "Cw9")[2] == "ret_term_gend"
    # Magic's name for an unlabelled net gives its place: x = 250 um lies in cell 2's span
    assert line_of(text, "Cw10")[2].startswith("ret_cell2_")
    # the vg2 bypasses go to the cells' returns in turn, and Rgx's substrate to its own cell
    assert [line_of(text, f"X{k}5")[2] for k in range(1, 5)] == [f"ret_cell{k}_vg2" for k in range(1, 5)]
    assert line_of(text, "X31")[3] == "ret_cell3_substrate"
    body = text[text.index(".subckt da_core_split "):text.index(".ends da_core_split\n")]
    assert "vss" not in body.split()


def test_wired_form_puts_a_strap_before_each_gate_resistor(tmp_path):
    text, _ = split(tmp_path, netlist())
    wired = text[text.index(".subckt da_core_split_wired"):text.index(".ends da_core_split_wired")]
    for k in range(1, 5):
        assert f"Lgate_x{k} x{k}.gate2 x{k}.gate2_strap {{lgate}}" in wired
        assert f"X{k}0 x{k}.gate2_strap x{k}.gate2m" in wired
        assert f"Lvg2_x{k} vg2 x{k}.vg2_wire {{lvg2}}" in wired
        assert f"X{k}1 x{k}.vg2_wire x{k}.gate2" in wired


def test_wired_form_finds_an_unlabelled_bypass_node_by_its_resistors(tmp_path):
    # with the local bypass moved onto vg2, no label reaches M2's bypass node and Magic names it by its place
    text, _ = split(tmp_path, netlist().replace("x2.gate2 ", "net_214_18_17_68 "))
    wired = text[text.index(".subckt da_core_split_wired"):text.index(".ends da_core_split_wired")]
    assert "Lgate_x2 net_214_18_17_68 x2.gate2_strap {lgate}" in wired
    assert "X20 x2.gate2_strap x2.gate2m" in wired
    assert "Lvg2_x2 vg2 x2.vg2_wire {lvg2}" in wired
    assert "X21 x2.vg2_wire net_214_18_17_68" in wired
    # Rgx's substrate goes to a return of the cell that its unlabelled end lies in
    assert line_of(text, "X21")[3].startswith("ret_cell2_")


def test_local_bypass_on_vg2_stays_on_its_local_return(tmp_path):
    # the layout draws Cl beside M2's gate whichever net it is on, so a capacitor on vg2 of its area
    # lands on the local return, and the 30 um bypasses still on the vg2 returns
    text = netlist()
    for k in range(1, 5):
        text = text.replace(f"X{k}4 x{k}.gate2 vss cap_cmim", f"X{k}4 vg2 vss cap_cmim")
    text, _ = split(tmp_path, text)
    assert [line_of(text, f"X{k}4")[1:3] for k in range(1, 5)] == [["vg2", f"ret_cell{k}_local"] for k in range(1, 5)]
    assert [line_of(text, f"X{k}5")[2] for k in range(1, 5)] == [f"ret_cell{k}_vg2" for k in range(1, 5)]


def test_more_vg2_bypasses_than_cells_fail(tmp_path):
    with pytest.raises(MeasurementError, match="more vg2 bypasses on vg2 than cells"):
        split(tmp_path, netlist(extra=["X99 vg2 vss cap_cmim l=30u w=30u"]))


def test_net_of_no_block_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no block owns the net stray"):
        split(tmp_path, netlist(extra=["Cw11 stray vss 1e-15"]))


def test_wired_form_without_four_gate_resistors_fails(tmp_path):
    text = netlist().replace("X30 x3.gate2 x3.gate2m", "X30 x3.gate2 x3.other")
    with pytest.raises(MeasurementError, match="3 M2 gate resistors"):
        split(tmp_path, text)


def test_netlist_without_core_fails(tmp_path):
    with pytest.raises(MeasurementError, match="expected one .subckt da_core"):
        split(tmp_path, "* nothing\n")


def test_grounded_forms_join_both_ends_or_keep_them_apart(tmp_path):
    text, _ = split(tmp_path, netlist())
    returns = " ".join(split_ground.port_name(entry["name"]) for entry in record()["returns"])
    blocks = {}
    for name in ("da_core_grounded", "da_core_grounded_wired", "da_core_grounded_ends"):
        start = text.index(f".subckt {name} ")
        blocks[name] = text[start:text.index(f".ends {name}\n", start)].splitlines()
        print(f"{name}: {blocks[name][0]}")
    ports = "g1 g2 g3 g4 d1 d2 d3 d4 gend vg2"
    assert blocks["da_core_grounded"][0] == f".subckt da_core_grounded {ports} vss"
    assert blocks["da_core_grounded_ends"][0] == f".subckt da_core_grounded_ends {ports} vss_in vss_out"
    for name, ends in (("da_core_grounded", "vss vss"), ("da_core_grounded_wired", "vss vss"),
                       ("da_core_grounded_ends", "vss_in vss_out")):
        assert f"Xground {returns} {ends} da_core_ground" in blocks[name]
