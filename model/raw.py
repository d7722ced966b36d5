from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    name: str
    names: list        # vector names as ngspice wrote them, time or frequency first
    data: np.ndarray  # one row a vector

    def vector(self, name):
        """One vector by name. 'out' finds v(out), and 'v1#branch' finds i(v1)."""
        wanted = _canonical(name)
        for index, stored in enumerate(self.names):
            if _canonical(stored) == wanted:
                return self.data[index]
        raise RawError(f"no vector {name!r} in plot {self.name!r}; it holds {', '.join(self.names)}")


def _canonical(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    if name.endswith("#branch"):
        return f"i({name[:-7]})"
    return name


def plots(path):
    """Every plot in the file, in the order written."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"raw file {path} does not exist")
    content = path.read_bytes()
    if not content:
        raise RawError(f"raw file {path} is empty")

    found = []
    position = 0
    while position < len(content):
        if not content[position:].strip():
            break
        plot, position = _read_plot(content, position, path)
        found.append(plot)
    return found


def _read_plot(content, position, path):
    header = {}
    names = []
    while True:
        end = content.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends before its data (truncated)")
        try:
            line = content[position:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawError(f"{path}: garbled header at byte {position}") from None
        position = end + 1
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"{path}: garbled header line {line[:60]!r}")
        key = key.strip().lower()
        if key == "variables":
            count = _header_count(header, "no. variables", path)
            for _ in range(count):
                end = content.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list is truncated")
                fields = content[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(fields) < 2 or not fields[0].isdigit():
                    raise RawError(f"{path}: garbled variable line {fields}")
                names.append(fields[1])
        elif key in ("binary", "values"):
            break
        else:
            header[key] = value.strip()

    count = _header_count(header, "no. variables", path)
    points = _header_count(header, "no. points", path)
    if len(names) != count:
        raise RawError(f"{path}: {count} variables announced, {len(names)} listed")
    complex_data = "complex" in header.get("flags", "").lower()
    if key == "binary":
        data, position = _binary(content, position, count, points, complex_data, path)
    else:
        data, position = _ascii(content, position, count, points, complex_data, path)
    plot = Plot(title=header.get("title", ""), name=header.get("plotname", ""), names=names, data=data)
    return plot, position


def _header_count(header, key, path):
    try:
        return int(header[key])
    except KeyError:
        raise RawError(f"{path}: header has no '{key}' line") from None
    except ValueError:
        raise RawError(f"{path}: garbled '{key}' line: {header[key]!r}") from None


def _binary(content, position, count, points, complex_data, path):
    width = 16 if complex_data else 8
    size = count * points * width
    if len(content) - position < size:
        found = (len(content) - position) // (count * width)
        raise RawError(f"{path}: truncated, {points} points announced and {found} present")
    values = np.frombuffer(content, dtype="<f8", count=size // 8, offset=position)
    if complex_data:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, count).T.copy(), position + size


def _ascii(content, position, count, points, complex_data, path):
    data = np.empty((count, points), dtype=complex if complex_data else float)
    lines = iter(content[position:].split(b"\n"))
    used = 0
    for point in range(points):
        for variable in range(count):
            fields = []
            while not fields:
                try:
                    line = next(lines)
                except StopIteration:
                    raise RawError(f"{path}: truncated, {points} points announced and {point} present") from None
                used += len(line) + 1
                fields = line.split()
            # the first value of a point carries the point index before it
            if variable == 0:
                if len(fields) != 2 or int(fields[0]) != point:
                    raise RawError(f"{path}: garbled value line at point {point}: {line[:60]!r}")
                fields = fields[1:]
            try:
                if complex_data:
                    real, imaginary = fields[0].split(b",")
                    data[variable, point] = complex(float(real), float(imaginary))
                else:
                    data[variable, point] = float(fields[0])
            except ValueError:
                raise RawError(f"{path}: garbled value at point {point}: {fields[0][:40]!r}") from None
    return data, position + used


def read(path, names=None):
    """Time and vectors of the transient plot in a raw file.

    Returns (time, {name: array}). names picks vectors (every one when None) and the
    dictionary keeps the caller's spelling.
    """
    found = plots(path)
    transients = [plot for plot in found if plot.name.lower().startswith("transient")]
    if not transients:
        raise RawError(f"{path} holds no transient plot, only {[plot.name for plot in found]}")
    if len(transients) > 1:
        raise RawError(f"{path} holds {len(transients)} transient plots; write one a file")
    plot = transients[0]
    if not plot.names or plot.names[0].lower() != "time":
        raise RawError(f"{path}: the transient plot does not start with time")
    time = plot.data[0]
    if names is None:
        names = plot.names[1:]
    vectors = {name: plot.vector(name) for name in names}
    if time.size == 0:
        raise RawError(f"{path}: the transient plot has no points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise RawError(f"{path}: time is not finite and increasing (garbled data)")
    for name, vector in vectors.items():
        if not np.all(np.isfinite(vector)):
            raise RawError(f"{path}: vector {name!r} holds values that are not finite (garbled data)")
    return time, vectors
