import time as clock
from pathlib import Path

import numpy as np

from .errors import RawFileError, VectorError

REQUIRED = ("Title", "Date", "Plotname", "Flags", "No. Variables", "No. Points")
OPTIONAL = ("Command", "Option", "Dimensions")


class RawData:
    def __init__(self, path, header, names, data):
        self.path = path
        self.header = header
        self.names = names
        self.data = data

    @property
    def plotname(self):
        return self.header["Plotname"]

    def vector(self, name):
        key = name.lower()
        if key not in self.data:
            raise VectorError(f"{self.path}: no vector {name!r} (present: {', '.join(self.names)})")
        values = self.data[key]
        if not np.all(np.isfinite(values)):
            raise VectorError(f"{self.path}: vector {name!r} holds NaN or infinite values")
        return values

    def time(self):
        if self.names[0] != "time":
            raise VectorError(f"{self.path}: scale is {self.names[0]!r}, not time ({self.plotname})")
        values = self.vector("time")
        if np.any(np.diff(values) < 0):
            raise VectorError(f"{self.path}: time runs backwards")
        return values


def _garbled(path, number, line, why):
    return RawFileError(f"{path}: header line {number}: {why}: {line!r}")


def read_raw(path):
    """Read the first plot of an ngspice raw file, binary or ASCII."""
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: can't read raw file ({error.strerror})") from None

    header = {}
    variables = []
    position = 0
    number = 0
    section = None
    while section is None:
        end = content.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before the data section")
        number += 1
        try:
            line = content[position:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawFileError(f"{path}: header line {number} is not text") from None
        position = end + 1

        if line in ("Binary:", "Values:"):
            section = line
        elif line == "Variables:":
            if "No. Variables" not in header:
                raise _garbled(path, number, line, "variables listed before their count")
            variables = []
            while len(variables) < header["No. Variables"]:
                end = content.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: header ends inside the variable list")
                number += 1
                line = content[position:end].decode("ascii", "replace").rstrip("\r")
                position = end + 1
                fields = line.split()
                if not line[:1].isspace() or len(fields) < 3 or fields[0] != str(len(variables)):
                    raise _garbled(path, number, line, "bad variable line")
                variables.append(fields[1].lower())
            header["Variables"] = variables
        else:
            key, colon, value = line.partition(":")
            if not colon or key not in REQUIRED + OPTIONAL:
                raise _garbled(path, number, line, "unknown header line")
            value = value.strip()
            if key in ("No. Variables", "No. Points"):
                if not value.isdigit() or int(value) == 0:
                    raise _garbled(path, number, line, "bad count")
                value = int(value)
            header[key] = value

    missing = [key for key in REQUIRED + ("Variables",) if key not in header]
    if missing:
        raise RawFileError(f"{path}: header lacks {', '.join(missing)}")
    flags = header["Flags"].split()
    if "complex" in flags:
        is_complex = True
    elif "real" in flags:
        is_complex = False
    else:
        raise RawFileError(f"{path}: unknown flags {header['Flags']!r}")
    if len(set(variables)) != len(variables):
        raise RawFileError(f"{path}: a variable name repeats")

    count = header["No. Variables"]
    points = header["No. Points"]
    body = content[position:]
    if section == "Binary:":
        table = _binary(path, body, points, count, is_complex)
    else:
        table = _ascii(path, body, points, count, is_complex)

    data = {name: table[:, index] for index, name in enumerate(variables)}
    data[variables[0]] = data[variables[0]].real.copy()
    return RawData(path, header, variables, data)


def _binary(path, body, points, count, is_complex):
    width = 16 if is_complex else 8
    size = points * count * width
    if len(body) < size:
        raise RawFileError(
            f"{path}: truncated, {len(body)} data bytes where the header needs {size}"
        )
    rest = body[size:].lstrip()
    if rest and not rest.startswith(b"Title:"):
        raise RawFileError(f"{path}: {len(body) - size} bytes after the data are not another plot")
    values = np.frombuffer(body[:size], dtype="<f8")
    if is_complex:
        return values.reshape(points, count, 2) @ np.array([1, 1j])
    return values.reshape(points, count)


def _ascii(path, body, points, count, is_complex):
    # further plots start with a Title line, so stop there
    text = body.decode("ascii", "replace").split("\nTitle:")[0]
    tokens = text.split()
    if len(tokens) < points * (count + 1):
        raise RawFileError(
            f"{path}: truncated, {len(tokens)} values where the header needs {points * (count + 1)}"
        )
    table = np.zeros((points, count), dtype=complex if is_complex else float)
    try:
        for point in range(points):
            row = tokens[point * (count + 1):(point + 1) * (count + 1)]
            if int(row[0]) != point:
                raise ValueError(f"point {row[0]} where {point} was expected")
            for index, token in enumerate(row[1:]):
                if is_complex:
                    real, imaginary = token.split(",")
                    table[point, index] = complex(float(real), float(imaginary))
                else:
                    table[point, index] = float(token)
    except ValueError as error:
        raise RawFileError(f"{path}: bad ASCII data ({error})") from None
    return table


def _kind(name):
    if name in ("time", "frequency"):
        return name
    return "current" if name.startswith("i(") else "voltage"


def write_raw(path, vectors, title="measure", plotname="Transient Analysis"):
    """Write vectors (scale first) as an ngspice binary raw file."""
    names = [name.lower() for name in vectors]
    columns = [np.asarray(values) for values in vectors.values()]
    points = len(columns[0])
    if any(len(column) != points for column in columns):
        raise VectorError("vectors differ in length")
    is_complex = any(np.iscomplexobj(column) for column in columns)

    lines = [
        f"Title: {title}",
        f"Date: {clock.asctime()}",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if is_complex else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{_kind(name)}" for index, name in enumerate(names)]
    lines.append("Binary:")

    table = np.column_stack(columns)
    if is_complex:
        table = np.stack([table.real, table.imag], axis=-1)
    Path(path).write_bytes(("\n".join(lines) + "\n").encode("ascii") + table.astype("<f8").tobytes())
