"""Waveforms that ngspice writes with wrdata."""

import math
from pathlib import Path

import numpy as np


def read(path, names=None):
    """Time axis and named vectors from a wrdata file.

    The file must be written with wr_singlescale and wr_vecnames set, so that it holds one header line of
    vector names and one row a time point with time in the first column. Names are compared without case.
    With names given, only those vectors are returned, keyed as requested. Every fault raises ValueError
    with the file and line.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read waveform file ({error.strerror})") from None

    # a trailing blank line is normal, but one inside the data starts a second data set
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path}:1: empty waveform file")

    header = lines[0].split()
    lowered = [name.lower() for name in header]
    if not header or lowered[0] != "time":
        raise ValueError(f"{path}:1: header must start with 'time' (write with wr_vecnames set)")
    if "time" in lowered[1:]:
        raise ValueError(f"{path}:1: one time column a vector, write with wr_singlescale set")
    repeated = sorted({name for name in lowered if lowered.count(name) > 1})
    if repeated:
        raise ValueError(f"{path}:1: vector {repeated[0]} appears twice")
    if len(lines) < 2:
        raise ValueError(f"{path}:2: no data rows after the header")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} values where the header names {len(header)}")
        row = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise ValueError(f"{path}:{number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: '{field}' is not a finite number")
            row.append(value)
        rows.append(row)
    data = np.array(rows)

    time = data[:, 0]
    # ngspice writes an event's time twice, before and after the event, so equal times are kept in order
    steps = np.diff(time)
    if np.any(steps < 0):
        index = int(np.argmax(steps < 0)) + 1
        raise ValueError(f"{path}:{index + 2}: time {time[index]:g} goes back from {time[index - 1]:g}")

    columns = {name: data[:, index] for index, name in enumerate(lowered) if index > 0}
    if names is None:
        return time, {header[index]: data[:, index] for index in range(1, len(header))}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise ValueError(f"{path}:1: no vector {missing[0]} in the header ({' '.join(header[1:])})")
    return time, {name: columns[name.lower()] for name in names}
