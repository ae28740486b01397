"""Wire current tests"""

import copy
import json
import math

import pytest

from ladder.errors import MeasurementError
from ladder.wire_current import read_wires, wire_ratios, worst

MA = 1e-3

CORE = {
    "cell": "da_core",
    "unit": "um",
    "wires": [
        {"name": "cell1 source strap", "layer": "Metal1", "width": 1.0, "load": "cell1", "share": 1.0},
        {"name": "termination rppd", "layer": "rppd", "width": 1.0, "load": "replica", "share": 1.0},
        {"name": "supply rail west", "layer": "Metal2", "width": 2.0, "load": "supply", "share": 0.25},
    ],
    "cuts": [
        {"name": "cell2 source strap Via1", "layer": "Via1", "count": 10, "load": "cell2", "share": 1.0},
        {"name": "supply TopVia2", "layer": "TopVia2", "count": 1, "load": "supply", "share": 0.5},
    ],
}

CURRENTS = {"cell1": 0.5 * MA, "cell2": 2 * MA, "replica": 0.6 * MA, "supply": 10 * MA}


def write(tmp_path, document):
    path = tmp_path / "wires.json"
    path.write_text(json.dumps(document), encoding="utf-8")
    return str(path)


def figures(tmp_path, document=CORE, currents=CURRENTS):
    entries = read_wires(write(tmp_path, document))
    return {name: (current, limit, ratio) for name, current, limit, ratio in wire_ratios(entries, currents)}


def one_wire(layer, width, share=1.0):
    document = copy.deepcopy(CORE)
    document["wires"] = [{"name": "strap", "layer": layer, "width": width, "load": "cell1", "share": share}]
    document["cuts"] = []
    return document


# Known answers

@pytest.mark.parametrize("name, current, limit, ratio", [
    ("cell1 source strap", 0.5 * MA, 1.0 * MA, 0.5),        # 1 um Metal1 at 1 mA/um
    ("termination rppd", 0.6 * MA, 1.2 * MA, 0.5),          # 1 um rppd at 1.2 mA/um
    ("supply rail west", 2.5 * MA, 4.0 * MA, 0.625),        # a quarter of 10 mA in 2 um Metal2 at 2 mA/um
    ("cell2 source strap Via1", 2.0 * MA, 4.0 * MA, 0.5),   # 10 Via1 at 0.4 mA each
    ("supply TopVia2", 5.0 * MA, 10.0 * MA, 0.5),           # half of 10 mA in one TopVia2 at 10 mA
])
def test_known_current_limit_and_ratio(tmp_path, name, current, limit, ratio):
    assert figures(tmp_path)[name] == (
        pytest.approx(current, rel=1e-12), pytest.approx(limit, rel=1e-12), pytest.approx(ratio, rel=1e-12))


@pytest.mark.parametrize("layer, width, share, ratio", [
    ("Metal1", 1.0, 1.0, 1.0),
    ("Metal2", 1.0, 1.0, 0.5),
    ("Metal1", 2.0, 1.0, 0.5),
    ("Metal1", 1.0, 0.5, 0.5),
    ("TopMetal1", 1.0, 1.0, 1 / 15),
    ("TopMetal2", 1.0, 1.0, 1 / 16),
])
def test_layer_width_and_share_each_scale_the_ratio(tmp_path, layer, width, share, ratio):
    # 1 mA of load current
    (current, limit, value), = figures(tmp_path, one_wire(layer, width, share), {"cell1": 1 * MA}).values()
    assert value == pytest.approx(ratio, rel=1e-12)


# SG13G2 Process Specification, sections 2.15 and 2.8, in mA per um of width or per cut
@pytest.mark.parametrize("group, layer, limit", [
    ("wires", "Metal1", 1.0), ("wires", "Metal2", 2.0), ("wires", "Metal3", 2.0), ("wires", "Metal4", 2.0),
    ("wires", "Metal5", 2.0), ("wires", "TopMetal1", 15.0), ("wires", "TopMetal2", 16.0), ("wires", "rppd", 1.2),
    ("cuts", "Cont", 0.3), ("cuts", "Via1", 0.4), ("cuts", "Via2", 0.4), ("cuts", "Via3", 0.4),
    ("cuts", "Via4", 0.4), ("cuts", "TopVia1", 1.4), ("cuts", "TopVia2", 10.0),
])
def test_every_layer_limit(tmp_path, group, layer, limit):
    # one um of wire or one cut at 1 mA
    size = {"width": 1.0} if group == "wires" else {"count": 1}
    document = {"cell": "da_core", "unit": "um", "wires": [], "cuts": []}
    document[group] = [dict(name="piece", layer=layer, load="cell1", share=1.0, **size)]
    (current, limit_a, ratio), = figures(tmp_path, document, {"cell1": 1 * MA}).values()
    assert limit_a == pytest.approx(limit * MA, rel=1e-12)
    assert ratio == pytest.approx(1 / limit, rel=1e-12)


def test_reversed_current_has_the_same_ratio(tmp_path):
    forward = figures(tmp_path, currents=CURRENTS)
    reverse = figures(tmp_path, currents={load: -current for load, current in CURRENTS.items()})
    for name, (current, limit, ratio) in forward.items():
        assert reverse[name] == (-current, limit, ratio)


# Worst element

