import math
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


class WaveformError(MeasurementError):
    pass


def read_waveform(path):
    """Read a wrdata table (wr_singlescale, wr_vecnames) into a dict of name -> array."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read waveform ({error.strerror})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise WaveformError(f"{path}: file is empty")

    header_line, names = lines[0]
    if names[0].lower() != "time":
        raise WaveformError(f"{path}:{header_line}: first column is '{names[0]}', expected 'time'")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}:{header_line}: repeated column name in header")
    if len(lines) == 1:
        raise WaveformError(f"{path}:{header_line}: header without data")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise WaveformError(
                f"{path}:{number}: {len(fields)} fields, header has {len(names)} columns")
        row = []
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise WaveformError(
                    f"{path}:{number}: '{field}' in column {name} is not a number") from None
            if not math.isfinite(value):
                raise WaveformError(f"{path}:{number}: {field} in column {name}")
            row.append(value)
        rows.append(row)

    # printed time can repeat when numdgt is too small for the step, so the check names the line
    time = [row[0] for row in rows]
    for index in range(1, len(time)):
        if time[index] <= time[index - 1]:
            number = lines[index + 1][0]
            raise WaveformError(
                f"{path}:{number}: time {time[index]:.9e} does not increase "
                f"(previous {time[index - 1]:.9e})")

    table = np.array(rows, dtype=float)
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def column(waveform, name):
    try:
        return waveform[name]
    except KeyError:
        known = ", ".join(sorted(waveform))
        raise MeasurementError(f"no column '{name}' (columns: {known})") from None


def differential(waveform, positive, negative):
    return column(waveform, positive) - column(waveform, negative)
