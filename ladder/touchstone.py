"""ngspice data and Touchstone files"""

import math
import os
import re
import warnings

import numpy as np
import skrf

from ladder.errors import MeasurementError

PORT_LINE = re.compile(r"^!\s*port\s+(\S+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
PORT_COUNT_SUFFIX = re.compile(r"\.s(\d+)p$", re.IGNORECASE)
REFERENCE_OHM = 50.0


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


# Touchstone checks

def _check_ports(ports):
    if len(ports) != 2 or len(set(ports)) != 2:
        raise MeasurementError(f"ports {ports}: expected two distinct names")
    for name in ports:
        if not name or any(character.isspace() for character in name):
            raise MeasurementError(f"port name {name!r} is empty or holds a space")


def _check_suffix(path):
    # scikit-rf takes the port count from the suffix and appends one where it is missing
    suffix = PORT_COUNT_SUFFIX.search(os.fspath(path))
    if not suffix:
        raise MeasurementError(f"{path}: name does not end in .s2p")
    if int(suffix.group(1)) != 2:
        raise MeasurementError(f"{path}: a {suffix.group(1)}-port file, expected 2 ports")


def _check_sweep(path, freq, s):
    if freq.ndim != 1 or s.shape != (len(freq), 2, 2):
        raise MeasurementError(f"{path}: S has shape {s.shape}, expected ({len(freq)}, 2, 2)")
    if len(freq) < 1:
        raise MeasurementError(f"{path}: no frequency points")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(s)):
        raise MeasurementError(f"{path}: frequency or S holds a value that is not finite")
    if freq[0] < 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError(f"{path}: frequency is negative or not strictly increasing")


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


def _scan_lines(path):
    port_names = {}
    option_lines = 0
    data_lines = 0
    for number, line in enumerate(_read_lines(path), start=1):
        text = line.strip()

        # collect port comment lines
        match = PORT_LINE.match(text)
        if match:
            if not match.group(1).isdigit():
                raise MeasurementError(f"{path}: line {number}: port number {match.group(1)!r} is not a number")
            port = int(match.group(1))
            if port in port_names:
                raise MeasurementError(f"{path}: line {number}: port {port} is named twice")
            port_names[port] = match.group(2)
            continue

        # count option and data lines
        text = text.split("!", 1)[0].strip()
        if text.startswith("#"):
            option_lines += 1
        elif text and not text.startswith("["):
            data_lines += 1
    return port_names, option_lines, data_lines


# Touchstone writing

def write_s2p(path, freq_hz, s, ports=("rfin", "rfout"), notes=()):
    _check_ports(ports)
    _check_suffix(path)
    freq_hz = np.asarray(freq_hz, dtype=float)
    s = np.asarray(s, dtype=complex)
    _check_sweep(path, freq_hz, s)

    # name the ports in comment lines, then any notes
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq_hz, unit="Hz"), s=s, z0=REFERENCE_OHM,
                           f_unit="Hz")
    comments = [f"port {number} = {name}" for number, name in enumerate(ports, start=1)] + list(notes)
    network.comments = "\n".join(f" {comment}" for comment in comments)

    # write Touchstone v1 in Hz, real and imaginary
    try:
        network.write_touchstone(os.fspath(path), skrf_comment=False, form="ri")
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: scikit-rf cannot write it: {error}") from error


# Touchstone reading

def read_s2p(path, ports=("rfin", "rfout")):
    _check_ports(ports)
    _check_suffix(path)

    # check the project's lines
    port_names, option_lines, data_lines = _scan_lines(path)
    _check_port_names(path, port_names, ports)
    if option_lines != 1:
        raise MeasurementError(f"{path}: {option_lines} option lines such as '# Hz S RI R 50', expected one")

    # read through read_touchstone, because Network(path) first tries to unpickle the file
    network = skrf.Network()
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error", UserWarning)
            network.read_touchstone(os.fspath(path))
    except Exception as error:
        raise MeasurementError(f"{path}: scikit-rf cannot read it: {type(error).__name__}: {error}") from error

    # check what scikit-rf made of it
    if network.nports != 2:
        raise MeasurementError(f"{path}: scikit-rf reads {network.nports} ports, expected 2")
    if network.port_names is not None and tuple(network.port_names) != tuple(ports):
        raise MeasurementError(
            f"{path}: scikit-rf reads port names {', '.join(network.port_names)} from '! Port[n]' lines, "
            f"expected {', '.join(ports)}"
        )
    if network.noise is not None:
        raise MeasurementError(f"{path}: frequency falls after {network.f[-1]:g} Hz, so the rest reads as noise data")
    if len(network.f) != data_lines:
        raise MeasurementError(
            f"{path}: {data_lines} data lines read as {len(network.f)} frequency points, expected one a line"
        )
    _check_sweep(path, network.f, network.s)
    if not np.all(np.isfinite(network.z0)) or np.any(network.z0.real <= 0) or np.any(network.z0.imag != 0):
        raise MeasurementError(f"{path}: reference impedance {network.z0[0, 0]} is not a positive resistance")

    network.name = os.path.splitext(os.path.basename(path))[0]
    network.port_names = list(ports)
    return network
