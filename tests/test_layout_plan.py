"""Layout script's reading of the circuits"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("da_core_layout", ROOT / "layout/da_core.py")
layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(layout)

CELL = """* Cascode gain cell
.subckt da_cell g d vg2 vss
XM2 d gate2m x vss sg13_lv_nmos w=160u l=0.13u ng=80
XRs s vss vss rppd w=60u l=1u
XM1 x g s vss sg13_lv_nmos w=80u l=0.13u ng=80
XCs s vss cap_cmim w=38u l=38u
XRgx vg2 gate2 vss rsil w=2u l=15u
XCl gate2 vss cap_cmim w=36u l=36u
XRgd gate2 gate2m vss rsil w=4u l=1u
.ends da_cell
"""


def read(tmp_path, text):
    (tmp_path / "cell.sp").write_text(text)
    return layout.read_circuits(tmp_path)["da_cell"]


def test_values_take_spice_suffixes():
    assert layout.number("66u") == pytest.approx(66e-6)
    assert layout.number("1.5meg") == pytest.approx(1.5e6)
    assert layout.number("20f") == pytest.approx(20e-15)
    with pytest.raises(layout.LayoutError):
        layout.number("wide")


def test_roles_follow_the_nets_not_the_order(tmp_path):
    plan = layout.CellPlan(*read(tmp_path, CELL))
    print("layout plan: M1", plan.m1, "M2", plan.m2)
    assert plan.m1.name == "XM1" and plan.m2.name == "XM2"
    assert plan.source == "s" and plan.degeneration.name == "XRs" and plan.source_cap.name == "XCs"
    assert plan.gate2 == "gate2" and plan.stopper.name == "XRgd" and plan.local_bypass.name == "XCl"
    assert plan.local_net == "gate2"
    assert plan.m1.um("w") == 80.0


def test_cell_without_degeneration_draws_source_on_vss(tmp_path):
    text = CELL.replace("XM1 x g s vss", "XM1 x g vss vss")
    text = "\n".join(line for line in text.splitlines() if not line.startswith(("XRs", "XCs")))
    plan = layout.CellPlan(*read(tmp_path, text))
    assert plan.source == "vss" and plan.degeneration is None and plan.source_cap is None


def test_bypass_ahead_of_rgx_is_drawn_on_vg2(tmp_path):
    plan = layout.CellPlan(*read(tmp_path, CELL.replace("XCl gate2 vss", "XCl vg2 vss")))
    print("layout plan: local bypass", plan.local_bypass, "on", plan.local_net)
    assert plan.local_bypass.name == "XCl" and plan.local_net == "vg2" and plan.gate2 == "gate2"


def test_capacitor_with_no_place_is_refused(tmp_path):
    # Across Rgx, on M1's drain, and a second bypass beside the first
    for extra in ("XCx gate2 vg2 cap_cmim w=10u l=10u", "XCx x vss cap_cmim w=10u l=10u",
                  "XCx vg2 vss cap_cmim w=10u l=10u"):
        text = CELL.replace(".ends", extra + "\n.ends")
        with pytest.raises(layout.LayoutError, match="no place|local bypass") as error:
            layout.CellPlan(*read(tmp_path, text))
        print("layout plan:", extra.split()[1:3], "refused:", error.value)


def test_missing_bypass_is_refused(tmp_path):
    text = "\n".join(line for line in CELL.splitlines() if not line.startswith("XCl"))
    with pytest.raises(layout.LayoutError, match="local bypass"):
        layout.CellPlan(*read(tmp_path, text))


def test_wire_load_is_refused(tmp_path):
    text = CELL.replace(".ends", "XCg g vss cparasitic c=6f\n.ends")
    with pytest.raises(layout.LayoutError, match="has no layout"):
        layout.CellPlan(*read(tmp_path, text))


def test_missing_damping_resistor_is_refused(tmp_path):
    text = "\n".join(line for line in CELL.splitlines() if not line.startswith("XRgx"))
    with pytest.raises(layout.LayoutError, match="Rgx"):
        layout.CellPlan(*read(tmp_path, text))


def test_ideal_element_is_read_as_ideal(tmp_path):
    text = CELL.replace(".ends", "R1 g vss 50\n.ends")
    elements = read(tmp_path, text)[1]
    assert [e.model for e in elements if e.name == "R1"] == ["ideal"]


def test_project_circuits_give_every_block(tmp_path):
    circuits = layout.read_circuits(ROOT / "circuits")
    cell = layout.CellPlan(*circuits["da_cell"])
    mirror = layout.MirrorPlan(*circuits["mirror_bias"])
    cascode = layout.CascodePlan(*circuits["cascode_bias"])
    termination = layout.TerminationPlan(*circuits["termination"])
    assert len(cascode.bypasses) == 4
    assert [d.nodes[0] for d in cascode.diodes][0] == "vg2"
    assert mirror.feed.nodes[1] == "gbias"
    assert termination.cap.model == "cap_cmim"
    assert cell.rgx.model == "rsil"
