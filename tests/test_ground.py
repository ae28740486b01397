"""Ground network tests"""

import json
import math

import pytest

from ladder import ground
from ladder.errors import MeasurementError
from ladder.ground_bench import figures
from ladder.inductance import Bar, self_inductance

UM = 1e-6


def band_record(stitched=(49.0, 51.0), tv2_count=20, pins=(50.0,), returns=None):
    """A 100 um band of Metal1 to TopMetal1 under a 20 um TopMetal2 plane, with one return and its pin."""
    band = [{"layer": layer, "box": [0.0, 0.0, 100.0, 4.0]} for layer in
            ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")]
    cuts = [{"layer": "TopVia1", "box": [stitched[0], 0.0, stitched[1], 3.7], "count": 60},
            {"layer": "TopVia2", "box": [stitched[0], 0.0, stitched[1], 3.7], "count": tv2_count}]
    plane = [{"layer": "TopMetal2", "polygon": [[0.0, 0.0], [100.0, 0.0], [100.0, 20.0], [0.0, 20.0]]}]
    return {"cell": "test", "unit": "um", "extent": [0.0, 0.0, 100.0, 20.0], "band": band, "cuts": cuts,
            "plane": plane, "returns": returns or [{"name": "cell1.source", "x": [45.0, 55.0], "path": []}],
            "pins": [{"x": x, "y": 2.0, "layer": "TopMetal2", "band": True} for x in pins]}


def written(tmp_path, record):
    path = tmp_path / "ground.json"
    path.write_text(json.dumps(record))
    return path


# Geometry

def test_clipped_area_of_a_square_and_a_triangle():
    square = [[0.0, 0.0], [10.0, 0.0], [10.0, 4.0], [0.0, 4.0]]
    triangle = [[0.0, 0.0], [10.0, 0.0], [0.0, 10.0]]
    assert ground.clipped_area(square, 2.5, 7.5) == pytest.approx(20.0, rel=1e-12)
    assert ground.clipped_area(square, -5.0, 15.0) == pytest.approx(40.0, rel=1e-12)
    assert ground.clipped_area(square, 12.0, 15.0) == 0.0
    # the triangle's left half holds three quarters of its 50 um2
    assert ground.clipped_area(triangle, 0.0, 5.0) == pytest.approx(37.5, rel=1e-12)
    assert ground.clipped_area(triangle, 5.0, 10.0) == pytest.approx(12.5, rel=1e-12)


def test_band_widths_count_the_plane_as_its_mean_height():
    record = band_record()
    widths = ground.layer_widths(record, 10.0, 30.0)
    print(f"widths over 10 to 30 um: {widths}")
    assert widths["Metal1"] == pytest.approx(4.0)
    assert widths["TopMetal2"] == pytest.approx(20.0)


def test_bins_break_at_returns_and_pins_and_stay_under_the_limit():
    edges = ground.bin_edges(band_record())
    print(f"bin edges: {edges}")
    for mark in (45.0, 55.0, 49.0, 51.0):
        assert any(abs(edge - mark) < 1e-9 for edge in edges)
    assert max(b - a for a, b in zip(edges, edges[1:])) <= ground.BIN_UM + 1e-9


# Network against hand figures

def single_stitch(record):
    """Resistance and inductance of the one stitch of band_record, by hand from its counts and box."""
    network = ground.build_network(record)
    edges = ground.bin_edges(record)
    index = next(k for k, (a, b) in enumerate(zip(edges, edges[1:])) if a <= 50.0 < b)
    low, high = edges[index], edges[index + 1]
    assert (low, high) == (49.0, 51.0)
    counts = {"TopVia1": 60, "TopVia2": record["cuts"][1]["count"]}
    resistance = sum(ground.CUT[cut] / count for cut, count in counts.items())
    bar = Bar("stitch", "z", ground.HEIGHTS["Metal1"][0] * UM, ground.HEIGHTS["TopMetal2"][1] * UM,
              ((low * UM, high * UM), (0.0, 4.0 * UM)))
    return network, resistance, self_inductance(bar)


def test_return_reaches_the_plane_through_its_one_stitch():
    network, resistance, inductance = single_stitch(band_record())
    table = ground.budget(network, temp_c=ground.NOMINAL_C)
    row = table["ret_cell1_source"]
    print(f"one stitch: {row['plane_ohm'] * 1e3:.3f} mohm and {row['plane_ph']:.3f} pH to the plane, "
          f"hand {resistance * 1e3:.3f} mohm and {inductance * 1e12:.3f} pH")
    assert row["plane_ohm"] == pytest.approx(resistance + ground.TINY_OHM, rel=1e-3)
    assert row["plane_ph"] == pytest.approx(inductance * 1e12, rel=1e-3)


def test_half_the_topvia2_doubles_its_share_of_the_resistance():
    found, hand = {}, {}
    for count in (20, 10):
        network, resistance, _ = single_stitch(band_record(tv2_count=count))
        found[count] = ground.budget(network, temp_c=ground.NOMINAL_C)["ret_cell1_source"]["plane_ohm"]
        hand[count] = resistance
    print(f"TopVia2 20 -> 10: {found[20] * 1e3:.3f} -> {found[10] * 1e3:.3f} mohm, "
          f"hand {hand[20] * 1e3:.3f} -> {hand[10] * 1e3:.3f} mohm")
    assert found[10] - found[20] == pytest.approx(hand[10] - hand[20], rel=1e-3)
    assert hand[10] - hand[20] == pytest.approx(ground.CUT["TopVia2"] / 20, rel=1e-9)


def test_unstitched_return_goes_along_the_band_to_the_stitch():
    near = ground.budget(ground.build_network(band_record(stitched=(40.0, 60.0))))["ret_cell1_source"]
    far = ground.budget(ground.build_network(band_record(stitched=(80.0, 100.0))))["ret_cell1_source"]
    print(f"stitch under the return: {near['plane_ph']:.2f} pH, 40 um away: {far['plane_ph']:.2f} pH")
    assert far["plane_ph"] > 2 * near["plane_ph"]
    assert far["plane_ohm"] > near["plane_ohm"]


def test_network_text_has_every_port_and_a_branch_for_each_element():
    network = ground.build_network(band_record())
    text = ground.subcircuit(network, "test_ground", "tests/test_ground.py")
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == ["ret_cell1_source", "vss"]
    assert text.count("\nL") == sum(1 for branch in network.branches if branch[4])
    assert text.splitlines()[0].startswith("* Generated by tests/test_ground.py")


# Broken records

@pytest.mark.parametrize("damage, message", [
    (lambda r: r.pop("band"), "no band"),
    (lambda r: r.update(unit="mm"), "unit is 'mm'"),
    (lambda r: r["band"][0].update(layer="Metal9"), "unknown layer"),
    (lambda r: r["cuts"][0].update(count=0), "has no count"),
    (lambda r: r["pins"][0].update(band=False), "no vss pin on the band"),
    (lambda r: r["returns"].append(dict(r["returns"][0])), "no name of its own"),
    (lambda r: r["returns"][0].update(path=[{"layers": ["Metal3"], "box": [0, 0, 1, 1], "direction": "x",
                                             "to": "lower"}]), "along 'x'"),
])
def test_damaged_record_fails(tmp_path, damage, message):
    record = band_record()
    damage(record)
    with pytest.raises(MeasurementError, match=message) as error:
        ground.read_ground(written(tmp_path, record))
    print(f"damaged record: {error.value}")


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        ground.read_ground(tmp_path / "none.json")
    path = tmp_path / "garbled.json"
    path.write_text('{"cell": "test", "band": [')
    with pytest.raises(MeasurementError, match="not a ground record"):
        ground.read_ground(path)


# Worst figures

def row(plane_ph, plane_ohm, pin_ph):
    return {"plane_ph": plane_ph, "plane_ohm": plane_ohm, "pin_ph": pin_ph, "pin_ohm": 0.0}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_figures_picked_in_either_order(order):
    table = dict(list({
        "ret_cell1_source": row(2.0, 0.05, 3.0),
        "ret_cell2_source": row(4.5, 0.02, 2.0),
        "ret_cell1_local": row(9.0, 0.3, 12.0),
        "ret_port_gin": row(30.0, 0.7, 50.0),
    }.items())[::order])
    worst = figures(table)
    print(f"order {order}: {worst}")
    assert worst == {"source_plane_ph": 4.5, "source_plane_ohm": 0.05, "return_pin_ph": 12.0,
                     "port_substrate_pin_ph": 50.0}


def test_table_without_source_returns_fails():
    with pytest.raises(MeasurementError, match="no source returns"):
        figures({"ret_cell1_local": row(9.0, 0.3, 12.0)})


def test_coupled_bars_keep_the_inductance_matrix_positive():
    network = ground.build_network(band_record())
    couplings = {(a, b): k for a, b, k in network.couplings}
    assert all(0 < abs(k) < 1 for k in couplings.values())
    assert math.isfinite(sum(branch[3] for branch in network.branches))


def test_budget_is_taken_hot():
    network = ground.build_network(band_record())
    cold = ground.budget(network, temp_c=ground.NOMINAL_C)["ret_cell1_source"]["plane_ohm"]
    hot = ground.budget(network)["ret_cell1_source"]["plane_ohm"]
    print(f"source return at 27 C {cold * 1e3:.3f} mohm, at 85 C {hot * 1e3:.3f} mohm")
    assert hot / cold == pytest.approx(1 + ground.TC1 * (ground.BUDGET_C - ground.NOMINAL_C), rel=1e-3)


def test_substrate_under_two_plates_is_the_kits_rfcmim_network_in_parallel():
    # the kit's cap_rfcmim gives 82.2 fF and 495.7 ohm under one 57.7 um square plate
    resistance, capacitance = ground.substrate([{"w": 57.7, "l": 57.7}] * 2)
    print(f"two 57.7 um plates: {resistance:.1f} ohm, {capacitance * 1e15:.1f} fF")
    assert capacitance == pytest.approx(2 * 82.22e-15, rel=1e-3)
    assert resistance == pytest.approx(495.71 / 2, rel=1e-3)


def test_substrate_return_is_written_and_its_metal_path_is_judged():
    returns = [{"name": "cell1.source", "x": [45.0, 55.0], "path": []},
               {"name": "port.gin", "x": [20.0, 30.0], "path": [], "substrate": [{"w": 57.7, "l": 57.7}]}]
    network = ground.build_network(band_record(returns=returns))
    text = ground.subcircuit(network, "test_ground", "tests/test_ground.py")
    assert "Rret_port_gin_sub ret_port_gin ret_port_gin_tie" in text
    assert "Cret_port_gin_sub ret_port_gin ret_port_gin_tie" in text
    assert network.metal_node("ret_port_gin") == "ret_port_gin_tie"
    table = ground.budget(network)
    assert table["ret_port_gin"]["pin_ph"] > 0
