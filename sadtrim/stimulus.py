"""Code sequences for the transistor benches, written as XSPICE d_source vector files."""

import math
import sys
from pathlib import Path

PERIOD = 100e-9
PREROLL = 2
BITS = 8


def function_codes():
    """Endpoints, both sides of every segment boundary, then a short sine."""
    codes = [0, 255]
    for segment in range(1, 16):
        codes += [16 * segment - 1, 16 * segment]
    codes += [round(127.5 + 127.5 * math.sin(2 * math.pi * 3 * n / 16)) for n in range(16)]
    return codes


def ramp_codes():
    return list(range(256))


def step_codes():
    """Rising then falling full-scale steps, each held for three periods."""
    return [0, 0, 0, 255, 255, 255, 0, 0, 0]


def power_codes():
    """32 samples of a full-scale sine near Nyquist: 15 cycles in 32 samples."""
    return [round(127.5 + 127.5 * math.sin(2 * math.pi * 15 * n / 32 + 0.3)) for n in range(32)]


SEQUENCES = {"function": function_codes, "ramp": ramp_codes, "step": step_codes, "power": power_codes}

# The macro decks start from an operating point with rst_n low, so the latches already hold code 0 and
# each of their sequences can start at once. The ramp keeps its two periods of code 0.
PREROLLS = {"function": 0, "ramp": PREROLL, "step": 0, "power": 0}


def vectors(codes, preroll=PREROLL):
    """d_source lines: d7 first. Code k of the list is on the pins from (preroll + k) periods on."""
    lines = ["* time d7 d6 d5 d4 d3 d2 d1 d0"]
    for index, code in enumerate([0] * preroll + list(codes)):
        if not 0 <= code <= 255:
            raise ValueError(f"code {code} is outside 0 to 255")
        states = " ".join(f"{(code >> bit) & 1}s" for bit in reversed(range(BITS)))
        lines.append(f"{index * PERIOD:.6e} {states}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2 or argv[0] not in SEQUENCES:
        raise SystemExit(f"usage: python3 -m sadtrim.stimulus {{{','.join(SEQUENCES)}}} OUT")
    Path(argv[1]).parent.mkdir(parents=True, exist_ok=True)
    Path(argv[1]).write_text(vectors(SEQUENCES[argv[0]](), PREROLLS[argv[0]]))


if __name__ == "__main__":
    main(sys.argv[1:])
