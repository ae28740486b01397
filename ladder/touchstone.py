"""ngspice data and Touchstone files"""

import math
import os
import re

import numpy as np
import skrf

from ladder.errors import MeasurementError

PORT_LINE = re.compile(r"^!\s*port\s+(\S+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
PORT_COUNT_SUFFIX = re.compile(r"\.s(\d+)p$", re.IGNORECASE)
FREQUENCY_UNITS = {"HZ": 1.0, "KHZ": 1e3, "MHZ": 1e6, "GHZ": 1e9}
DATA_FORMATS = ("RI", "MA", "DB")
PARAMETER_KINDS = ("S", "Y", "Z", "G", "H")
TWO_PORT_VALUES = 9


# Text files

def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _read_lines(path):
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path, encoding="utf-8", errors="replace") as stream:
        lines = stream.read().splitlines()
    if not any(line.strip() for line in lines):
        raise MeasurementError(f"{path}: empty file")
    return lines


def _read_columns(path):
    lines = _read_lines(path)

    # drop trailing blank lines
    while not lines[-1].strip():
        lines.pop()

    # check the header
    header = lines[0].split()
    if not header or any(_is_number(word) for word in header):
        raise MeasurementError(f"{path}: first line is not a header of names: {lines[0].strip()!r}")

    # parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise MeasurementError(
                f"{path}: line {number} has {len(words)} values, the header has {len(header)} columns"
            )
        rows.append(_numbers(path, number, line))

    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least 2 needed")
    return header, np.array(rows)


def _numbers(path, number, line):
    try:
        row = [float(word) for word in line.split()]
    except ValueError:
        raise MeasurementError(f"{path}: line {number} is not numeric: {line.strip()!r}") from None
    if not all(math.isfinite(value) for value in row):
        raise MeasurementError(f"{path}: line {number} holds a value that is not finite: {line.strip()!r}")
    return row


def _check_names(path, available, names):
    missing = [name for name in names if name not in available]
    if missing:
        raise MeasurementError(
            f"{path}: no column {', '.join(missing)}; the header has {', '.join(available)}"
        )


# ngspice wrdata

def _group_columns(path, header):
    groups = {}
    index = 1
    while index < len(header):
        name = header[index]
        width = 2 if index + 1 < len(header) and header[index + 1] == name else 1
        if name in groups or name == header[0]:
            raise MeasurementError(f"{path}: column {name} appears more than once")
        groups[name] = list(range(index, index + width))
        index += width
    return groups


def read_wrdata(path, names, scale_name=None):
    header, table = _read_columns(path)

    # check the scale
    if scale_name is not None and header[0] != scale_name:
        raise MeasurementError(f"{path}: scale is {header[0]}, expected {scale_name}")
    scale = table[:, 0]
    if np.any(np.diff(scale) <= 0):
        row = int(np.argmax(np.diff(scale) <= 0)) + 3
        raise MeasurementError(f"{path}: scale {header[0]} is not strictly increasing at line {row}")

    # pair real and imaginary columns
    groups = _group_columns(path, header)
    _check_names(path, list(groups), names)
    vectors = {}
    for name in names:
        columns = groups[name]
        if len(columns) == 2:
            vectors[name] = table[:, columns[0]] + 1j * table[:, columns[1]]
        else:
            vectors[name] = table[:, columns[0]].copy()
    return scale, vectors


# Plain tables

def read_table(path, names):
    header, table = _read_columns(path)
    if len(set(header)) != len(header):
        raise MeasurementError(f"{path}: header repeats a column name: {' '.join(header)}")
    _check_names(path, header, names)
    return {name: table[:, header.index(name)].copy() for name in names}


# Touchstone writing

def _check_ports(ports):
    if len(ports) != 2 or len(set(ports)) != 2:
        raise MeasurementError(f"ports {ports}: expected two distinct names")
    for name in ports:
        if not name or any(character.isspace() for character in name):
            raise MeasurementError(f"port name {name!r} is empty or holds a space")


def write_s2p(path, freq_hz, s, ports=("rfin", "rfout")):
    _check_ports(ports)
    freq_hz = np.asarray(freq_hz, dtype=float)
    s = np.asarray(s, dtype=complex)

    # check the data
    if freq_hz.ndim != 1 or s.shape != (len(freq_hz), 2, 2):
        raise MeasurementError(f"{path}: S has shape {s.shape}, expected ({len(freq_hz)}, 2, 2)")
    if len(freq_hz) < 1:
        raise MeasurementError(f"{path}: no frequency points to write")
    if not np.all(np.isfinite(freq_hz)) or not np.all(np.isfinite(s)):
        raise MeasurementError(f"{path}: frequency or S holds a value that is not finite")
    if freq_hz[0] < 0 or np.any(np.diff(freq_hz) <= 0):
        raise MeasurementError(f"{path}: frequency is negative or not strictly increasing")

    # write S11 S21 S12 S22, the Touchstone v1 order for two ports
    lines = [f"! port 1 = {ports[0]}", f"! port 2 = {ports[1]}", "# HZ S RI R 50"]
    for frequency, matrix in zip(freq_hz, s):
        values = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
        words = [f"{frequency:.12e}"]
        for value in values:
            words += [f"{value.real: .12e}", f"{value.imag: .12e}"]
        lines.append(" ".join(words))
    with open(path, "w", encoding="ascii") as stream:
        stream.write("\n".join(lines) + "\n")


