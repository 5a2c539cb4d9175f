# ----------------------------------------------------------------
# meas/raw.py  ngspice raw file reader
# ----------------------------------------------------------------
import numpy as np


class RawError(ValueError):
    pass


class Plot:
    def __init__(self, name, kind, names, data, dropped=()):
        self.name = name
        self.kind = kind
        self.names = names
        self.data = data
        self.dropped = list(dropped)

    def __getitem__(self, key):
        lowered = [n.lower() for n in self.names]
        if key.lower() not in lowered:
            raise RawError(f"vector {key} not in plot {self.name}: {', '.join(self.names)}")
        return self.data[:, lowered.index(key.lower())]

    @property
    def scale(self):
        return self.data[:, 0]


def _header(blob, pos):
    fields = {}
    names = []
    while True:
        end = blob.find(b"\n", pos)
        if end < 0:
            raise RawError("header ends before its data section")
        line = blob[pos:end].decode("ascii", errors="strict").rstrip("\r")
        pos = end + 1
        if line.strip() == "" and not fields:
            continue
        if line.startswith("Variables:"):
            count = _count(fields, "No. Variables")
            for _ in range(count):
                end = blob.find(b"\n", pos)
                if end < 0:
                    raise RawError("variable list is cut short")
                parts = blob[pos:end].decode("ascii").split()
                pos = end + 1
                if len(parts) < 3 or not parts[0].isdigit():
                    raise RawError(f"garbled variable line: {' '.join(parts)!r}")
                names.append(parts[1])
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            return fields, names, line.split(":")[0], pos
        if ":" not in line:
            raise RawError(f"garbled header line: {line!r}")
        key, value = line.split(":", 1)
        fields[key.strip()] = value.strip()


def _count(fields, key):
    try:
        return int(fields[key])
    except (KeyError, ValueError):
        raise RawError(f"header has no valid '{key}'")


def read(path, drop_nonfinite=False):
    """All plots of an ngspice raw file, binary or ASCII; anything short or garbled raises RawError.

    A non-finite value raises RawError too, unless drop_nonfinite is set:
    then each vector that holds one is left out of its plot and named in
    the plot's dropped list, for the caller to judge. The scale is never
    dropped."""
    with open(path, "rb") as handle:
        blob = handle.read()
    if not blob.startswith(b"Title:"):
        raise RawError(f"{path}: not an ngspice raw file")

    plots = []
    pos = 0
    while pos < len(blob):
        if blob[pos:].strip() == b"":
            break
        try:
            fields, names, mode, pos = _header(blob, pos)
        except UnicodeDecodeError:
            raise RawError(f"{path}: garbled header")
        nvars = _count(fields, "No. Variables")
        npoints = _count(fields, "No. Points")
        if len(names) != nvars or nvars < 1:
            raise RawError(f"{path}: {len(names)} variables listed, header says {nvars}")
        complex_data = "complex" in fields.get("Flags", "").lower()
        width = 2 if complex_data else 1

        if mode == "Binary":
            nbytes = npoints * nvars * width * 8
            if pos + nbytes > len(blob):
                raise RawError(f"{path}: binary data cut short ({len(blob) - pos} of {nbytes} bytes)")
            flat = np.frombuffer(blob, dtype="<f8", count=npoints * nvars * width, offset=pos)
            pos += nbytes
            if complex_data:
                flat = flat[0::2] + 1j * flat[1::2]
            data = flat.reshape(npoints, nvars)
        else:
            data, pos = _ascii_values(blob, pos, npoints, nvars, complex_data, path)

        dropped = []
        finite = np.all(np.isfinite(data), axis=0)
        if not np.all(finite):
            if not drop_nonfinite or not finite[0]:
                raise RawError(f"{path}: non-finite values in plot {fields.get('Plotname')}")
            dropped = [name for name, ok in zip(names, finite) if not ok]
            names = [name for name, ok in zip(names, finite) if ok]
            data = data[:, finite]
        plots.append(Plot(fields.get("Plotname", ""), "complex" if complex_data else "real", names, data, dropped))

    if not plots:
        raise RawError(f"{path}: no plot")
    return plots


def _ascii_values(blob, pos, npoints, nvars, complex_data, path):
    dtype = complex if complex_data else float
    data = np.zeros((npoints, nvars), dtype=dtype)
    lines = blob[pos:].decode("ascii", errors="replace").split("\n")
    index = 0
    for point in range(npoints):
        for var in range(nvars):
            while index < len(lines) and lines[index].strip() == "":
                index += 1
            if index >= len(lines):
                raise RawError(f"{path}: ASCII data cut short at point {point}")
            parts = lines[index].split()
            index += 1
            token = parts[-1] if parts else ""
            if var == 0 and (len(parts) != 2 or int(parts[0]) != point):
                raise RawError(f"{path}: garbled ASCII data at point {point}")
            try:
                if complex_data:
                    real, imag = token.split(",")
                    data[point, var] = complex(float(real), float(imag))
                else:
                    data[point, var] = float(token)
            except ValueError:
                raise RawError(f"{path}: garbled value {token!r} at point {point}")
    # ngspice closes every value line and then the plot with a blank
    # line, so a file cut inside its last value (4.836e-0 for 4.836e-07)
    # is caught by the missing ends
    if index >= len(lines) - 1 or lines[index].strip() != "":
        raise RawError(f"{path}: ASCII data of the last point is not closed by a blank line")
    consumed = sum(len(line) + 1 for line in lines[:index])
    return data, pos + consumed


def plot(path, name_start, drop_nonfinite=False):
    """The one plot whose name starts with name_start (for example 'AC', 'Noise Spectral')."""
    found = [p for p in read(path, drop_nonfinite) if p.name.lower().startswith(name_start.lower())]
    if len(found) != 1:
        raise RawError(f"{path}: {len(found)} plots named '{name_start}...'")
    return found[0]
