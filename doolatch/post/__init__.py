import sys

from doolatch.measure import MeasureError
from doolatch.waves import WaveError


def report(name, compute):
    """Print the figures that compute() returns as 'name = value', or the reason it failed; the exit code."""
    try:
        values = compute()
    except (MeasureError, WaveError, KeyError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in values.items():
        print(f"{key} = {value:.4g}")
    return 0
