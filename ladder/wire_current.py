"""Drawn wire currents against the process limits"""

import json
import math
import os
from dataclasses import dataclass
from numbers import Real

from ladder.errors import MeasurementError

# Maximum DC current for 11 years at 105 C, in mA per um of drawn width for a
# wire and in mA per cut for a cut (SG13G2 Process Specification, section 2.15;
# rppd from section 2.8)
LIMITS = {
    "Metal1": ("wire", 1.0),
    "Metal2": ("wire", 2.0),
    "Metal3": ("wire", 2.0),
    "Metal4": ("wire", 2.0),
    "Metal5": ("wire", 2.0),
    "TopMetal1": ("wire", 15.0),
    "TopMetal2": ("wire", 16.0),
    "rppd": ("wire", 1.2),
    "Cont": ("cut", 0.3),
    "Via1": ("cut", 0.4),
    "Via2": ("cut", 0.4),
    "Via3": ("cut", 0.4),
    "Via4": ("cut", 0.4),
    "TopVia1": ("cut", 1.4),
    "TopVia2": ("cut", 10.0),
}

TOP_KEYS = {"cell", "unit", "wires", "cuts"}
ENTRY_KEYS = {
    "wire": {"name", "layer", "width", "load", "share"},
    "cut": {"name", "layer", "count", "load", "share"},
}
UNIT = "um"


@dataclass(frozen=True)
class Element:
    """A wire of width um or an array of count cuts, carrying share of load's current."""

    name: str
    layer: str
    size: float
    load: str
    share: float

    @property
    def kind(self):
        return LIMITS[self.layer][0]

    @property
    def limit(self):
        return LIMITS[self.layer][1] * self.size * 1e-3


def read_wires(path):
    """Read and check the wire and cut description; returns a list of Element."""
    document = _load(path)
    if not isinstance(document, dict):
        raise MeasurementError(f"{path}: top level is not an object")
    _check_keys(path, "the top level", document, TOP_KEYS)
    if not isinstance(document["cell"], str) or not document["cell"]:
        raise MeasurementError(f"{path}: cell {document['cell']!r} is not a name")
    if document["unit"] != UNIT:
        raise MeasurementError(f"{path}: unit {document['unit']!r} is not {UNIT!r}")

    # wires then cuts
    entries = []
    for kind, group in (("wire", "wires"), ("cut", "cuts")):
        if not isinstance(document[group], list):
            raise MeasurementError(f"{path}: {group} is not a list")
        for index, entry in enumerate(document[group]):
            entries.append(_element(path, kind, f"{group}[{index}]", entry))
    if not entries:
        raise MeasurementError(f"{path}: no wires or cuts")

    # names must tell the elements apart in a report
    names = set()
    for element in entries:
        if element.name in names:
            raise MeasurementError(f"{path}: {element.name!r} is named twice")
        names.add(element.name)
    return entries


def wire_ratios(entries, currents):
    """Each element's current against its limit: a list of (name, current A, limit A, ratio).

    The current is share times the current of the element's load, taken from the
    mapping currents (load name to amperes). The ratio is taken on the magnitude,
    because the limits hold for either direction.
    """
    ratios = []
    for element in entries:
        if element.load not in currents:
            raise MeasurementError(f"{element.name!r}: load {element.load!r} has no current")
        load_current = currents[element.load]
        if isinstance(load_current, bool) or not isinstance(load_current, Real) or not math.isfinite(load_current):
            raise MeasurementError(
                f"{element.name!r}: current {load_current!r} of load {element.load!r} is not a finite number")
        current = element.share * float(load_current)
        ratios.append((element.name, current, element.limit, abs(current) / element.limit))
    return ratios


def worst(ratios):
    """Largest ratio and its element's name, as (ratio, name)."""
    if not ratios:
        raise MeasurementError("no ratios to pick the worst from")
    worst_ratio, worst_name = -math.inf, None
    for name, _, _, ratio in ratios:
        if not math.isfinite(ratio):
            raise MeasurementError(f"{name!r}: ratio {ratio} is not finite")
        if ratio > worst_ratio:
            worst_ratio, worst_name = ratio, name
    return worst_ratio, worst_name


def _load(path):
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    try:
        with open(path, encoding="utf-8") as stream:
            return json.load(stream, object_pairs_hook=_unique_keys)
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None
    except ValueError as error:
        raise MeasurementError(f"{path}: not valid JSON ({error})") from None


def _unique_keys(pairs):
    keys = [key for key, _ in pairs]
    repeated = sorted({key for key in keys if keys.count(key) > 1})
    if repeated:
        raise ValueError(f"key {repeated[0]!r} given twice")
    return dict(pairs)


def _check_keys(path, where, entry, expected):
    missing = sorted(expected - set(entry))
    unknown = sorted(set(entry) - expected)
    if missing:
        raise MeasurementError(f"{path}: {where} has no {missing[0]!r}")
    if unknown:
        raise MeasurementError(f"{path}: {where} has an unknown key {unknown[0]!r}")


def _element(path, kind, where, entry):
    if not isinstance(entry, dict):
        raise MeasurementError(f"{path}: {where} is not an object")

    # name first, so every later failure can give it
    name = entry.get("name")
    if not isinstance(name, str) or not name.strip():
        raise MeasurementError(f"{path}: {where} has no name")
    where = f"{kind} {name!r}"
    _check_keys(path, where, entry, ENTRY_KEYS[kind])

    layer = entry["layer"]
    if layer not in LIMITS or LIMITS[layer][0] != kind:
        raise MeasurementError(f"{path}: {where}: layer {layer!r} is not a {kind} layer")

    # width in um or a whole count of cuts
    if kind == "wire":
        size = _number(path, where, "width", entry["width"])
        if size <= 0:
            raise MeasurementError(f"{path}: {where}: width {size} um is not above zero")
    else:
        size = entry["count"]
        if isinstance(size, bool) or not isinstance(size, int):
            raise MeasurementError(f"{path}: {where}: count {size!r} is not a whole number")
        if size <= 0:
            raise MeasurementError(f"{path}: {where}: count {size} is not above zero")

    load = entry["load"]
    if not isinstance(load, str) or not load:
        raise MeasurementError(f"{path}: {where}: load {load!r} is not a name")
    share = _number(path, where, "share", entry["share"])
    if not 0 < share <= 1:
        raise MeasurementError(f"{path}: {where}: share {share} is outside (0, 1]")
    return Element(name, layer, float(size), load, share)


def _number(path, where, key, value):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise MeasurementError(f"{path}: {where}: {key} {value!r} is not a number")
    if not math.isfinite(value):
        raise MeasurementError(f"{path}: {where}: {key} {value} is not finite")
    return float(value)
