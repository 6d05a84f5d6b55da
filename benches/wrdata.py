"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import numpy as np


class WrdataError(Exception):
    pass


def read(path, complex_names=()):
    """Return {name: array} from a wrdata file.

    Complex vectors take two columns under one name; list them in complex_names
    so that they come back as complex arrays.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WrdataError(f"cannot read {path}: {error}") from error
    if len(lines) < 2:
        raise WrdataError(f"{path} holds no data rows")

    header = lines[0]
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise WrdataError(f"{path}: unparsed data row ({error})") from error
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise WrdataError(f"{path}: {len(header)} names but rows of another width")
    if not np.all(np.isfinite(rows)):
        raise WrdataError(f"{path}: data holds nan or inf")

    data = {}
    column = 0
    while column < len(header):
        name = header[column]
        if name in complex_names:
            if column + 1 >= len(header) or header[column + 1] != name:
                raise WrdataError(f"{path}: {name} is not written as a complex pair")
            data[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            data[name] = rows[:, column]
            column += 1
    return data


def need(data, *names):
    missing = [name for name in names if name not in data]
    if missing:
        raise WrdataError("missing vectors: " + ", ".join(missing))
    return [data[name] for name in names]
