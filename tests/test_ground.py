"""Ground network tests"""

import json
import math
import shutil
import subprocess

import pytest
from scipy.constants import mu_0

from ladder import ground
from ladder.errors import MeasurementError
from ladder.ground_bench import figures
from ladder.inductance import Bar, mutual_inductance, self_inductance

UM = 1e-6


LOWER_CUTS = {"Via1": 80, "Via2": 80, "Via3": 80, "Via4": 80}


def band_record(stitched=(49.0, 51.0), tv2_count=20, pins=((50.0, "in"), (90.0, "out")), returns=None,
                lower_cuts=LOWER_CUTS, plane=None):
    """A 100 um band of Metal1 to TopMetal1 under a 20 um TopMetal2 plane, with one return and a pin at each
    end. The return is narrower than a bin, so it lands on the node at its pin."""
    band = [{"layer": layer, "box": [0.0, 0.0, 100.0, 4.0]} for layer in
            ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")]
    cuts = [{"layer": layer, "box": [stitched[0], 0.4, stitched[1], 3.6], "count": count}
            for layer, count in lower_cuts.items()]
    cuts += [{"layer": "TopVia1", "box": [stitched[0], 0.0, stitched[1], 3.7], "count": 60},
             {"layer": "TopVia2", "box": [stitched[0], 0.0, stitched[1], 3.7], "count": tv2_count}]
    plane = plane or [[[0.0, 0.0], [100.0, 0.0], [100.0, 20.0], [0.0, 20.0]]]
    return {"cell": "test", "unit": "um", "extent": [0.0, 0.0, 100.0, 20.0], "band": band, "cuts": cuts,
            "plane": [{"layer": "TopMetal2", "polygon": points} for points in plane],
            "returns": returns or [{"name": "cell1.source", "x": [49.8, 50.2], "path": []}],
            "pins": [{"x": x, "y": 2.0, "layer": "TopMetal2", "band": True, "end": end} for x, end in pins]}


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


def test_band_widths_count_the_plane_as_its_narrowest_section():
    record = band_record()
    widths = ground.layer_widths(record, 10.0, 30.0)
    print(f"widths over 10 to 30 um: {widths}")
    assert widths["Metal1"] == pytest.approx(4.0)
    assert widths["TopMetal2"] == pytest.approx(20.0)


def test_bins_break_at_returns_and_pins_and_stay_under_the_limit():
    returns = [{"name": "cell1.source", "x": [45.0, 55.0], "path": []}]
    edges = ground.bin_edges(band_record(returns=returns, pins=((30.0, "in"), (90.0, "out"))))
    print(f"bin edges: {edges}")
    for mark in (45.0, 55.0, 30.0, 90.0):
        assert any(abs(edge - mark) < 1e-9 for edge in edges)
    assert max(b - a for a, b in zip(edges, edges[1:])) <= ground.BIN_UM + 1e-9


# Network against hand figures

def single_stitch(record):
    """Resistance and inductance of the one stitch of band_record, by hand from its counts and box."""
    network = ground.build_network(record)
    stitch = [entry for entry in record["cuts"] if entry["layer"] == "TopVia2"][0]["box"]
    low, high = stitch[0], stitch[2]
    assert (low, high) == (49.0, 51.0)
    counts = {entry["layer"]: entry["count"] for entry in record["cuts"]}
    assert set(counts) == set(ground.STITCH)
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
    assert header.split()[2:] == ["ret_cell1_source", "vss_in", "vss_out"]
    assert text.count("\nL") == sum(1 for branch in network.branches if branch[4])
    assert text.splitlines()[0].startswith("* Generated by tests/test_ground.py")


# Broken records

@pytest.mark.parametrize("damage, message", [
    (lambda r: r.pop("band"), "no band"),
    (lambda r: r.update(unit="mm"), "unit is 'mm'"),
    (lambda r: r["band"][0].update(layer="Metal9"), "unknown layer"),
    (lambda r: r["cuts"][0].update(count=0), "has no count"),
    (lambda r: r["pins"][0].update(band=False), "no vss pin on the band"),
    (lambda r: r["pins"][1].pop("end"), "has no end"),
    (lambda r: r["pins"][1].update(end="middle"), "has no end"),
    (lambda r: r["returns"][0].update(pin=[40.0, 2.0]), "where no vss pin is"),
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


# Bins, spread returns, stitches and ends

def test_uniform_bar_matches_grover_and_its_sheet_resistance():
    widths = {layer: 0.0 for layer in ground.LOWER + ground.UPPER}
    widths["Metal1"] = 4.0
    resistance, bar = ground.track_bar("bar", ground.LOWER, widths, 0.0, 400.0)
    length, width = 400.0 * UM, 4.0 * UM
    thickness = (ground.HEIGHTS["Metal5"][1] - ground.HEIGHTS["Metal1"][0]) * UM
    grover = mu_0 * length / (2 * math.pi) * (math.log(2 * length / (width + thickness)) + 0.5
                                              + 0.2235 * (width + thickness) / length)
    inductance = self_inductance(bar)
    print(f"400 um bar: {resistance:.4f} ohm, {inductance * 1e12:.2f} pH, Grover {grover * 1e12:.2f} pH")
    assert resistance == pytest.approx(ground.SHEET["Metal1"] * 400.0 / 4.0, rel=1e-12)
    assert inductance == pytest.approx(grover, rel=0.005)


NECKED = [[0.0, 0.0], [100.0, 0.0], [100.0, 20.0], [55.0, 20.0], [55.0, 4.0], [45.0, 4.0], [45.0, 20.0], [0.0, 20.0]]
PLAIN = [[0.0, 0.0], [100.0, 0.0], [100.0, 20.0], [0.0, 20.0]]


def test_neck_is_binned_at_its_edges_with_its_narrowest_section():
    record = band_record(plane=[NECKED])
    edges = ground.bin_edges(record)
    print(f"bin edges: {edges}")
    assert 45.0 in edges and 55.0 in edges
    assert ground.layer_widths(record, 45.0, 55.0)["TopMetal2"] == pytest.approx(4.0)
    # over 40 to 60 um the mean section is 12 um, the narrowest 4 um
    assert ground.section([NECKED], 40.0, 60.0) == pytest.approx(4.0)
    assert ground.clipped_area(NECKED, 40.0, 60.0) / 20.0 == pytest.approx(12.0)


def pins_apart(plane):
    record = band_record(plane=[plane], pins=((10.0, "in"), (90.0, "out")))
    return ground.between_pins(ground.build_network(record), 0, 1, temp_c=ground.NOMINAL_C)


def test_neck_raises_the_pin_to_pin_inductance():
    plain, necked = pins_apart(PLAIN), pins_apart(NECKED)
    henry = {name: z.imag / (2 * math.pi * 10e9) for name, z in (("plain", plain), ("necked", necked))}
    # the neck's 10 um of plane at 4 um against the same length at 20 um, on its own
    z_span = ((ground.HEIGHTS["TopMetal1"][0] * UM, ground.HEIGHTS["TopMetal2"][1] * UM),)
    neck, wide = (self_inductance(Bar(name, "x", 45 * UM, 55 * UM, ((0.0, width * UM),) + z_span))
                  for name, width in (("neck", 4.0), ("wide", 20.0)))
    rise = henry["necked"] - henry["plain"]
    print(f"pin to pin: {henry['plain'] * 1e12:.2f} pH plain, {henry['necked'] * 1e12:.2f} pH with the neck, "
          f"rise {rise * 1e12:.2f} pH against {(neck - wide) * 1e12:.2f} pH for the neck's bar alone")
    assert necked.real > plain.real
    assert 0.5 * (neck - wide) < rise < 1.5 * (neck - wide)


def test_return_spreads_over_the_nodes_its_span_covers():
    returns = [{"name": "cell1.source", "x": [20.0, 80.0], "path": []},
               {"name": "cell1.local", "x": [20.0, 80.0], "path": [
                   {"layers": ["Metal3", "Metal5"], "box": [20.0, 4.0, 80.0, 10.0], "direction": "y",
                    "to": "lower", "cuts": {"Via4": 60}}]}]
    record = band_record(returns=returns, pins=((50.0, "in"), (50.0, "out")))
    network = ground.build_network(record)
    print(f"edges {ground.bin_edges(record)}, spread {network.spreads}")

    # nodes at 20, 50 and 80 um gather 10 to 35, 35 to 65 and 65 to 90 um
    assert network.spreads["ret_cell1_source"] == [("lo1", pytest.approx(0.25)), ("lo2", pytest.approx(0.5)),
                                                   ("lo3", pytest.approx(0.25))]
    sheet = 1 / sum(1 / ground.SHEET[layer] for layer in ("Metal3", "Metal4", "Metal5"))
    parts = {branch[2]: branch[3] for branch in network.branches if branch[0].startswith("ret_cell1_local_")}
    for node, width in (("lo1", 15.0), ("lo2", 30.0), ("lo3", 15.0)):
        hand = sheet * 6.0 / width + ground.CUT["Via4"] / (60 * width / 60.0)
        print(f"piece over {node}: {parts[node]:.4f} ohm, hand {hand:.4f} ohm")
        assert parts[node] == pytest.approx(hand, rel=1e-9)


def test_every_via_level_counts_in_the_stitch():
    found = {}
    for count in (80, 40):
        network, resistance, _ = single_stitch(band_record(lower_cuts=dict(LOWER_CUTS, Via2=count)))
        found[count] = ground.budget(network, temp_c=ground.NOMINAL_C)["ret_cell1_source"]["plane_ohm"]
    print(f"Via2 80 -> 40: {found[80] * 1e3:.2f} -> {found[40] * 1e3:.2f} mohm")
    assert found[40] - found[80] == pytest.approx(ground.CUT["Via2"] / 80, rel=1e-3)


def test_stitch_without_the_lower_vias_leaves_the_band_unstitched():
    network = ground.build_network(band_record(lower_cuts={}))
    assert not any(branch[0].startswith("st") for branch in network.branches)
    with pytest.raises(MeasurementError, match="have no path to a grounded node") as error:
        ground.budget(network)
    print(f"no Via1 to Via4 under the plane: {error.value}")


def test_subcircuit_ends_with_its_own_name():
    returns = [{"name": "cell1.source", "x": [49.8, 50.2], "path": []},
               {"name": "port.dout", "x": [20.0, 30.0], "path": [], "substrate": [{"w": 57.7, "l": 57.7}]}]
    text = ground.subcircuit(ground.build_network(band_record(returns=returns)), "da_core_ground", "test")
    assert text.splitlines()[-1] == ".ends da_core_ground"


def test_each_end_joins_its_own_pins_and_the_budget_takes_both():
    returns = [{"name": "cell4.source", "x": [89.8, 90.2], "path": []},
               {"name": "arm.gend", "x": [60.0, 66.0], "pin": [63.0, 18.0], "path": []}]
    record = band_record(returns=returns, stitched=(86.0, 94.0), pins=((10.0, "in"), (90.0, "out")))
    record["pins"].append({"x": 63.0, "y": 18.0, "layer": "TopMetal2", "band": False, "end": "out"})
    network = ground.build_network(record)
    text = ground.subcircuit(network, "test_ground", "test")
    assert text.splitlines()[2].split()[-2:] == ["vss_in", "vss_out"]
    grounds = {branch[0]: branch[2] for branch in network.branches if branch[2].startswith("vss")}
    print(f"branches to the ends: {grounds}")
    assert grounds == {"pin0": "vss_in", "pin1": "vss_out", "ret_arm_gend": "vss_out"}
    # the out pin stands on the return's own node, the in pin 80 um away
    row = ground.budget(network)["ret_cell4_source"]
    print(f"return at the out pin: {row['pin_ph']:.2f} pH to a pin, {row['plane_ph']:.2f} pH to the plane")
    assert row["pin_ph"] == pytest.approx(row["plane_ph"], rel=0.05)


def test_ngspice_agrees_with_the_budget(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    returns = [{"name": "cell1.source", "x": [20.0, 80.0], "path": []},
               {"name": "cell1.local", "x": [20.0, 80.0], "path": [
                   {"layers": ["Metal3", "Metal5"], "box": [20.0, 4.0, 80.0, 10.0], "direction": "y",
                    "to": "lower", "cuts": {"Via4": 60}}]},
               {"name": "cell2.source", "x": [89.8, 90.2], "path": []}]
    network = ground.build_network(band_record(returns=returns, stitched=(0.0, 100.0)))
    table = ground.budget(network, temp_c=ground.NOMINAL_C)
    (tmp_path / "ground.sp").write_text(ground.subcircuit(network, "test_ground", "test"))

    # drive each return in turn with 1 A at 10 GHz, both ends grounded
    ports = network.ports
    lines = ["ground network", ".include ground.sp", f"X1 {' '.join(ports)} 0 0 test_ground"]
    lines += [f"I{k} 0 {port} dc 0 ac 0" for k, port in enumerate(ports)]
    lines += [".control", "set num_threads=1", "option numdgt=9"]
    for k, port in enumerate(ports):
        lines += [f"alter i{k} ac = 1", "ac lin 1 10e9 10e9", f"print v({port})", f"alter i{k} ac = 0"]
    lines += [".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    printed = [line for line in result.stdout.splitlines() if line.startswith("v(ret_")]
    assert len(printed) == len(ports), result.stdout[-2000:]
    for port, line in zip(ports, printed):
        real, imaginary = (float(value) for value in line.split("=")[1].split(","))
        inductance = imaginary / (2 * math.pi * 10e9) * 1e12
        print(f"{port}: ngspice {real * 1e3:.3f} mohm {inductance:.3f} pH, "
              f"budget {table[port]['pin_ohm'] * 1e3:.3f} mohm {table[port]['pin_ph']:.3f} pH")
        assert real == pytest.approx(table[port]["pin_ohm"], rel=1e-4)
        assert inductance == pytest.approx(table[port]["pin_ph"], rel=1e-4)


def test_segment_across_the_neck_is_its_bins_in_series():
    returns = [{"name": "cell1.source", "x": [30.0, 30.4], "path": []}]
    record = band_record(plane=[NECKED], stitched=(28.0, 32.0), pins=((30.0, "in"), (90.0, "out")), returns=returns)
    network = ground.build_network(record)
    branch = next(branch for branch in network.branches if branch[0] == "up1")
    print(f"plane from 30 to 90 um: {branch[3] * 1e3:.3f} mohm, {branch[4] * 1e12:.3f} pH")

    # the bins from 30 to 45, 45 to 55 and 55 to 90 um, with TopMetal1 beside the plane
    widths = {layer: 0.0 for layer in ground.LOWER + ground.UPPER}
    bars, resistance = [], 0.0
    for low, high, plane in ((30.0, 45.0, 20.0), (45.0, 55.0, 4.0), (55.0, 90.0, 20.0)):
        length = high - low
        resistance += 1 / (4.0 / (ground.SHEET["TopMetal1"] * length) + plane / (ground.SHEET["TopMetal2"] * length))
        bars.append(ground.track_bar("bin", ground.UPPER, dict(widths, TopMetal1=4.0, TopMetal2=plane), low, high)[1])
    inductance = sum(self_inductance(bar) for bar in bars) + 2 * sum(
        mutual_inductance(a, b) for index, a in enumerate(bars) for b in bars[index + 1:])
    print(f"hand: {resistance * 1e3:.3f} mohm, {inductance * 1e12:.3f} pH")
    assert branch[3] == pytest.approx(resistance, rel=1e-9)
    assert branch[4] == pytest.approx(inductance, rel=1e-9)
