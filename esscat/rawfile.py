import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

__all__ = ["RawFileError", "Plot", "read_raw", "read_plot"]

_HEADER_LINE = re.compile(r"^([A-Za-z][A-Za-z. ]*):[ \t]*(.*)$")
_NEXT_HEADER = re.compile(rb"^[A-Za-z]", re.MULTILINE)
_MAX_HEADER_LINE = 65536


class RawFileError(ValueError):
    """A raw file that is empty, truncated or does not follow the ngspice format."""

    def __init__(self, path, message):
        super().__init__(f"{path}: {message}")
        self.path = Path(path)


@dataclass
class Plot:
    """One plot of a raw file. Vectors are looked up by name, ignoring case."""

    path: Path
    title: str
    date: str
    plotname: str
    flags: tuple
    names: list
    types: list
    vectors: dict = field(repr=False)
    header: dict = field(default_factory=dict, repr=False)

    @property
    def is_complex(self):
        return "complex" in self.flags

    @property
    def npoints(self):
        return len(self.vectors[self.names[0]])

    @property
    def scale(self):
        """The first vector (time, frequency or the swept source)."""
        return self.vectors[self.names[0]]

    def resolve(self, name):
        """Stored name for `name`. A bare node falls back to v(node) and x#branch to i(x)."""
        key = name.strip().lower()
        candidates = [key]
        if not key.startswith(("v(", "i(")):
            candidates.append(f"v({key})")
        if key.endswith("#branch"):
            candidates.append(f"i({key[:-len('#branch')]})")

        for candidate in candidates:
            found = [stored for stored in self.names if stored.lower() == candidate]
            if len(found) > 1:
                raise KeyError(f"{self.path}: plot '{self.plotname}' holds {len(found)} "
                               f"vectors named '{candidate}'")
            if found:
                return found[0]
        raise KeyError(f"{self.path}: plot '{self.plotname}' has no vector '{name}' "
                       f"(vectors: {', '.join(self.names)})")

    def __getitem__(self, name):
        return self.vectors[self.resolve(name)]

    def __contains__(self, name):
        try:
            self.resolve(name)
        except KeyError:
            return False
        return True

    def keys(self):
        return list(self.names)


def read_raw(path):
    """Read every plot of an ngspice raw file, in file order.

    Raises FileNotFoundError for a missing file and RawFileError for an
    empty, truncated or garbled one. Vectors are float64, or complex128 in a
    complex plot, except that the scale of a complex plot (frequency) is
    returned as float64 when its imaginary part is zero throughout. A plot
    without points counts as garbled. Nested sweeps come back flat.
    """
    path = Path(path)
    data = path.read_bytes()
    if not data.strip():
        raise RawFileError(path, "file is empty")

    plots = []
    position = 0
    while True:
        position = _skip_blank_lines(data, position)
        if position >= len(data):
            break
        plot, position = _read_plot(path, data, position, len(plots) + 1)
        plots.append(plot)
    return plots


def read_plot(path, plotname=None):
    """Read the one plot named `plotname` (case-insensitive), or the only plot of the file."""
    plots = read_raw(path)
    names = ", ".join(f"'{plot.plotname}'" for plot in plots)
    if plotname is None:
        if len(plots) != 1:
            raise RawFileError(path, f"holds {len(plots)} plots ({names}), name the one to read")
        return plots[0]

    found = [plot for plot in plots if plot.plotname.lower() == plotname.strip().lower()]
    if not found:
        raise RawFileError(path, f"has no plot '{plotname}' (plots: {names})")
    if len(found) > 1:
        raise RawFileError(path, f"holds {len(found)} plots named '{plotname}', use read_raw")
    return found[0]


def _skip_blank_lines(data, position):
    while position < len(data):
        end = data.find(b"\n", position)
        end = len(data) if end < 0 else end
        if data[position:end].strip():
            return position
        position = end + 1
    return len(data)


def _next_line(path, data, position, plot_number):
    if position >= len(data):
        raise RawFileError(path, f"plot {plot_number}: file ends inside the header")
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(path, f"plot {plot_number}: file ends inside the header")
    if end - position > _MAX_HEADER_LINE:
        raise RawFileError(path, f"plot {plot_number}: header line at byte {position} is too long")
    raw = data[position:end]
    try:
        line = raw.decode("utf-8").rstrip("\r")
    except UnicodeDecodeError:
        raise RawFileError(path, f"plot {plot_number}: header line at byte {position} "
                                 "is not text") from None
    return line, end + 1


def _header_int(path, header, key, plot_number, minimum):
    label = key.title()
    if key not in header:
        raise RawFileError(path, f"plot {plot_number}: header has no '{label}' line")
    text = header[key].strip()
    try:
        value = int(text)
    except ValueError:
        raise RawFileError(path, f"plot {plot_number}: '{label}' is '{text}', "
                                 "not a whole number") from None
    if value < minimum:
        raise RawFileError(path, f"plot {plot_number}: '{label}' is {value}, "
                                 f"at least {minimum} is needed")
    return value


