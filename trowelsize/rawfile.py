"""ngspice raw file reader."""

import array
import math
import sys
from dataclasses import dataclass
from pathlib import Path

# Header keys every real transient file carries
NEEDED = ("Plotname", "Flags", "No. Variables", "No. Points")


class RawError(ValueError):
    pass


@dataclass
class Waveforms:
    """Vectors of one plot by lower-case name, each a list of floats."""

    plot: str
    names: list
    vectors: dict

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise RawError(f"the raw file has no vector {name}")
        return self.vectors[key]

    def __contains__(self, name):
        return name.lower() in self.vectors

    @property
    def points(self):
        return len(self.vectors[self.names[0]])


def _header(text, path):
    """Header fields and the variables table of one plot."""
    fields, variables = {}, []
    lines = text.split("\n")
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if not line.strip():
            continue
        if line.startswith("Variables:"):
            break
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"{path}: header line {line!r} has no colon")
        fields[key.strip()] = value.strip()

    # Read the table of variables
    for key in NEEDED:
        if key not in fields:
            raise RawError(f"{path}: the header has no {key}")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except ValueError as error:
        raise RawError(f"{path}: garbled variable or point count") from error
    if count < 1 or points < 1:
        raise RawError(f"{path}: {count} variables and {points} points")
    for line in lines[index:index + count]:
        words = line.split()
        if len(words) < 3 or not words[0].isdigit():
            raise RawError(f"{path}: garbled variable line {line!r}")
        variables.append(words[1].lower())
    if len(variables) != count:
        raise RawError(f"{path}: {len(variables)} variable lines for {count} variables")
    if len(set(variables)) != count:
        raise RawError(f"{path}: a variable name repeats")
    return fields, variables, points


def read(path):
    """The first plot of a binary, real ngspice raw file."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"no raw file at {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no 'Binary:' section; write the file with filetype binary")
    fields, names, points = _header(data[:marker].decode("latin-1"), path)
    if "complex" in fields["Flags"].lower():
        raise RawError(f"{path}: complex data; a transient is real")

    # Read the point-major doubles
    values = array.array("d")
    body = data[marker + len(b"Binary:\n"):]
    size = len(names) * points * values.itemsize
    if len(body) < size:
        raise RawError(f"{path}: {len(body)} bytes of data for {points} points of {len(names)} variables")
    values.frombytes(body[:size])
    if sys.byteorder != "little":
        values.byteswap()

    # Split into vectors
    vectors = {name: values[place::len(names)].tolist() for place, name in enumerate(names)}
    for name, vector in vectors.items():
        if not all(map(math.isfinite, vector)):
            raise RawError(f"{path}: vector {name} holds a value that is not finite")
    return Waveforms(fields["Plotname"], names, vectors)
