"""Reader of ngspice's binary raw files, including files that `set appendwrite` built plot by plot."""

import re

import numpy as np


class RawError(ValueError):
    pass


class Plot:
    def __init__(self, name, variables, data):
        self.name = name
        self.variables = variables
        self.data = data

    def __getitem__(self, name):
        try:
            return self.data[:, self.variables.index(name)]
        except ValueError:
            raise RawError(f"plot '{self.name}' has no vector {name}") from None

    def __contains__(self, name):
        return name in self.variables

    def __len__(self):
        return self.data.shape[0]


def _vector_name(name):
    # ngspice wraps device parameters in i() or v() by their unit
    wrapped = re.fullmatch(r"[iv]\((@.*)\)", name)
    return wrapped[1] if wrapped else name


def read_plots(path):
    """Every plot in the file, in order."""
    blob = open(path, "rb").read()
    plots = []
    position = 0
    while position < len(blob):
        end = blob.find(b"Binary:\n", position)
        if end < 0:
            raise RawError(f"{path}: no 'Binary:' section after byte {position}")
        header = blob[position:end].decode("ascii", errors="replace").splitlines()
        fields = {}
        variables = []
        for number, line in enumerate(header):
            if line.startswith("Variables:"):
                for entry in header[number + 1:]:
                    parts = entry.split()
                    if len(parts) < 3 or not parts[0].isdigit():
                        raise RawError(f"{path}: unparsed variable line {entry!r}")
                    variables.append(_vector_name(parts[1]))
                break
            if ":" in line:
                key, value = line.split(":", 1)
                fields[key.strip()] = value.strip()
        try:
            count = int(fields["No. Variables"])
            points = int(fields["No. Points"])
            flags = fields["Flags"].split()
            name = fields["Plotname"]
        except (KeyError, ValueError) as missing:
            raise RawError(f"{path}: header lacks or garbles {missing}") from None
        if "real" not in flags:
            raise RawError(f"{path}: plot '{name}' is not real ({' '.join(flags)})")
        if len(variables) != count:
            raise RawError(f"{path}: plot '{name}' lists {len(variables)} variables, its header {count}")
        start = end + len(b"Binary:\n")
        size = 8 * count * points
        if start + size > len(blob):
            raise RawError(f"{path}: plot '{name}' is cut short")
        data = np.frombuffer(blob, dtype="<f8", count=count * points, offset=start).reshape(points, count)
        plots.append(Plot(name, variables, data.copy()))
        position = start + size
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots
