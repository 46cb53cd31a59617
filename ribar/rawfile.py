"""ngspice raw files (binary or ASCII, real or complex), one or more plots."""

from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Every plot in the file, as a list of {vector name (lower case): numpy array}."""
    data = Path(path).read_bytes()
    plots, position = [], 0
    while position < len(data):
        header, position = _header(data, position)
        if header is None:
            break
        plot, position = _values(data, position, header)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots


def last(path):
    return read(path)[-1]


def _header(data, position):
    header = {"names": []}
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            if header["names"] or len(header) > 1:
                raise RawError("the header ends before its data")
            return None, len(data)
        line = data[position:end].decode("latin-1")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            header["format"] = key
            break
        if key == "no. variables":
            header["count"] = int(value)
        elif key == "no. points":
            header["points"] = int(value)
        elif key == "flags":
            header["complex"] = "complex" in value.lower()
        elif key == "variables":
            for _ in range(header.get("count", 0)):
                end = data.find(b"\n", position)
                words = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 2:
                    raise RawError(f"garbled variable line {words}")
                header["names"].append(words[1].lower())
    for key in ("count", "points", "format"):
        if key not in header:
            raise RawError(f"the header lacks '{key}'")
    if len(header["names"]) != header["count"]:
        raise RawError("the variable list is short")
    return header, position


def _values(data, position, header):
    count, points, is_complex = header["count"], header["points"], header.get("complex", False)
    width = 2 if is_complex else 1
    if header["format"] == "binary":
        size = count * points * width * 8
        if position + size > len(data):
            raise RawError(f"the file holds fewer than the {points} points its header promises")
        block = np.frombuffer(data, dtype="<f8", count=count * points * width, offset=position)
        position += size
        block = block.reshape(points, count * width)
        if is_complex:
            block = block[:, 0::2] + 1j * block[:, 1::2]
    else:
        numbers = []
        text = data[position:].decode("latin-1").split("\n")
        used = 0
        for line in text:
            used += len(line) + 1
            words = line.split()
            if not words:
                continue
            if words[0].endswith(":"):
                used -= len(line) + 1
                break
            value = words[-1]
            if is_complex:
                real, imaginary = value.split(",")
                numbers.append(complex(float(real), float(imaginary)))
            else:
                numbers.append(float(value))
            if len(numbers) == count * points:
                break
        position += used
        if len(numbers) != count * points:
            raise RawError(f"the file holds {len(numbers)} values, not {count * points}")
        block = np.array(numbers).reshape(points, count)
    plot = {_bare(name): np.array(block[:, n]) for n, name in enumerate(header["names"])}
    return plot, position


def _bare(name):
    """ngspice writes node voltages as v(node) or as node alone; keep node alone."""
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def vector(plot, name):
    """A vector by its ngspice name; v(node) and node are the same."""
    key = name.lower()
    for candidate in (key, key[2:-1] if key.startswith("v(") and key.endswith(")") else f"v({key})"):
        if candidate in plot:
            return plot[candidate]
    raise RawError(f"no vector {name} in the plot (it has {len(plot)} vectors)")
