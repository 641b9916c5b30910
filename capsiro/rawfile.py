from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


@dataclass
class Plot:
    name: str
    scale: str
    vectors: dict
    title: str = ""
    flags: tuple = field(default_factory=tuple)

    @property
    def is_complex(self):
        return "complex" in self.flags

    def __len__(self):
        return len(self.vectors[self.scale])


# HEADER

REQUIRED_KEYS = ("plotname", "flags", "no. variables", "no. points")


def _next_line(data, position):
    end = data.find(b"\n", position)
    if end < 0:
        end = len(data)
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _parse_header(data, position, source):
    header = {}
    variables = []
    while True:
        if position >= len(data):
            raise RawFileError(f"{source}: header ends before its Values: or Binary: line")
        line, position = _next_line(data, position)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        if not colon or not key.strip() or "\x00" in line:
            raise RawFileError(f"{source}: garbled header line {line[:60]!r}")
        key = key.strip().lower()

        if key in ("values", "binary"):
            break

        if key == "variables":
            count = _header_int(header, "no. variables", source)
            for index in range(count):
                line, position = _next_line(data, position)
                fields = line.split()
                if len(fields) < 3 or fields[0] != str(index):
                    raise RawFileError(
                        f"{source}: garbled variable line {index} {line[:60]!r}")
                variables.append(fields[1])
            continue

        header[key] = value.strip()

    for required in REQUIRED_KEYS:
        if required not in header:
            raise RawFileError(f"{source}: header has no {required!r} line")
    if not variables:
        raise RawFileError(f"{source}: header has no variable list")
    flags = tuple(header["flags"].lower().split())
    if ("complex" in flags) == ("real" in flags):
        raise RawFileError(f"{source}: flags {header['flags']!r} say neither real nor complex")
    points = _header_int(header, "no. points", source)
    return header, variables, flags, points, key, position


def _header_int(header, key, source):
    if key not in header:
        raise RawFileError(f"{source}: {key!r} line is missing or out of order")
    try:
        number = int(header[key])
    except ValueError:
        raise RawFileError(f"{source}: {key!r} is {header[key]!r}, not a count") from None
    if number < 0 or (key == "no. variables" and number == 0):
        raise RawFileError(f"{source}: {key!r} is {number}")
    return number


# VALUES

def _read_binary(data, position, count, points, is_complex, source):
    width = 2 if is_complex else 1
    needed = points * count * width * 8
    available = len(data) - position
    if available < needed:
        complete = available // (count * width * 8)
        raise RawFileError(
            f"{source}: binary block is cut, {complete} of {points} points present")
    block = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position)
    block = block.reshape(points, count * width)
    if is_complex:
        block = block[:, 0::2] + 1j * block[:, 1::2]
    return block, position + needed


def _parse_value(token, is_complex, source, line_number):
    try:
        if is_complex:
            real, comma, imaginary = token.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imaginary))
        return float(token)
    except ValueError:
        raise RawFileError(
            f"{source}: line {line_number} has unparsable value {token!r}") from None


def _read_ascii(data, position, count, points, is_complex, source, first_line):
    values = np.empty((points, count), dtype=complex if is_complex else float)
    line_number = first_line
    point = 0
    column = 0
    while point < points:
        if position >= len(data):
            raise RawFileError(f"{source}: values end after {point} of {points} points")
        line, position = _next_line(data, position)
        line_number += 1
        tokens = line.split()
        if not tokens:
            continue
        if column == 0:
            if tokens[0] != str(point):
                if tokens[0].lower().startswith(("title:", "plotname:")):
                    raise RawFileError(
                        f"{source}: values end after {point} of {points} points")
                raise RawFileError(
                    f"{source}: line {line_number} should start point {point}, reads {line[:60]!r}")
            tokens = tokens[1:]
        for token in tokens:
            if column >= count:
                raise RawFileError(f"{source}: line {line_number} holds extra values")
            values[point, column] = _parse_value(token, is_complex, source, line_number)
            column += 1
        if column == count:
            point += 1
            column = 0
    return values, position, line_number


# READER

