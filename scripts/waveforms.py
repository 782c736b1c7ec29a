"""Reading ngspice wrdata files for the figure code of the deck benches."""

import math


class BenchDataError(Exception):
    pass


def read_waveform(path, columns):
    try:
        handle = open(path)
    except OSError as error:
        raise BenchDataError(f"{path}: {error.strerror}")
    with handle:
        header = handle.readline().split()
        if header != columns:
            raise BenchDataError(f"{path}: unexpected columns {header}")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(columns):
                raise BenchDataError(f"{path}:{number}: expected {len(columns)} fields")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise BenchDataError(f"{path}:{number}: not a number")
            if not all(math.isfinite(value) for value in values):
                raise BenchDataError(f"{path}:{number}: not a finite number")
            rows.append(values)
    if len(rows) < 2:
        raise BenchDataError(f"{path}: no waveform")
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchDataError(f"{path}: time does not increase")
    return {name: [row[index] for row in rows] for index, name in enumerate(columns)}


def value_at(times, values, when):
    if not times[0] <= when <= times[-1]:
        raise BenchDataError(f"time {when:.3e} s is outside the waveform")
    for index in range(1, len(times)):
        if times[index] >= when:
            span = times[index] - times[index - 1]
            weight = (when - times[index - 1]) / span
            return values[index - 1] + weight * (values[index] - values[index - 1])
    return values[-1]
