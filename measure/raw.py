from pathlib import Path

import numpy as np

HEADER_KEYS = ("title", "date", "command", "option", "plotname", "flags", "no. variables",
               "no. points", "dimensions")


class RawFileError(ValueError):
    pass


def read_plots(path):
    """Read every plot of an ngspice raw file, binary or ascii.

    Returns a list of (plotname, {vector name: numpy array}). Complex plots
    give complex arrays. A missing, truncated or garbled file raises.
    """
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    data = path.read_bytes()
    if not data:
        raise RawFileError(f"{path}: empty raw file")

    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
    return plots


def read_raw(path, plot=-1):
    """Vectors of one plot (the last by default, or the first whose name contains plot)."""
    plots = read_plots(path)
    if isinstance(plot, str):
        for name, vectors in plots:
            if plot.lower() in name.lower():
                return vectors
        raise RawFileError(f"{path}: no plot named {plot!r}")
    return plots[plot][1]


def signal(vectors, name):
    """One vector by node name (ip, v(ip) or V(IP)), or a difference "ip,in"."""
    names = [part.strip() for part in name.split(",")]
    if len(names) == 2:
        return signal(vectors, names[0]) - signal(vectors, names[1])
    if len(names) != 1 or not names[0]:
        raise KeyError(f"cannot read signal {name!r}")
    wanted = names[0].lower()
    lookup = {key.lower(): value for key, value in vectors.items()}
    for key in (wanted, f"v({wanted})"):
        if key in lookup:
            return lookup[key]
    raise KeyError(f"no vector {name!r} in the raw file")


def _read_plot(data, position, path):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends early")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if not line.strip():
            continue
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            break
        if key == "variables":
            count = _header_int(header, "no. variables", path)
            for index in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: variable list ends early")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3 or fields[0] != str(index):
                    raise RawFileError(f"{path}: bad variable line {fields}")
                names.append(fields[1])
            continue
        if key not in HEADER_KEYS:
            raise RawFileError(f"{path}: unexpected header line {line[:60]!r}")
        header[key] = value.strip()

    count = _header_int(header, "no. variables", path)
    points = _header_int(header, "no. points", path)
    if len(names) != count or count < 1:
        raise RawFileError(f"{path}: {len(names)} variables listed, {count} declared")
    flags = header.get("flags", "real").lower().split()
    if "unpadded" in flags:
        raise RawFileError(f"{path}: unpadded plots are not supported")
    is_complex = "complex" in flags

    if key == "binary":
        width = count * (2 if is_complex else 1)
        size = width * points * 8
        if len(data) - position < size:
            raise RawFileError(f"{path}: binary data truncated "
                               f"({len(data) - position} of {size} bytes)")
        table = np.frombuffer(data, dtype="<f8", count=width * points, offset=position)
        table = table.reshape(points, width)
        position += size
        if is_complex:
            table = table[:, 0::2] + 1j * table[:, 1::2]
    else:
        table, position = _read_values(data, position, count, points, is_complex, path)

    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: data holds values that are not finite")
    vectors = {name: np.array(table[:, index]) for index, name in enumerate(names)}
    if names[0].lower() == "time" and np.any(np.diff(vectors[names[0]].real) < 0):
        raise RawFileError(f"{path}: time is not monotonic")
    return (header.get("plotname", ""), vectors), position


def _read_values(data, position, count, points, is_complex, path):
    table = np.zeros((points, count), dtype=complex if is_complex else float)
    lines = data[position:].split(b"\n")
    consumed = 0
    row = 0
    column = 0
    for line in lines:
        consumed += len(line) + 1
        text = line.decode("latin-1").strip()
        if not text:
            if row == points:
                break
            continue
        if row == points:
            consumed -= len(line) + 1
            break
        fields = text.split()
        if column == 0:
            if len(fields) != 2 or fields[0] != str(row):
                raise RawFileError(f"{path}: bad value line {text[:60]!r} at point {row}")
            fields = fields[1:]
        if len(fields) != 1:
            raise RawFileError(f"{path}: bad value line {text[:60]!r} at point {row}")
        table[row, column] = _number(fields[0], is_complex, path)
        column += 1
        if column == count:
            column = 0
            row += 1
    if row != points or column != 0:
        raise RawFileError(f"{path}: ascii data truncated at point {row} of {points}")
    return table, position + min(consumed, len(data) - position)


def _number(text, is_complex, path):
    try:
        if is_complex:
            real, imag = text.split(",")
            return complex(float(real), float(imag))
        return float(text)
    except ValueError as error:
        raise RawFileError(f"{path}: bad number {text!r}") from error


def _header_int(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: header has no valid {key!r}") from error
