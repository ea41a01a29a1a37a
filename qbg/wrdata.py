"""ngspice wrdata reader"""

import numpy as np

from qbg import MeasurementError


def read_columns(path, names):
    """Return one array per name from a file that wrdata wrote with
    wr_singlescale and wr_vecnames set."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().rstrip().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    # Locate the columns
    header = [name.lower() for name in lines[0].split()]
    indices = []
    for name in names:
        if header.count(name.lower()) != 1:
            raise MeasurementError(f"{path}: no single column named {name}")
        indices.append(header.index(name.lower()))

    # Parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        cells = line.split()
        if len(cells) != len(header):
            raise MeasurementError(
                f"{path}:{number}: {len(cells)} cells, expected {len(header)}")
        try:
            rows.append([float(cell) for cell in cells])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows, need at least 2")
    table = np.array(rows)
    if not np.isfinite(table).all():
        raise MeasurementError(f"{path}: NaN or infinite value")

    return [table[:, index] for index in indices]
