"""ngspice raw files, binary or ASCII, real transient data."""

from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """{vector name in lower case: numpy array} of the first plot, with 'time'."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    blob = path.read_bytes()
    header = {}
    names = []
    position = 0
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends before the data")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _count(header, "no. variables", path)
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list is cut short")
                words = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3 or not words[0].isdigit():
                    raise RawError(f"{path}: garbled variable line {words!r}")
                names.append(words[1].lower())
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()
    if "complex" in header.get("flags", "").lower():
        raise RawError(f"{path}: complex data is not a transient")
    count, points = _count(header, "no. variables", path), _count(header, "no. points", path)
    if len(names) != count or not names or names[0] != "time":
        raise RawError(f"{path}: expected {count} variables starting with time, found {names[:3]}")
    if key == "binary":
        data = np.frombuffer(blob, dtype="<f8", count=count * points, offset=position) if len(blob) - position >= 8 * count * points else None
        if data is None:
            raise RawError(f"{path}: {points} points of {count} variables announced, data is cut short")
    else:
        data = _ascii_values(blob[position:].decode("latin-1"), count, points, path)
    table = data.reshape(points, count)
    vectors = {name: np.array(table[:, index]) for index, name in enumerate(names)}
    vectors["time"] = np.abs(vectors["time"])
    if points < 2 or np.any(np.diff(vectors["time"]) < 0):
        raise RawError(f"{path}: time is not increasing")
    return vectors


def _count(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header has no valid '{key}'") from None


def _ascii_values(text, count, points, path):
    words = text.split()
    values = []
    index = 0
    for _ in range(points):
        if index >= len(words) or not words[index].isdigit():
            raise RawError(f"{path}: ASCII point is cut short or garbled")
        index += 1
        try:
            values.extend(float(word) for word in words[index:index + count])
        except ValueError:
            raise RawError(f"{path}: ASCII value is not a number") from None
        index += count
    if len(values) != count * points:
        raise RawError(f"{path}: ASCII data is cut short")
    return np.array(values)


def vector(vectors, name):
    """The vector v(name), under any of the spellings ngspice uses."""
    key = name.lower()

    # a macro extracted flat keeps only the top instance's dot (xmacro.xg0c0.bl is xmacro.xg0c0_bl)
    head, _, rest = key.partition(".")
    flat = f"{head}.{rest.replace('.', '_')}" if rest else key
    for spelling in (f"v({key})", key, f"v({flat})", flat):
        if spelling in vectors:
            return vectors[spelling]
    raise RawError(f"no vector {name} in the raw file")
