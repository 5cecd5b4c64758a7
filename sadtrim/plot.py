"""Plot of the function bench: the differential output and each settled sample's error from the endpoint line."""

import sys
from pathlib import Path

import numpy as np

from . import measure
from .post import BITS


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m sadtrim.plot FUNCTION_TXT DVDD OUT_PNG", file=sys.stderr)
        return 2
    source, dvdd, target = Path(argv[0]), float(argv[1]), Path(argv[2])
    try:
        table = measure.read_table(source)
        time, output = measure.column(table, "time"), measure.column(table, "vdiff")
        found = measure.static_samples(time, output, measure.column(table, "clk"),
                                       [measure.column(table, bit) for bit in BITS], dvdd / 2)
        zero, lsb = measure.endpoint_line([(code, value) for _, code, value in found])
    except measure.MeasurementError as error:
        print(f"Error: {error}")
        return 1

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    moments = np.array([edge + measure.SETTLED_AFTER for edge, _, _ in found])
    errors = np.array([(value - zero - code * lsb) / lsb for _, code, value in found])
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(7, 4.5), height_ratios=[2, 1])
    upper.plot(time * 1e6, output, linewidth=0.8)
    upper.plot(moments * 1e6, [value for _, _, value in found], ".", markersize=4)
    upper.set_ylabel("v(outp) - v(outn) (V)")
    upper.grid(alpha=0.3)
    lower.stem(moments * 1e6, errors, markerfmt=".", basefmt=" ")
    lower.set_ylabel("error (LSB)")
    lower.set_xlabel("time (us)")
    lower.grid(alpha=0.3)
    upper.set_title(f"sadtrim code sequence at 10 MS/s: largest error {np.abs(errors).max():.3f} LSB")
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
