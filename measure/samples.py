"""Figures of a bench's mismatch samples, read back from each sample's post.log, and their mean - k sigma."""

import math
import pathlib
import re
import statistics

from measure.wrdata import MeasureError

SAMPLE_FOLDER = re.compile(r"(\w+?)(?:_[a-z]+_[\d.]+)*_sample_(\d+)")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def sample_figures(bench_folder, names):
    """{corner: [{name: value} for each sample]} for the named figures of every sample folder."""
    bench_folder = pathlib.Path(bench_folder)
    if not bench_folder.is_dir():
        raise MeasureError(f"{bench_folder} is not a folder")
    found = {}
    for folder in sorted(bench_folder.iterdir()):
        match = SAMPLE_FOLDER.fullmatch(folder.name)
        if not (match and folder.is_dir()):
            continue
        log = folder / "post.log"
        if not log.is_file():
            raise MeasureError(f"{log} is missing")
        printed = {}
        for line in log.read_text().splitlines():
            figure = FIGURE.match(line.strip())
            if figure:
                try:
                    printed[figure.group(1)] = float(figure.group(2))
                except ValueError as error:
                    raise MeasureError(f"{log}: {line.strip()} is not a number") from error
        missing = [name for name in names if name not in printed]
        if missing:
            raise MeasureError(f"{log} prints no {', '.join(missing)}")
        found.setdefault(match.group(1), []).append({name: printed[name] for name in names})
    if not found:
        raise MeasureError(f"{bench_folder} holds no sample folders")
    return found


def spread(values):
    """(mean, sample standard deviation) of at least two finite values."""
    values = list(values)
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{len(values)} values, at least two finite ones needed")
    return statistics.mean(values), statistics.stdev(values)


def low(values, sigma):
    """mean - sigma x standard deviation; beyond the samples' own spread this is a Gaussian extrapolation."""
    mean, deviation = spread(values)
    return mean - sigma * deviation