@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_largest_ratio_in_either_order(order):
    ratios = [("first", 1 * MA, 4 * MA, 0.25), ("second", 3 * MA, 4 * MA, 0.75), ("third", 2 * MA, 4 * MA, 0.5)]
    assert worst(ratios[::order]) == (0.75, "second")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_from_a_file_in_either_order(tmp_path, order):
    document = copy.deepcopy(CORE)
    document["wires"] = document["wires"][::order]
    document["cuts"] = document["cuts"][::order]
    ratios = wire_ratios(read_wires(write(tmp_path, document)), CURRENTS)
    assert worst(ratios) == (pytest.approx(0.625, rel=1e-12), "supply rail west")


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError, match="no ratios"):
        worst([])


# Malformed files

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_wires(str(tmp_path / "absent.json"))


@pytest.mark.parametrize("text, message", [
    (b"", "not valid JSON"),
    (b'{"cell": "da_core", "unit": "um", "wires": [', "not valid JSON"),
    (b"\xff\xfe{}", "cannot be read"),
    (b'{"cell": "da_core", "cell": "da_core", "unit": "um", "wires": [], "cuts": []}', "given twice"),
    (b"[]", "top level is not an object"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "wires.json"
    path.write_bytes(text)
    with pytest.raises(MeasurementError, match=message):
        read_wires(str(path))


def change_top(key, value):
    def change(document):
        if value is None:
            del document[key]
        else:
            document[key] = value
    return change


@pytest.mark.parametrize("change, message", [
    (change_top("unit", "nm"), "unit 'nm'"),
    (change_top("cell", ""), "cell"),
    (change_top("cuts", None), "no 'cuts'"),
    (change_top("wires", {}), "wires is not a list"),
    (change_top("layers", []), "unknown key 'layers'"),
    (lambda document: document.update(wires=[], cuts=[]), "no wires or cuts"),
])
def test_malformed_top_level_fails(tmp_path, change, message):
    document = copy.deepcopy(CORE)
    change(document)
    with pytest.raises(MeasurementError, match=message):
        read_wires(write(tmp_path, document))


# Malformed elements

def change_entry(group, index, key, value):
    def change(document):
        entry = document[group][index]
        if value is None:
            del entry[key]
        else:
            entry[key] = value
    return change


@pytest.mark.parametrize("change, name, message", [
    (change_entry("wires", 0, "width", None), "cell1 source strap", "no 'width'"),
    (change_entry("wires", 1, "share", None), "termination rppd", "no 'share'"),
    (change_entry("cuts", 0, "count", None), "cell2 source strap Via1", "no 'count'"),
    (change_entry("cuts", 1, "load", None), "supply TopVia2", "no 'load'"),
    (change_entry("wires", 2, "layer", None), "supply rail west", "no 'layer'"),
    (change_entry("wires", 0, "count", 3), "cell1 source strap", "unknown key 'count'"),
    (change_entry("wires", 0, "layer", "Metal6"), "cell1 source strap", "layer 'Metal6'"),
    (change_entry("wires", 0, "layer", "metal1"), "cell1 source strap", "layer 'metal1'"),
    (change_entry("wires", 0, "layer", "Via1"), "cell1 source strap", "layer 'Via1'"),
    (change_entry("cuts", 0, "layer", "Metal2"), "cell2 source strap Via1", "layer 'Metal2'"),
    (change_entry("wires", 0, "width", 0), "cell1 source strap", "width 0"),
    (change_entry("wires", 0, "width", -0.7), "cell1 source strap", "width -0.7"),
    (change_entry("wires", 0, "width", math.nan), "cell1 source strap", "not finite"),
    (change_entry("wires", 0, "width", "0.7"), "cell1 source strap", "not a number"),
    (change_entry("cuts", 0, "count", 0), "cell2 source strap Via1", "count 0"),
    (change_entry("cuts", 0, "count", -3), "cell2 source strap Via1", "count -3"),
    (change_entry("cuts", 0, "count", 2.5), "cell2 source strap Via1", "not a whole number"),
    (change_entry("wires", 1, "share", 0), "termination rppd", r"outside \(0, 1\]"),
    (change_entry("wires", 1, "share", 1.5), "termination rppd", r"outside \(0, 1\]"),
    (change_entry("cuts", 1, "share", -0.5), "supply TopVia2", r"outside \(0, 1\]"),
    (change_entry("cuts", 1, "name", "supply rail west"), "supply rail west", "named twice"),
])
def test_malformed_element_fails_with_its_name(tmp_path, change, name, message):
    document = copy.deepcopy(CORE)
    change(document)
    with pytest.raises(MeasurementError, match=message) as failure:
        read_wires(write(tmp_path, document))
    assert name in str(failure.value)


def test_nameless_element_fails_with_its_place(tmp_path):
    document = copy.deepcopy(CORE)
    del document["cuts"][1]["name"]
    with pytest.raises(MeasurementError, match=r"cuts\[1\] has no name"):
        read_wires(write(tmp_path, document))


# Malformed currents

@pytest.mark.parametrize("currents, message", [
    ({"cell1": 0.5 * MA, "cell2": 2 * MA, "replica": 0.6 * MA}, "load 'supply' has no current"),
    (dict(CURRENTS, supply=math.nan), "not a finite number"),
    (dict(CURRENTS, supply=math.inf), "not a finite number"),
    (dict(CURRENTS, supply=None), "not a finite number"),
])
def test_bad_load_current_fails_with_the_element(tmp_path, currents, message):
    entries = read_wires(write(tmp_path, CORE))
    with pytest.raises(MeasurementError, match=message) as failure:
        wire_ratios(entries, currents)
    assert "supply rail west" in str(failure.value)
