# Waveform files for reader tests

import numpy as np


def write_wrdata(path, columns, digits=7):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" " + "".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value:.{digits}e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(text):
    found = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found.setdefault(name, []).append(float(value))
    return found
