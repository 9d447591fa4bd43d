"""Small ngspice raw files for the tests."""

import array
import sys


def write_raw(path, vectors, plot="Transient Analysis", flags="real", points=None, cut=0):
    """Write vectors (name to list, time first) as a binary raw file, cut bytes short if asked."""
    names = list(vectors)
    count = len(vectors[names[0]]) if points is None else points
    lines = [
        "Title: * test case",
        "Date: none",
        f"Plotname: {plot}",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {count}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else ("current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    values = array.array("d")
    for point in range(len(vectors[names[0]])):
        values.extend(vectors[name][point] for name in names)
    if sys.byteorder != "little":
        values.byteswap()
    data = values.tobytes()
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + (data[:-cut] if cut else data))
    return path
