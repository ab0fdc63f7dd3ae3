#------------------------------------------------------------------------------
# sacomp_spread.py    Comparator offset spread over mismatch seeds
#------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np

NAMES   = ("low_offset_mv", "high_offset_mv")
PATTERN = re.compile(r"^(\w+) = (\S+)$")


def offsets(folder):
    """Offsets of both comparators, seed by seed, from the post logs of the sample runs."""
    logs = sorted(Path(folder).glob("*_sample_*/post.log"), key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if len(logs) < 2:
        raise ValueError(f"{folder}: fewer than two sample runs")
    seeds = []
    for log in logs:
        figures = dict(match.groups() for match in map(PATTERN.match, log.read_text().splitlines()) if match)
        try:
            seeds.append([float(figures[name]) for name in NAMES])
        except (KeyError, ValueError):
            raise ValueError(f"{log}: no {' and '.join(NAMES)}") from None
    return np.array(seeds)


def spread(values):
    """Mean and three standard deviations about it, of every comparator of every seed."""
    values = np.asarray(values, dtype=float).ravel()
    return values.mean(), 3 * values.std(ddof=1)


def main():
    try:
        seeds = offsets(sys.argv[1])
    except (IndexError, ValueError) as error:
        sys.exit(f"sacomp_spread: {error}")
    mean, three_sigma = spread(seeds)
    for number, (low, high) in enumerate(seeds, start=1):
        print(f"seed {number}: low_offset_mv = {low:.1f}, high_offset_mv = {high:.1f}")
    print(f"offsets = {seeds.size}")
    print(f"offset_mean_mv = {mean:.2f}")
    print(f"offset_3sigma_mv = {three_sigma:.2f}")


if __name__ == "__main__":
    main()
