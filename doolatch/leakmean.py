import argparse
import re
import sys
from pathlib import Path

import numpy as np

from doolatch.measure import MeasureError

FIGURE = "column_na"


def printed(path, name=FIGURE):
    """The figure that a post script printed as 'name = value' in its log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} lines give {name}, one expected")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{path}: {name} = {found[0]!r} is no number") from None


def sample_values(folder, corner, name=FIGURE):
    """The figure of every sample run of one corner, in sample order; the samples must run from 1 without a gap."""
    folder = Path(folder)
    runs = {}
    for run in folder.glob(f"{corner}_sample_*"):
        number = run.name.rsplit("_", 1)[1]
        if not number.isdigit():
            raise MeasureError(f"{run}: not a sample folder")
        runs[int(number)] = printed(run / "post.log", name)
    if not runs:
        raise MeasureError(f"{folder}: no sample runs at {corner}")
    if sorted(runs) != list(range(1, len(runs) + 1)):
        raise MeasureError(f"{folder}: samples {sorted(runs)} are not 1 to {len(runs)}")
    return [runs[number] for number in sorted(runs)]


def mean_ratio(nominal, samples):
    """Mean of the samples over the nominal figure."""
    samples = np.asarray(samples, dtype=float)
    if samples.size == 0:
        raise MeasureError("no samples")
    if not nominal > 0:
        raise MeasureError(f"the nominal figure {nominal} is not positive")
    return float(samples.mean() / nominal)


def main(argv=None):
    parser = argparse.ArgumentParser(description="mean leakage of a mismatch run against its nominal run")
    parser.add_argument("nominal", help="run folder of the nominal run")
    parser.add_argument("samples", help="folder that holds the sample runs")
    parser.add_argument("--corner", default="ff_hot")
    arguments = parser.parse_args(argv)
    try:
        nominal = printed(Path(arguments.nominal) / "post.log")
        samples = sample_values(arguments.samples, arguments.corner)
        ratio = mean_ratio(nominal, samples)
    except MeasureError as error:
        print(f"leakmean: {error}", file=sys.stderr)
        return 1
    print(f"nominal_na = {nominal:.4g}")
    print(f"mean_na = {np.mean(samples):.4g}")
    print(f"highest_na = {max(samples):.4g}")
    print(f"samples = {len(samples)}")
    print(f"mean_ratio = {ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
