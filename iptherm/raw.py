from pathlib import Path

import numpy as np


class RawError(RuntimeError):
    pass


def read_raw(path):
    """Vectors of the one plot in an ngspice binary raw file, by lower-case name."""
    path = Path(path)
    if not path.exists():
        raise RawError(f"{path}: no raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no 'Binary:' section")
    lines = data[:marker].decode("ascii", errors="replace").splitlines()

    fields = {}
    names = []
    for number, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key == "Variables":
            entries = [entry.split() for entry in lines[number + 1:] if entry.strip()]
            if any(len(words) < 2 for words in entries):
                raise RawError(f"{path}: a variable line has no name")
            names = [words[1].lower() for words in entries]
            break
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header lacks the variable or point count") from None
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variable names for {count} variables")

    # complex plots (AC) hold a real and an imaginary double for every value
    complex_data = "complex" in fields.get("Flags", "")
    width = 16 if complex_data else 8
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != width * count * points:
        raise RawError(f"{path}: {len(body)} bytes of data, {width * count * points} expected")
    values = np.frombuffer(body, dtype="<c16" if complex_data else "<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: data holds nan or inf")
    return {name: values[:, column].copy() for column, name in enumerate(names)}
