# ngspice wrdata files for tests

from pathlib import Path

import numpy as np


def write_wrdata(path, scale_name, scale, vectors):
    """Columns as ngspice's wrdata writes them, a complex vector as two."""
    names, columns = [scale_name], [np.asarray(scale, dtype=float)]
    for name, values in vectors:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in zip(*columns)]
    Path(path).write_text("\n".join(lines) + "\n")
