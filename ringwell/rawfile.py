"""Reader for the raw files that the ngspice `write` command produces."""

import re
from pathlib import Path

import numpy as np

_KEY_LINE = re.compile(r"^([A-Za-z][A-Za-z. ]*):(.*)$")
_VARIABLE_LINE = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\S+)(\s+.*)?$")
_VOLTAGE_NAME = re.compile(r"^v\((.+)\)$")
_KNOWN_FLAGS = {"real", "padded"}


class RawFileError(Exception):
    """A raw file that is missing, damaged or not of the kind this reader takes."""


def read_raw(path):
    """Return the vectors of a one-plot real raw file, keyed by lower-case name.

    A vector stored as v(name) is also keyed by the bare name, unless the file holds
    a vector of that bare name itself.
    """
    path = Path(path)
    try:
        blob = path.read_bytes()
    except FileNotFoundError:
        raise RawFileError(f"{path}: no such raw file") from None
    except OSError as error:
        raise RawFileError(f"{path}: cannot read: {error.strerror}") from None
    if not blob:
        raise RawFileError(f"{path}: empty file")

    lines, encoding, data_start = _split_header(blob, path)
    names, points = _parse_header(lines, path)

    if encoding == "binary":
        table = _binary_values(blob, data_start, len(names), points, path)
    else:
        table = _ascii_values(blob[data_start:], len(names), points, path)

    return _key_vectors(names, table, path)


# HEADER

def _split_header(blob, path):
    lines = []
    position = 0
    while position < len(blob):
        end = blob.find(b"\n", position)
        if end < 0:
            end = len(blob)
        line = blob[position:end].decode("utf-8", errors="replace").rstrip("\r")
        position = end + 1
        marker = line.strip()
        if marker in ("Binary:", "Values:"):
            return lines, "binary" if marker == "Binary:" else "ascii", position
        lines.append(line)
    raise RawFileError(f"{path}: no Binary: or Values: line, so not a raw file or cut in its header")


def _parse_header(lines, path):
    fields = {}
    names = []
    in_variables = False
    for number, line in enumerate(lines, start=1):
        if in_variables:
            match = _VARIABLE_LINE.match(line)
            if not match:
                raise RawFileError(f"{path}: header line {number} is not a variable: {line!r}")
            if int(match.group(1)) != len(names):
                raise RawFileError(f"{path}: variable {match.group(1)} out of order at header line {number}")
            names.append(match.group(2).lower())
            continue
        match = _KEY_LINE.match(line)
        if not match:
            raise RawFileError(f"{path}: garbled header line {number}: {line!r}")
        key = match.group(1).strip().lower()
        fields[key] = match.group(2).strip()
        if key == "variables":
            if fields[key]:
                raise RawFileError(f"{path}: unexpected text after Variables: on header line {number}")
            in_variables = True

    for key in ("flags", "no. variables", "no. points"):
        if key not in fields:
            raise RawFileError(f"{path}: header has no {key.title()} line")
    if not in_variables:
        raise RawFileError(f"{path}: header has no Variables: block")

    flags = set(fields["flags"].lower().split())
    if "complex" in flags:
        raise RawFileError(f"{path}: complex plot; only real (transient) data is read")
    if not flags or not flags <= _KNOWN_FLAGS:
        raise RawFileError(f"{path}: unsupported flags {fields['flags']!r}")
    if "dimensions" in fields:
        raise RawFileError(f"{path}: multi-dimensional plot is not supported")

    variable_count = _header_count(fields, "no. variables", path)
    points = _header_count(fields, "no. points", path)
    if variable_count != len(names):
        raise RawFileError(f"{path}: header declares {variable_count} variables but lists {len(names)}")
    if variable_count == 0 or points == 0:
        raise RawFileError(f"{path}: plot holds no data ({variable_count} variables, {points} points)")
    return names, points


def _header_count(fields, key, path):
    text = fields[key]
    if not text.isdigit():
        raise RawFileError(f"{path}: {key.title()} is not a count: {text!r}")
    return int(text)


# VALUES

def _binary_values(blob, start, variable_count, points, path):
    expected = 8 * variable_count * points
    available = len(blob) - start
    if available < expected:
        raise RawFileError(f"{path}: truncated: {available} bytes of data, "
                           f"{expected} expected for {points} points of {variable_count} vectors")
    if available > expected:
        _reject_trailing(blob[start + expected:], path)
    table = np.frombuffer(blob, dtype="<f8", count=variable_count * points, offset=start)
    return table.reshape(points, variable_count)


def _ascii_values(body, variable_count, points, path):
    tokens = body.split()
    expected = points * (variable_count + 1)
    if len(tokens) < expected:
        raise RawFileError(f"{path}: truncated: {len(tokens)} values, {expected} expected "
                           f"for {points} points of {variable_count} vectors")
    if len(tokens) > expected:
        _reject_trailing(b" ".join(tokens[expected:]), path)

    try:
        table = np.array([float(token) for token in tokens], dtype=float)
    except ValueError:
        bad = next(token for token in tokens if not _is_float(token))
        raise RawFileError(f"{path}: value {bad.decode(errors='replace')!r} is not a real number") from None
    table = table.reshape(points, variable_count + 1)

    indices = table[:, 0]
    if not np.array_equal(indices, np.arange(points)):
        first = int(np.argmax(indices != np.arange(points)))
        raise RawFileError(f"{path}: point {first} is numbered {indices[first]:g}, count mismatch")
    return table[:, 1:]


def _reject_trailing(rest, path):
    if rest.lstrip().startswith((b"Title:", b"Plotname:")):
        raise RawFileError(f"{path}: holds more than one plot; write one plot per file")
    raise RawFileError(f"{path}: {len(rest)} bytes beyond the declared point count, count mismatch")


def _is_float(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


# NAMES

def _key_vectors(names, table, path):
    vectors = {}
    for column, name in enumerate(names):
        values = np.array(table[:, column], dtype=float)
        bad = ~np.isfinite(values)
        if bad.any():
            raise RawFileError(f"{path}: vector {name} holds NaN or infinite data "
                               f"from point {int(np.argmax(bad))}")
        if name in vectors:
            # ngspice writes a vector once per mention on the write line, so only a clash of data is an error.
            if not np.array_equal(vectors[name], values):
                raise RawFileError(f"{path}: two different vectors named {name}")
            continue
        vectors[name] = values

    for name in list(vectors):
        match = _VOLTAGE_NAME.match(name)
        if match and match.group(1) not in vectors:
            vectors[match.group(1)] = vectors[name]
    return vectors
