#!/usr/bin/env python3
"""Print .ic lines for every circuit node at the last point of an ngspice binary raw file."""

import array
import sys


def last_point(path):
    with open(path, "rb") as raw:
        names = []
        count = points = None
        while True:
            line = raw.readline()
            if not line:
                sys.exit(f"state.py: no binary data in {path}")
            text = line.decode("ascii", "replace").rstrip("\n")
            if text.startswith("Flags:") and "complex" in text:
                sys.exit(f"state.py: {path} is not a real transient")
            if text.startswith("No. Variables:"):
                count = int(text.split(":")[1])
            elif text.startswith("No. Points:"):
                points = int(text.split(":")[1])
            elif text.startswith("Variables:"):
                for _ in range(count):
                    fields = raw.readline().decode("ascii").split()
                    names.append((fields[1], fields[2]))
            elif text.startswith("Binary:"):
                break
        if not points:
            sys.exit(f"state.py: no points in {path}")
        raw.seek((points - 1) * count * 8, 1)
        values = array.array("d")
        values.fromfile(raw, count)
    if sys.byteorder != "little":
        values.byteswap()
    return names, values


def main():
    names, values = last_point(sys.argv[1])
    print(f"* node voltages at {values[0]:.6e} s")

    # Device inner nodes (name#di, name#t) take no initial condition, so the operating point that
    # starts the next run sets them from the nodes held here.
    held = []
    for (name, kind), value in zip(names, values):
        if kind != "voltage" or "#" in name:
            continue
        node = name[2:-1] if name.startswith("v(") else name
        held.append(f"v({node})={value:.9g}")
    for first in range(0, len(held), 4):
        print(".ic " + " ".join(held[first:first + 4]))


if __name__ == "__main__":
    main()
