"""Reading of ngspice wrdata files written with wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def read(path):
    """Returns a dict of name -> numpy array, the scale under the name of the first column."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2:
        raise WaveError(f"{path}: no header of vector names")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two rows of data")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: values that are not finite")
    return {name: data[:, column] for column, name in enumerate(names)}
