# ============================================================================
# readers.py : wrdata tables and ASCII raw files
# ============================================================================
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from meas.common import MeasError


# ----------------------------------------------------------------------------
# wrdata tables
# ----------------------------------------------------------------------------

def _number(token, path, line):
    try:
        value = float(token)
    except ValueError:
        raise MeasError(f"{path}:{line}: '{token}' is not a number") from None
    if not math.isfinite(value):
        raise MeasError(f"{path}:{line}: value '{token}' is not finite")
    return value


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_table(folder, filename, columns):
    """Columns of a wrdata file, taken by position and keyed by the given names."""
    path = Path(folder) / filename
    if not path.is_file():
        raise MeasError(f"{path} is missing")
    text = path.read_text(errors="replace")
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasError(f"{path} is empty")

    header = lines[0][1]
    if all(_is_number(token) for token in header):
        raise MeasError(f"{path} has no line of vector names (set wr_vecnames)")
    if len(header) != len(columns):
        raise MeasError(f"{path} has {len(header)} columns ({' '.join(header)}), "
                        f"expected {len(columns)} ({' '.join(columns)})")
    if len(lines) < 2:
        raise MeasError(f"{path} has no data rows")

    data = np.empty((len(lines) - 1, len(columns)))
    for row, (number, tokens) in enumerate(lines[1:]):
        if len(tokens) != len(columns):
            raise MeasError(f"{path}:{number}: {len(tokens)} values, expected {len(columns)}")
        data[row] = [_number(token, path, number) for token in tokens]
    return {name: data[:, index] for index, name in enumerate(columns)}


# ----------------------------------------------------------------------------
# ASCII raw files
# ----------------------------------------------------------------------------

@dataclass
class Plot:
    name: str
    names: list
    types: list
    values: np.ndarray          # one row a point, one column a vector


def node_name(name):
    """Lower-case node name with any v( ) wrapper removed."""
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def _header_value(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise MeasError(f"{path}: header has no valid '{key}' line") from None


def _value(token, complex_data, path):
    try:
        if complex_data:
            real, imaginary = token.split(",")
            value = complex(float(real), float(imaginary))
        else:
            value = float(token)
    except ValueError:
        raise MeasError(f"{path}: '{token}' is not a number") from None
    if not np.isfinite(value):
        raise MeasError(f"{path}: value '{token}' is not finite")
    return value


def read_raw(path):
    """Every plot of an ngspice ASCII raw file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    plots = []
    index = 0
    while index < len(lines):
        if not lines[index].strip():
            index += 1
            continue

        # header lines up to the list of vectors
        header = {}
        while index < len(lines) and lines[index].strip().lower() != "variables:":
            key, colon, value = lines[index].partition(":")
            if not colon:
                raise MeasError(f"{path}:{index + 1}: unexpected line '{lines[index].strip()}'")
            if key.strip().lower() == "binary":
                raise MeasError(f"{path} is a binary raw file (set filetype=ascii)")
            header[key.strip().lower()] = value.strip()
            index += 1
        if index == len(lines):
            raise MeasError(f"{path}: no 'Variables:' section")
        count = _header_value(header, "no. variables", path)
        points = _header_value(header, "no. points", path)
        complex_data = "complex" in header.get("flags", "").lower()
        index += 1

        # vector names and types
        names, types = [], []
        for _ in range(count):
            fields = lines[index].split() if index < len(lines) else []
            if len(fields) < 3:
                raise MeasError(f"{path}:{index + 1}: bad vector line")
            names.append(fields[1].lower())
            types.append(fields[2].lower())
            index += 1
        if index == len(lines) or lines[index].strip().lower() != "values:":
            raise MeasError(f"{path}:{index + 1}: expected 'Values:'")
        index += 1

        # point index, then one value a vector, until the next plot's header
        tokens = []
        while index < len(lines) and not lines[index][:1].isalpha():
            tokens.extend(lines[index].split())
            index += 1
        if points == 0 or len(tokens) != points * (count + 1):
            raise MeasError(f"{path}: plot '{header.get('plotname', '')}' holds {len(tokens)} "
                            f"values, expected {points} points of {count} vectors")
        rows = [tokens[start + 1:start + 1 + count] for start in range(0, len(tokens), count + 1)]
        values = np.array([[_value(token, complex_data, path) for token in row] for row in rows])
        plots.append(Plot(header.get("plotname", ""), names, types, values))

    if not plots:
        raise MeasError(f"{path} is empty")
    return plots
