# ==============================================================================
# measure/wrdata.py
# Reader and writer for ngspice wrdata tables
# ==============================================================================

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import MeasureError

MIN_ROWS = 5


@dataclass
class Table:
    path: str
    scale_name: str
    scale: np.ndarray
    vectors: dict

    def __contains__(self, name):
        return name in self.vectors

    def __getitem__(self, name):
        if name not in self.vectors:
            known = ", ".join(self.vectors) or "none"
            raise MeasureError(f"{self.path}: no vector '{name}' (file has {known})")
        return self.vectors[name]

    def complex_vector(self, name):
        vector = self[name]
        if not np.iscomplexobj(vector):
            raise MeasureError(f"{self.path}: vector '{name}' is real, a complex one is needed")
        return vector


def _columns(path, names):
    # A name written twice in a row is the real and imaginary part of one vector.
    layout = []
    index = 0
    while index < len(names):
        name = names[index]
        is_complex = index + 1 < len(names) and names[index + 1] == name
        layout.append((name, is_complex))
        index += 2 if is_complex else 1

    seen = [name for name, _ in layout]
    for name in seen:
        if seen.count(name) > 1:
            raise MeasureError(f"{path}: vector '{name}' appears more than once in the header")
    return layout


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def read(path, min_rows=MIN_ROWS):
    path = str(path)
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = lines[0][1]
    if _is_number(header[0]):
        raise MeasureError(f"{path}: first line is numeric, the header is missing (set wr_vecnames)")
    if len(header) < 2:
        raise MeasureError(f"{path}: header names no vector")

    # parse rows
    width = len(header)
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != width:
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} fields, the header names {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds a non-numeric value") from None

    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least {min_rows} are needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite value in the data")

    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: scale '{header[0]}' is not strictly increasing")

    # assemble vectors
    vectors = {}
    column = 1
    for name, is_complex in _columns(path, header[1:]):
        if is_complex:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1

    return Table(path, header[0], scale, vectors)


def write(path, scale_name, scale, vectors):
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, vector in vectors.items():
        vector = np.asarray(vector)
        if np.iscomplexobj(vector):
            names += [name, name]
            columns += [vector.real, vector.imag]
        else:
            names.append(name)
            columns.append(vector.astype(float))

    lines = [" " + "".join(f"{name:<18s}" for name in names)]
    for row in np.column_stack(columns):
        lines.append(" " + "".join(f"{value: .10e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")