def _read_plot(path, data, position, plot_number):
    header = {}
    names = []
    types = []

    # HEADER
    while True:
        line_start = position
        line, position = _next_line(path, data, position, plot_number)
        if not line.strip():
            raise RawFileError(path, f"plot {plot_number}: blank line inside the header "
                                     f"at byte {line_start}")
        match = _HEADER_LINE.match(line)
        if not match:
            raise RawFileError(path, f"plot {plot_number}: bad header line '{line[:80]}'")
        key = match.group(1).strip().lower()
        value = match.group(2)

        if key in ("values", "binary"):
            if value.strip():
                raise RawFileError(path, f"plot {plot_number}: text after '{match.group(1)}:'")
            section = key
            break
        if key != "variables":
            if key in header and key != "option":
                raise RawFileError(path, f"plot {plot_number}: '{match.group(1)}' appears twice")
            header[key] = value
            continue

        # Variables list, one line each, sometimes starting on the keyword line
        count = _header_int(path, header, "no. variables", plot_number, 1)
        pending = [value] if value.strip() else []
        while len(names) < count:
            if pending:
                entry = pending.pop()
            else:
                entry, position = _next_line(path, data, position, plot_number)
            fields = entry.split()
            if len(fields) < 3 or fields[0] != str(len(names)):
                raise RawFileError(path, f"plot {plot_number}: variable {len(names)} of {count} "
                                         f"is garbled ('{entry.strip()[:80]}')")
            names.append(fields[1])
            types.append(fields[2])

    plotname = header.get("plotname", "").strip()
    label = f"plot {plot_number} ('{plotname}')" if plotname else f"plot {plot_number}"
    if not plotname:
        raise RawFileError(path, f"{label}: header has no 'Plotname' line")
    if "flags" not in header:
        raise RawFileError(path, f"{label}: header has no 'Flags' line")
    flags = tuple(header["flags"].lower().split())
    if ("real" in flags) == ("complex" in flags):
        raise RawFileError(path, f"{label}: flags '{header['flags']}' give neither real "
                                 "nor complex data")
    if "unpadded" in flags:
        raise RawFileError(path, f"{label}: unpadded plots are not supported")
    count = _header_int(path, header, "no. variables", plot_number, 1)
    points = _header_int(path, header, "no. points", plot_number, 1)
    if len(names) != count:
        raise RawFileError(path, f"{label}: header lists {len(names)} variables, "
                                 f"'No. Variables' says {count}")
    is_complex = "complex" in flags

    # DATA
    if section == "binary":
        values, position = _binary_values(path, data, position, label, points, count, is_complex)
    else:
        values, position = _ascii_values(path, data, position, label, points, count, is_complex)

    vectors = {}
    for index, name in enumerate(names):
        column = np.ascontiguousarray(values[:, index])
        if is_complex and index == 0 and not np.any(column.imag):
            column = np.ascontiguousarray(column.real)
        vectors[name] = column

    plot = Plot(path=path, title=header.get("title", "").strip(),
                date=header.get("date", "").strip(), plotname=plotname, flags=flags,
                names=names, types=types, vectors=vectors, header=header)
    return plot, position


def _binary_values(path, data, position, label, points, count, is_complex):
    width = 2 if is_complex else 1
    needed = points * count * width * 8
    available = len(data) - position
    if available < needed:
        raise RawFileError(path, f"{label}: binary data is truncated, {available} bytes "
                                 f"for {points} points of {count} variables ({needed} bytes)")
    values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position)
    if is_complex:
        values = values.reshape(points, count, 2)
        values = values[..., 0] + 1j * values[..., 1]
    else:
        values = values.reshape(points, count).copy()

    # Anything after the data must be the next plot, so a point count that is too low shows here
    end = position + needed
    following = _skip_blank_lines(data, end)
    if following < len(data) and not data.startswith(b"Title:", following):
        raise RawFileError(path, f"{label}: {len(data) - end} bytes after the declared "
                                 f"{points} points are not a new plot (wrong point count?)")
    return values, end


def _ascii_values(path, data, position, label, points, count, is_complex):
    match = _NEXT_HEADER.search(data, position)
    end = match.start() if match else len(data)
    block = data[position:end]
    if not block.endswith(b"\n"):
        raise RawFileError(path, f"{label}: file ends inside a line of values (truncated?)")

    try:
        tokens = np.array(block.decode("ascii").split())
    except UnicodeDecodeError:
        raise RawFileError(path, f"{label}: values section holds non-text bytes") from None
    expected = points * (count + 1)
    if tokens.size != expected:
        raise RawFileError(path, f"{label}: values section holds {tokens.size} entries, "
                                 f"{points} points of {count} variables need {expected} "
                                 "(wrong point count or truncated?)")
    table = tokens.reshape(points, count + 1)

    indices = table[:, 0]
    wanted = np.arange(points).astype(str)
    if not np.array_equal(indices, wanted):
        bad = int(np.argmax(indices != wanted))
        raise RawFileError(path, f"{label}: point {bad} is labelled '{indices[bad]}'")

    cells = table[:, 1:]
    try:
        if is_complex:
            commas = np.char.count(cells, ",")
            if np.any(commas != 1):
                bad = cells[commas != 1][0]
                raise RawFileError(path, f"{label}: '{bad}' is not a complex value 're,im'")
            parts = np.char.partition(cells, ",")
            values = parts[..., 0].astype(float) + 1j * parts[..., 2].astype(float)
        else:
            values = cells.astype(float)
    except ValueError as error:
        if isinstance(error, RawFileError):
            raise
        raise RawFileError(path, f"{label}: non-numeric value ({error})") from None
    return values, end
