"""Reader for tables written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""

import math
import os
import pathlib


class MeasureError(Exception):
    pass


def read(path, names=()):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data rows")

    header = lines[0]
    columns = {name: [] for name in header}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path} line {number}: {len(row)} fields, header has {len(header)}")
        for name, field in zip(header, row):
            try:
                value = float(field)
            except ValueError as error:
                raise MeasureError(f"{path} line {number}: '{field}' is not a number") from error
            if not math.isfinite(value):
                raise MeasureError(f"{path} line {number}: '{field}' is not finite")
            columns[name].append(value)

    for name in names:
        if name not in columns:
            raise MeasureError(f"{path} has no column {name}")
    return columns


def run_folder(argument):
    """The folder named on the command line, else signoff's run folder."""
    if argument:
        return pathlib.Path(argument)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder given and SIGNOFF_DIR is not set")
    return pathlib.Path(folder)
