from pathlib import Path

import numpy as np


def read(path):
    """Vectors of the first plot, by name, with v(...) unwrapped."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: not an ngspice binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables and line.startswith("\t"):
            parts = line.split()
            if len(parts) < 2:
                raise ValueError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1])
            continue
        in_variables = False
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            in_variables = True
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise ValueError(f"{path}: complex plots are not read")
    if len(names) != count:
        raise ValueError(f"{path}: {len(names)} variables listed, {count} declared")
    values = np.frombuffer(data, dtype="<f8", count=count * points, offset=marker + len(b"Binary:\n")) \
        if len(data) >= marker + 8 + 8 * count * points else None
    if values is None:
        raise ValueError(f"{path}: data ends early")
    table = values.reshape(points, count)
    vectors = {}
    for k, name in enumerate(names):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        vectors[name] = table[:, k].copy()
    return vectors
