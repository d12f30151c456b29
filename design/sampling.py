"""Statistics of mismatch samples, failed samples counted beside them."""

import dataclasses
import math

import numpy as np

HISTOGRAM_BINS = 10


class SampleError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Sample:
    """One mismatch sample: its figure, or the reason it gave none."""

    seed: int
    value: float = None
    reason: str = ""


def split(samples):
    """The figures and the failed samples, in seed order; raises on a sample that is neither or both."""
    seeds = [sample.seed for sample in samples]
    if not samples:
        raise SampleError("no samples")
    if len(set(seeds)) != len(seeds):
        raise SampleError("two samples share one seed")

    values, failed = [], []
    for sample in sorted(samples, key=lambda sample: sample.seed):
        if not isinstance(sample.seed, int) or isinstance(sample.seed, bool) or sample.seed < 1:
            raise SampleError(f"seed {sample.seed!r} is not a positive integer")
        if sample.value is None:
            if not sample.reason.strip():
                raise SampleError(f"sample {sample.seed} has neither a figure nor a reason")
            failed.append(sample)
            continue
        if sample.reason:
            raise SampleError(f"sample {sample.seed} has both a figure and a reason")
        if isinstance(sample.value, bool) or not math.isfinite(float(sample.value)):
            raise SampleError(f"sample {sample.seed} has the figure {sample.value!r}")
        values.append(float(sample.value))
    return values, failed


def summary(values):
    """Count, mean, sample sigma (n - 1), mean less and plus three sigma, least and greatest."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise SampleError(f"statistics need at least 2 figures, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise SampleError("a figure is not finite")
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    return {
        "count": len(values),
        "mean": mean,
        "sigma": sigma,
        "low": mean - 3 * sigma,
        "high": mean + 3 * sigma,
        "min": float(np.min(values)),
        "max": float(np.max(values)),
    }


def histogram(values, bins=HISTOGRAM_BINS):
    """(from, to, count) for bins of equal width between the least and the greatest figure.

    The last bin holds its upper edge, so every figure is counted once. Fewer figures than bins give one bin
    a figure, and figures that are all equal give a single bin.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise SampleError("a histogram needs finite figures")
    if bins < 1:
        raise SampleError(f"a histogram needs at least one bin, got {bins}")
    low, high = float(values.min()), float(values.max())
    if low == high:
        return [(low, high, len(values))]
    edges = np.linspace(low, high, min(bins, len(values)) + 1)
    counts, _ = np.histogram(values, edges)
    return [(float(edges[index]), float(edges[index + 1]), int(count)) for index, count in enumerate(counts)]


def seed_text(seeds):
    """'1 to 200' for a run of consecutive seeds, or the seeds with commas between them."""
    seeds = sorted(seeds)
    if not seeds:
        raise SampleError("no seeds")
    if len(seeds) > 2 and seeds == list(range(seeds[0], seeds[-1] + 1)):
        return f"{seeds[0]} to {seeds[-1]}"
    return ", ".join(str(seed) for seed in seeds)
