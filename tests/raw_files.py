"""Raw files for the tests."""

import numpy as np


def write_raw(path, columns):
    """Write columns as an ngspice binary raw file of one real plot."""
    names = list(columns)
    points = len(columns[names[0]])
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    header.append("Binary:")
    data = np.column_stack([columns[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\n").encode() + data.tobytes())
