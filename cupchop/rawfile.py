"""Reader for ngspice raw files (binary or ASCII, real or complex)."""
from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Return {vector name in lower case: numpy array} of the first plot in an ngspice raw file."""
    data = Path(path).read_bytes()
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends before the data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = _count(header, "no. variables", path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list is cut short")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: unreadable variable line {fields}")
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            break
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()

    variables = _count(header, "no. variables", path)
    points = _count(header, "no. points", path)
    if len(names) != variables or variables == 0:
        raise RawError(f"{path}: {len(names)} variables listed, header says {variables}")
    complex_values = "complex" in header.get("flags", "").lower()
    if line.startswith("Binary:"):
        table = _binary(data[position:], variables, points, complex_values, path)
    else:
        table = _ascii(data[position:].decode("latin-1"), variables, points, complex_values, path)
    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: data holds values that are not finite")
    return dict(zip(names, table.T))


def _count(header, key, path):
    try:
        value = int(header[key])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header has no valid '{key}'") from None
    if value < 0:
        raise RawError(f"{path}: negative '{key}'")
    return value


def _binary(body, variables, points, complex_values, path):
    width = 16 if complex_values else 8
    needed = points * variables * width
    if len(body) < needed:
        raise RawError(f"{path}: truncated, {len(body)} bytes of data for {needed}")
    values = np.frombuffer(body[:needed], dtype="<f8")
    if complex_values:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, variables)


def _ascii(text, variables, points, complex_values, path):
    tokens = text.split()
    table = np.empty((points, variables), dtype=complex if complex_values else float)
    position = 0
    try:
        for point in range(points):
            if int(tokens[position]) != point:
                raise RawError(f"{path}: point {point} is out of order")
            position += 1
            for variable in range(variables):
                if complex_values:
                    real, imaginary = tokens[position].split(",")
                    table[point, variable] = complex(float(real), float(imaginary))
                else:
                    table[point, variable] = float(tokens[position])
                position += 1
    except (IndexError, ValueError):
        raise RawError(f"{path}: truncated or garbled at point {point}") from None
    return table