# Touchstone reading

def _parse_option(path, number, text):
    unit, kind, form, reference = "GHZ", "S", "MA", 50.0
    words = text[1:].upper().split()
    index = 0
    while index < len(words):
        word = words[index]
        if word in FREQUENCY_UNITS:
            unit = word
        elif word in PARAMETER_KINDS:
            kind = word
        elif word in DATA_FORMATS:
            form = word
        elif word == "R" and index + 1 < len(words) and _is_number(words[index + 1]):
            reference = float(words[index + 1])
            index += 1
        else:
            raise MeasurementError(f"{path}: line {number}: option line has an unknown word {word!r}")
        index += 1
    if kind != "S":
        raise MeasurementError(f"{path}: line {number}: holds {kind} parameters, expected S")
    if not math.isfinite(reference) or reference <= 0:
        raise MeasurementError(f"{path}: line {number}: reference resistance {reference} is not positive")
    return FREQUENCY_UNITS[unit], form, reference


def _to_complex(first, second, form):
    if form == "RI":
        return first + 1j * second
    magnitude = first if form == "MA" else 10 ** (first / 20)
    return magnitude * np.exp(1j * np.deg2rad(second))


def _check_port_names(path, port_names, ports):
    if not port_names:
        raise MeasurementError(f"{path}: no port comment lines such as '! port 1 = {ports[0]}'")
    numbers = sorted(port_names)
    if numbers != [1, 2]:
        raise MeasurementError(f"{path}: port comment lines name ports {numbers}, expected ports 1 and 2")
    found = (port_names[1], port_names[2])
    expected = tuple(ports)
    if found == expected:
        return
    if found == expected[::-1]:
        raise MeasurementError(
            f"{path}: ports are swapped: file has port 1 = {found[0]}, port 2 = {found[1]}; "
            f"expected port 1 = {expected[0]}, port 2 = {expected[1]}"
        )
    raise MeasurementError(
        f"{path}: port names {found[0]}, {found[1]} do not match the expected {expected[0]}, {expected[1]}"
    )


def read_s2p(path, ports=("rfin", "rfout")):
    _check_ports(ports)

    # reject other port counts by suffix
    suffix = PORT_COUNT_SUFFIX.search(os.fspath(path))
    if suffix and int(suffix.group(1)) != 2:
        raise MeasurementError(f"{path}: a {suffix.group(1)}-port file, expected 2 ports")

    lines = _read_lines(path)
    port_names = {}
    option = None
    rows = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text:
            continue

        # collect port comment lines
        if text.startswith("!"):
            match = PORT_LINE.match(text)
            if match:
                if not match.group(1).isdigit():
                    raise MeasurementError(f"{path}: line {number}: port number {match.group(1)!r} is not a number")
                port = int(match.group(1))
                if port in port_names:
                    raise MeasurementError(f"{path}: line {number}: port {port} is named twice")
                port_names[port] = match.group(2)
            continue
        text = text.split("!", 1)[0].strip()

        # read the option line
        if text.startswith("#"):
            if option is not None or rows:
                raise MeasurementError(f"{path}: line {number}: a second option line or one after the data")
            option = _parse_option(path, number, text)
            continue
        if text.startswith("["):
            raise MeasurementError(f"{path}: line {number}: Touchstone v2 keyword {text!r}, expected v1")
        if option is None:
            raise MeasurementError(f"{path}: line {number}: data before the option line")

        # parse a data line
        words = text.split()
        if len(words) != TWO_PORT_VALUES:
            raise MeasurementError(
                f"{path}: line {number} has {len(words)} values, expected {TWO_PORT_VALUES} for two ports"
            )
        rows.append(_numbers(path, number, text))

    if option is None:
        raise MeasurementError(f"{path}: no option line such as '# HZ S RI R 50'")
    if not rows:
        raise MeasurementError(f"{path}: no data lines")
    _check_port_names(path, port_names, ports)

    # convert to S in Hz
    scale, form, reference = option
    table = np.array(rows)
    freq = table[:, 0] * scale
    if freq[0] < 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError(f"{path}: frequency is negative or not strictly increasing")
    pairs = [_to_complex(table[:, column], table[:, column + 1], form) for column in (1, 3, 5, 7)]
    s = np.empty((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = pairs

    name = os.path.splitext(os.path.basename(path))[0]
    frequency = skrf.Frequency.from_f(freq, unit="Hz")
    network = skrf.Network(frequency=frequency, s=s, z0=reference, name=name)
    network.port_names = list(ports)
    return network
