"""Reader for ngspice raw files (binary and ASCII, real data)."""

from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


class Vectors(dict):
    """Vectors of one plot, keyed by lower-case name as ngspice writes it.

    ngspice 45 names node voltages v(cmp) or v(x1.node), source currents
    i(vdda) or i(v.x1.vsense), and saved device quantities i(@m1[id]).
    A missing key is retried in the other usual spellings, so vectors['cmp']
    finds v(cmp) and vectors['vdda#branch'] finds i(vdda).  Only indexing
    does this, while `in` and get() see the stored names alone.
    """

    def __init__(self, items=(), title="", plotname=""):
        super().__init__(items)
        self.title = title
        self.plotname = plotname

    def __missing__(self, name):
        key = str(name).strip().lower()
        for candidate in _spellings(key):
            if dict.__contains__(self, candidate):
                return dict.__getitem__(self, candidate)
        raise KeyError(f"no vector {name!r} in plot {self.plotname!r}; "
                       f"it holds {', '.join(sorted(self))}")


def _spellings(key):
    yield key
    inner = key[2:-1] if key[:2] in ("v(", "i(") and key.endswith(")") else None
    if key.endswith("#branch"):
        yield f"i({key[:-7]})"
    if inner is None:
        yield f"v({key})"
        yield f"i({key})"
    else:
        yield inner
        if key.startswith("i("):
            yield f"{inner}#branch"


def read_raw(path, plot=None):
    """Return the vectors of the last plot in an ngspice raw file.

    With plot given (for example "transient analysis"), the last plot of
    that name is returned instead.  Values are float64 arrays.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from None

    plots = _parse(data, path)
    if plot is None:
        chosen = plots[-1]
    else:
        wanted = plot.strip().lower()
        matches = [entry for entry in plots if entry["plotname"].lower() == wanted]
        if not matches:
            names = ", ".join(repr(entry["plotname"]) for entry in plots)
            raise RawFileError(f"{path}: no plot named {plot!r} (found {names})")
        chosen = matches[-1]

    if chosen["complex"]:
        raise RawFileError(f"{path}: plot {chosen['plotname']!r} holds complex "
                           "data, which this reader does not handle")

    vectors = Vectors(title=chosen["title"], plotname=chosen["plotname"])
    for column, name in enumerate(chosen["names"]):
        values = chosen["values"][:, column].copy()
        if name in vectors:
            # ngspice writes a vector twice when it is saved under two
            # spellings; keep one copy but refuse if they disagree.
            if not np.array_equal(vectors[name], values):
                raise RawFileError(f"{path}: vector {name!r} appears twice "
                                   "with different values")
            continue
        vectors[name] = values
    return vectors


def _parse(data, path):
    plots = []
    position = 0
    while True:
        header, position = _read_header(data, position, path)
        if header["format"] == "binary":
            entry, position = _read_binary(data, position, header, path)
        else:
            entry, position = _read_ascii(data, position, header, path)
        plots.append(entry)
        if position >= len(data):
            return plots
        if not data.startswith(b"Title:", position):
            raise RawFileError(f"{path}: unexpected bytes after the "
                               f"{header['points']} points of plot "
                               f"{header['plotname']!r} (wrong 'No. Points'?)")


def _read_header(data, position, path):
    fields = {}
    names = []
    in_variables = False
    start = position

    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header at byte {start} ends before "
                               "its 'Binary:' or 'Values:' line")
        try:
            line = data[position:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawFileError(f"{path}: non-text bytes in the header at byte "
                               f"{position}") from None
        position = end + 1

        if in_variables and line[:1] in ("\t", " ") and line.strip():
            parts = line.split()
            if len(parts) < 3 or parts[0] != str(len(names)):
                raise RawFileError(f"{path}: bad variable line {line!r}")
            names.append(parts[1].lower())
            continue
        in_variables = False

        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            if not line.strip():
                continue
            raise RawFileError(f"{path}: bad header line {line!r}")
        if key in ("binary", "values"):
            break
        if key == "variables":
            in_variables = True
            fields["variables"] = ""
            continue
        fields[key] = value.strip()

    required = ("title", "plotname", "flags", "no. variables", "no. points",
                "variables")
    missing = [name for name in required if name not in fields]
    if missing:
        raise RawFileError(f"{path}: header at byte {start} lacks "
                           f"{', '.join(missing)}")

    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except ValueError:
        raise RawFileError(f"{path}: 'No. Variables' or 'No. Points' is not "
                           "an integer") from None
    if count != len(names) or count < 1:
        raise RawFileError(f"{path}: 'No. Variables: {count}' but "
                           f"{len(names)} variables listed")
    if points < 1:
        raise RawFileError(f"{path}: plot {fields['plotname']!r} has no points")

    flags = fields["flags"].lower().split()
    if "complex" in flags:
        is_complex = True
    elif "real" in flags:
        is_complex = False
    else:
        raise RawFileError(f"{path}: unknown flags {fields['flags']!r}")

    header = {
        "title": fields["title"],
        "plotname": fields["plotname"],
        "names": names,
        "points": points,
        "complex": is_complex,
        "format": key,
    }
    return header, position


def _entry(header, values):
    entry = {key: header[key] for key in ("title", "plotname", "names", "complex")}
    entry["values"] = values
    return entry


def _check_finite(values, header, path):
    if not np.all(np.isfinite(values)):
        row, column = np.argwhere(~np.isfinite(values))[0]
        raise RawFileError(f"{path}: {header['names'][column]} is not finite "
                           f"at point {row} of plot {header['plotname']!r}")


def _read_binary(data, position, header, path):
    width = 16 if header["complex"] else 8
    point_size = width * len(header["names"])
    size = point_size * header["points"]
    available = len(data) - position
    if available < size:
        whole, partial = divmod(available, point_size)
        extra = " and part of another" if partial else ""
        raise RawFileError(f"{path}: truncated, 'No. Points' is "
                           f"{header['points']} but the data holds {whole} "
                           f"points{extra}")

    values = None
    if not header["complex"]:
        values = np.frombuffer(data, dtype="<f8", count=size // 8, offset=position)
        values = values.reshape(header["points"], len(header["names"]))
        _check_finite(values, header, path)
    return _entry(header, values), position + size


def _read_ascii(data, position, header, path):
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end + 1
    section = data[position:end]
    if section and not section.endswith(b"\n"):
        raise RawFileError(f"{path}: truncated, the last value line of plot "
                           f"{header['plotname']!r} is incomplete")

    tokens = section.split()
    width = len(header["names"]) + 1
    expected = width * header["points"]
    if len(tokens) != expected:
        whole, partial = divmod(len(tokens), width)
        extra = " and part of another" if partial else ""
        raise RawFileError(f"{path}: 'No. Points' is {header['points']} but "
                           f"the data holds {whole} points{extra}")

    table = np.array(tokens, dtype=object).reshape(header["points"], width)
    try:
        indices = np.array([int(token) for token in table[:, 0]])
    except ValueError:
        indices = None
    if indices is None or not np.array_equal(indices, np.arange(header["points"])):
        raise RawFileError(f"{path}: point numbers of plot "
                           f"{header['plotname']!r} are out of sequence")

    values = None
    if not header["complex"]:
        try:
            values = np.array([[float(token) for token in row]
                               for row in table[:, 1:]])
        except ValueError as error:
            raise RawFileError(f"{path}: non-numeric value in plot "
                               f"{header['plotname']!r} ({error})") from None
        _check_finite(values, header, path)
    return _entry(header, values), end
