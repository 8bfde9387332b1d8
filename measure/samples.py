"""Figures of a bench's mismatch samples, read back from each sample's post.log, and their mean - k sigma."""

import math
import pathlib
import re
import statistics

from measure.wrdata import MeasureError

SAMPLE_FOLDER = re.compile(r"(\w+?)(?:_[a-z]+_[\d.]+)*_sample_(\d+)")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
# One-sided confidence of the upper bound on sigma that every floor takes. With
# 50 samples the sample sigma alone puts a floor's code within its own
# standard error of the guard.
SIGMA_CONFIDENCE = 0.90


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
    finite = all(isinstance(value, (int, float)) and math.isfinite(value) for value in values)
    if len(values) < 2 or not finite:
        raise MeasureError(f"{len(values)} values, at least two finite ones needed")
    return statistics.mean(values), statistics.stdev(values)


def lower_gamma(shape, x):
    """Regularized lower incomplete gamma function P(shape, x)."""
    if x <= 0:
        return 0.0
    scale = math.exp(shape * math.log(x) - x - math.lgamma(shape))

    # series below shape + 1, continued fraction (modified Lentz) above
    if x < shape + 1:
        term = total = 1.0 / shape
        step = shape
        while abs(term) > abs(total) * 1e-15:
            step += 1
            term *= x / step
            total += term
        return total * scale
    tiny = 1e-300
    b = x + 1 - shape
    c = 1 / tiny
    d = 1 / b
    fraction = d
    for index in range(1, 1000):
        a = -index * (index - shape)
        b += 2
        d = a * d + b
        d = tiny if abs(d) < tiny else d
        c = b + a / c
        c = tiny if abs(c) < tiny else c
        d = 1 / d
        delta = c * d
        fraction *= delta
        if abs(delta - 1) < 1e-15:
            break
    return 1 - scale * fraction


def chi2_quantile(probability, dof):
    """x with P(chi-square of dof degrees of freedom < x) = probability, by bisection."""
    if not 0 < probability < 1 or dof < 1:
        raise MeasureError(f"no chi-square quantile at {probability} with {dof} degrees of freedom")
    low, high = 0.0, dof + 20 * math.sqrt(2 * dof) + 50
    for _ in range(200):
        middle = (low + high) / 2
        if lower_gamma(dof / 2, middle / 2) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sigma_bound(count, confidence=SIGMA_CONFIDENCE):
    """Factor on the sample sigma of count samples that gives the one-sided upper confidence bound on sigma."""
    if count < 2:
        raise MeasureError(f"{count} samples, at least two needed for a bound on sigma")
    return math.sqrt((count - 1) / chi2_quantile(1 - confidence, count - 1))


def bounded_spread(values):
    """(mean, upper confidence bound on the standard deviation) of at least two finite values."""
    values = list(values)
    mean, deviation = spread(values)
    return mean, deviation * sigma_bound(len(values))


def low(values, sigma):
    """mean - sigma x standard deviation; beyond the samples' own spread this is a Gaussian extrapolation."""
    mean, deviation = spread(values)
    return mean - sigma * deviation