def read_raw(path):
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    data = path.read_bytes()
    source = str(path)
    if not data.strip():
        raise RawFileError(f"{source}: raw file is empty")

    plots = []
    position = 0
    while True:
        while position < len(data) and data[position:position + 1] in b" \t\r\n":
            position += 1
        if position >= len(data):
            break

        start = position
        header, variables, flags, points, kind, position = _parse_header(data, position, source)
        count = len(variables)
        if count != _header_int(header, "no. variables", source):
            raise RawFileError(f"{source}: variable list does not match its count")
        is_complex = "complex" in flags

        if kind == "binary":
            block, position = _read_binary(data, position, count, points, is_complex, source)
        else:
            first_line = data.count(b"\n", 0, position)
            block, position, _ = _read_ascii(
                data, position, count, points, is_complex, source, first_line)

        vectors = {}
        for index, name in enumerate(variables):
            key = name.lower()
            if key in vectors:
                raise RawFileError(f"{source}: vector {key!r} appears twice in one plot")
            vectors[key] = np.array(block[:, index])

        # The scale of a complex plot carries a zero imaginary part, so keep it real.
        scale = variables[0].lower()
        if is_complex and np.all(vectors[scale].imag == 0):
            vectors[scale] = vectors[scale].real.copy()

        plots.append(Plot(name=header["plotname"], scale=scale, vectors=vectors,
                          title=header.get("title", ""), flags=flags))
        if position <= start:
            raise RawFileError(f"{source}: reader made no progress at byte {start}")

    if not plots:
        raise RawFileError(f"{source}: no plot found")
    return plots


def find_plot(plots, prefix, index=None):
    matches = [plot for plot in plots if plot.name.lower().startswith(prefix.lower())]
    names = ", ".join(repr(plot.name) for plot in plots)
    if not matches:
        raise RawFileError(f"no plot named {prefix!r}..., plots are {names}")
    if index is None:
        if len(matches) > 1:
            raise RawFileError(
                f"{len(matches)} plots named {prefix!r}..., pass index to pick one")
        return matches[0]
    if not -len(matches) <= index < len(matches):
        raise RawFileError(f"plot {prefix!r}... number {index} absent, {len(matches)} found")
    return matches[index]


def vector(plot, name):
    key = name.lower()
    if key not in plot.vectors:
        known = ", ".join(sorted(plot.vectors)[:20])
        raise RawFileError(f"plot {plot.name!r} has no vector {name!r} (has {known})")
    return plot.vectors[key]


# WRITER

def write_raw(path, plots, binary=True):
    with open(path, "wb") as stream:
        for plot in plots:
            names = list(plot.vectors)
            if names[0] != plot.scale:
                names.remove(plot.scale)
                names.insert(0, plot.scale)
            is_complex = any(np.iscomplexobj(plot.vectors[name]) for name in names)
            columns = [np.asarray(plot.vectors[name], dtype=complex if is_complex else float)
                       for name in names]
            points = len(columns[0])
            if any(len(column) != points for column in columns):
                raise RawFileError(f"plot {plot.name!r}: vectors differ in length")

            lines = [f"Title: {plot.title or plot.name}",
                     f"Plotname: {plot.name}",
                     f"Flags: {'complex' if is_complex else 'real'}",
                     f"No. Variables: {len(names)}",
                     f"No. Points: {points}",
                     "Variables:"]
            for index, name in enumerate(names):
                kind = "time" if name == "time" else "frequency" if name == "frequency" else "voltage"
                lines.append(f"\t{index}\t{name}\t{kind}")
            lines.append("Binary:" if binary else "Values:")
            stream.write(("\n".join(lines) + "\n").encode("ascii"))

            table = np.column_stack(columns)
            if binary:
                if is_complex:
                    table = np.column_stack([table.real, table.imag]).reshape(
                        points, 2, len(names)).transpose(0, 2, 1).reshape(points, -1)
                stream.write(table.astype("<f8").tobytes())
                continue

            text = []
            for point in range(points):
                for column in range(len(names)):
                    value = table[point, column]
                    token = (f"{value.real:.16e},{value.imag:.16e}" if is_complex
                             else f"{value:.16e}")
                    prefix = f" {point}" if column == 0 else ""
                    text.append(f"{prefix}\t{token}")
                text.append("")
            stream.write(("\n".join(text) + "\n").encode("ascii"))
