import os

import numpy as np

REQUIRED_FIELDS = ("title", "plotname", "flags", "no. variables", "no. points")

# ngspice prints plan values with six significant digits, so the planned stop
# is only known to a few parts in a million
STOP_TOLERANCE = 1e-5


class RawFileError(Exception):
    pass


def read_raw(path, planned_stop=None):
    """Read a real ngspice raw file and return (scale, vectors by lower-case name)."""
    if not os.path.isfile(path):
        raise RawFileError(f"{path}: no such file")
    with open(path, "rb") as handle:
        data = handle.read()

    header, names, body, encoding = split_header(path, data)
    count = header["no. variables"]
    points = header["no. points"]

    if encoding == "binary":
        values = binary_values(path, body, count, points)
    else:
        values = ascii_values(path, body, count, points)

    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: data contains values that are not finite")

    vectors = {}
    for index, name in enumerate(names):
        vectors[name] = values[:, index]
    add_aliases(vectors)

    scale = values[:, 0]
    if names[0] == "time":
        check_time(path, scale, planned_stop)
    elif planned_stop is not None:
        raise RawFileError(f"{path}: scale is {names[0]}, not time, so it has no stop time")
    return scale, vectors


def split_header(path, data):
    header = {}
    names = []
    position = 0
    in_variables = False

    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before the data")
        try:
            line = data[position:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawFileError(f"{path}: header is not text near byte {position}")
        position = end + 1

        if line in ("Binary:", "Values:"):
            encoding = "binary" if line == "Binary:" else "ascii"
            break

        if in_variables and line.startswith(("\t", " ")) and line.strip():
            fields = line.split()
            if len(fields) < 3 or fields[0] != str(len(names)):
                raise RawFileError(f"{path}: bad variable line {line.strip()!r}")
            names.append(fields[1].lower())
            continue

        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: bad header line {line!r}")
        key = key.strip().lower()
        in_variables = key == "variables"
        if not in_variables:
            header[key] = value.strip()

    for field in REQUIRED_FIELDS:
        if field not in header:
            raise RawFileError(f"{path}: header has no {field!r} field")
    if "complex" in header["flags"].lower() or "real" not in header["flags"].lower():
        raise RawFileError(f"{path}: flags {header['flags']!r}, only real data is read")
    for field in ("no. variables", "no. points"):
        try:
            header[field] = int(header[field])
        except ValueError:
            raise RawFileError(f"{path}: {field!r} is {header[field]!r}, not a count")
    if header["no. variables"] < 1 or header["no. points"] < 1:
        raise RawFileError(f"{path}: header declares no data")
    if len(names) != header["no. variables"]:
        raise RawFileError(
            f"{path}: header declares {header['no. variables']} variables but lists {len(names)}"
        )
    if len(set(names)) != len(names):
        raise RawFileError(f"{path}: a variable name is listed twice")
    return header, names, data[position:], encoding


def binary_values(path, body, count, points):
    expected = count * points * 8
    if len(body) < expected:
        raise RawFileError(
            f"{path}: truncated, {len(body)} data bytes for {points} points of {count} variables"
            f" ({expected} bytes)"
        )
    if len(body) > expected:
        raise RawFileError(f"{path}: {len(body) - expected} bytes after the declared {points} points")
    return np.frombuffer(body, dtype="<f8").reshape(points, count).copy()


def ascii_values(path, body, count, points):
    try:
        tokens = body.decode("ascii").split()
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: ascii data is not text")
    record = count + 1
    if len(tokens) != points * record:
        raise RawFileError(
            f"{path}: {len(tokens)} ascii fields for {points} points of {count} variables"
        )
    values = np.empty((points, count))
    for point in range(points):
        fields = tokens[point * record:(point + 1) * record]
        if fields[0] != str(point):
            raise RawFileError(f"{path}: point {point} is numbered {fields[0]!r}")
        try:
            values[point] = [float(field) for field in fields[1:]]
        except ValueError:
            raise RawFileError(f"{path}: point {point} holds a field that is not a number")
    return values


def add_aliases(vectors):
    for name in list(vectors):
        if name.startswith("i(") and name.endswith(")"):
            vectors.setdefault(name[2:-1] + "#branch", vectors[name])
        elif name.endswith("#branch"):
            vectors.setdefault(f"i({name[:-7]})", vectors[name])


def check_time(path, time, planned_stop):
    if np.any(np.diff(time) < 0):
        raise RawFileError(f"{path}: time goes backwards")
    if planned_stop is None:
        return

    last = time[-1]
    step = time[-1] - time[-2] if len(time) > 1 else 0.0
    tolerance = STOP_TOLERANCE * abs(planned_stop)
    if last < planned_stop - tolerance:
        raise RawFileError(f"{path}: last time {last:.6g} s is short of the planned stop {planned_stop:.6g} s")
    if last > planned_stop + tolerance + step:
        raise RawFileError(f"{path}: last time {last:.6g} s is past the planned stop {planned_stop:.6g} s")


def require(vectors, *names):
    """Return the named vectors, raising RawFileError for any that is missing."""
    missing = [name for name in names if name.lower() not in vectors]
    if missing:
        raise RawFileError(f"raw file has no vector {', '.join(missing)}")
    return [vectors[name.lower()] for name in names]
