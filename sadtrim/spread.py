"""Model dies for the production trim, built from Monte Carlo runs of benches/trim_spread.sp.

Each run writes spread.txt, the ammeter current at codes 0 and 255 for trim codes 0, 1, 2, 4, 8, 16, 24 and 31
of one mismatch sample. A die's trim law is its full scale at trim 0 plus the step of each binary leg that the
code switches on, and trim codes 24 and 31 check that the legs add up. Run as `python3 -m sadtrim.spread` after
the deck, it checks the run and prints the sample's own figures.
"""

import os
import sys
from collections import Counter
from pathlib import Path

import numpy as np

from . import measure, trim

LEG_CODES = (0, 1, 2, 4, 8, 16)
CHECK_CODES = (24, 31)
TRIM_CODES = LEG_CODES + CHECK_CODES
INPUT_CODES = (0, measure.FULL_CODE)
COLUMNS = ["trim", "code", "current", "vbn", "vbc"]
LEGS = 5
DIES = 200
LIMIT_PCT = trim.LIMIT_PCT


class SpreadError(ValueError):
    """A run record cannot give a trim law."""


def read_record(path):
    """Full scale in A at each trim code of one run, once every operating point has passed the bias checks."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise SpreadError(f"cannot read {path}: {error.strerror}") from None
    if not lines or [name.lower() for name in lines[0]] != COLUMNS:
        raise SpreadError(f"{path} does not begin with the header '{' '.join(COLUMNS)}'")

    # one row an operating point
    points = {}
    for row in lines[1:]:
        if len(row) != len(COLUMNS):
            raise SpreadError(f"{path}: the row '{' '.join(row)}' does not have {len(COLUMNS)} fields, "
                              f"so an operating point failed")
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise SpreadError(f"{path}: the row '{' '.join(row)}' holds a value that is not a number") from None
        if not all(np.isfinite(values)):
            raise SpreadError(f"{path}: the row '{' '.join(row)}' holds a value that is not finite")
        key = (int(values[0]), int(values[1]))
        if key in points:
            raise SpreadError(f"{path}: trim code {key[0]} at code {key[1]} appears twice")
        points[key] = values[2:]
    missing = [f"{setting}/{code}" for setting in TRIM_CODES for code in INPUT_CODES if (setting, code) not in points]
    if missing:
        raise SpreadError(f"{path}: no operating point at trim/code {', '.join(missing)}")

    # a false DC state fails here, never passing as a full scale
    full_scales = {}
    try:
        measure.check_bias([vbn for _, vbn, _ in points.values()], [vbc for _, _, vbc in points.values()])
        for setting in TRIM_CODES:
            value = points[(setting, measure.FULL_CODE)][0] - points[(setting, 0)][0]
            measure.check_full_scale(value, setting)
            full_scales[setting] = value
    except measure.MeasurementError as error:
        raise SpreadError(f"{path}: {error}") from None
    return full_scales


def trim_law(full_scales):
    """[full scale at trim 0, step of leg 0, ..., step of leg 4] in A."""
    base = full_scales[0]
    return np.array([base] + [full_scales[1 << leg] - base for leg in range(LEGS)])


def law_full_scale(law, code):
    if code not in trim.CODES:
        raise SpreadError(f"trim code {code!r} is not a whole number from 0 to 31")
    return law[0] + sum(law[1 + leg] for leg in range(LEGS) if (code >> leg) & 1)


def superposition_pct(full_scales):
    """Largest distance of the check codes from the trim law, in % of their full scale."""
    law = trim_law(full_scales)
    return max(abs(law_full_scale(law, code) / full_scales[code] - 1) * 100 for code in CHECK_CODES)


def model_dies(laws, count=DIES, seed=1):
    """count trim laws drawn from a normal distribution with the mean and covariance of the sampled laws."""
    laws = np.asarray(laws, float)
    if laws.ndim != 2 or laws.shape[1] != LEGS + 1:
        raise SpreadError(f"a trim law has {LEGS + 1} terms; the samples have the shape {laws.shape}")
    if len(laws) <= LEGS + 1:
        raise SpreadError(f"{len(laws)} samples cannot give the covariance of {LEGS + 1} terms")
    generator = np.random.default_rng(seed)
    return generator.multivariate_normal(laws.mean(axis=0), np.cov(laws, rowvar=False), size=count)


def trim_die(law):
    """(code, full scale after trim, accepted) of one die; a rejected die keeps its best measured code."""
    try:
        code, value = trim.trim(lambda code: law_full_scale(law, code))
        return code, value, True
    except trim.Rejected as error:
        return error.code, error.full_scale, False


def closest_code(law, target=trim.TARGET):
    """The code whose full scale lies nearest the target, found by trying every code."""
    return min(trim.CODES, key=lambda code: abs(law_full_scale(law, code) - target))


def summary(results, laws=None):
    """Codes used and post-trim error figures of a list of trim_die results, with the dies' laws if given.

    worst_pct is the error of largest magnitude, the positive one where two tie, so that the order of the
    dies cannot change it. missed counts the dies on which another code lands nearer the target, and
    missed_by_pct is the largest such loss, in % of the target.
    """
    if not results:
        raise SpreadError("no dies to summarise")
    codes = Counter(code for code, _, _ in results)
    errors = np.array([trim.error_pct(value) for _, value, _ in results])
    worst = max(errors, key=lambda error: (abs(error), error))
    figures = {"codes": dict(sorted(codes.items())), "errors": errors, "mean_pct": float(errors.mean()),
               "sigma_pct": float(errors.std(ddof=1)) if len(errors) > 1 else 0.0, "worst_pct": float(worst),
               "within": int(np.sum(np.abs(errors) <= LIMIT_PCT)),
               "rejected": sum(not accepted for _, _, accepted in results)}
    if laws is not None:
        if len(laws) != len(results):
            raise SpreadError(f"{len(results)} dies need as many trim laws, not {len(laws)}")
        best = np.array([abs(trim.error_pct(law_full_scale(law, closest_code(law)))) for law in laws])
        loss = np.abs(errors) - best
        figures["missed"] = int(np.sum(loss > 1e-9))
        figures["missed_by_pct"] = float(loss.max())
    return figures


def main():
    try:
        full_scales = read_record(Path(os.environ.get("SIGNOFF_DIR", ".")) / "spread.txt")
        code, value, accepted = trim_die(trim_law(full_scales))
    except (SpreadError, trim.TrimError) as error:
        print(f"Error: {error}")
        return 1
    for setting in (0, 16, 31):
        print(f"full_scale_trim{setting}_ua = {full_scales[setting] * 1e6:.4f}")
    print(f"superposition_pct = {superposition_pct(full_scales):.4g}")
    print(f"trim_code = {code}")
    print(f"trim_error_pct = {trim.error_pct(value):.4g}")
    print(f"rejected = {int(not accepted)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
