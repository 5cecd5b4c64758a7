"""Command bench of the production trim: the whole macro in ngspice, measured at its pins as a tester does.

It trims at 1.8 V and the corner's temperature, then holds the code at 1.62, 1.8 and 1.98 V, and at
1.8 V at -20 and 85 C. It prints fs_error_pct and fs_error_temp_pct, the largest error magnitudes.
All readings of a corner run in one ngspice session, which keeps the macro loaded and sets each
reading's trim pins, supplies and temperature by alter and option.
"""

import os
import re
import sys
from pathlib import Path

from . import measure, pipe, trim

PERIOD = 100e-9
MAX_STEP = 10e-9
SUPPLIES = (1.62, 1.8, 1.98)
TEMPERATURES = (-20, 85)
TRIM_SUPPLY = 1.8

DECK = """* sadtrim trim bench: one session, trim code, supply and temperature set before each reading
{header}
* ngspice keeps the first definition of a subcircuit, so the configured (extracted) array of the
* sign-off netlist stands and the schematic copy that sadtrim.spice includes is ignored
.include "{netlist}"
.include "{root}/spice/sadtrim.spice"
.param supply={supply} period={period}
* Under the default trtol of 7, the master of one latch holding code 0 flipped within one step at the
* rising clk edge at ff, 27 C and 1.98 V, and the bench read 16 units at code 0. trtol=3 keeps it, and
* reads code 0 within 0.01 nA of a run with a 0.02 ns step limit.
.option trtol=3

vavdd avdd 0 {{supply}}
vdvdd dvdd 0 {{supply}}
vbuffer bufvdd 0 {{supply}}
vref vrefsrc 0 {{vref}}
rref vrefsrc vref 10k
{trim_pins}
* tester: outn held at avdd through the ammeter, outp on its load with the bench capacitance
vammeter avdd outn 0
cloadp outp 0 1p

* clock, reset and codes through kit buffers: code 0 for two periods, then 255
vclk clksrc 0 pulse(0 {{supply}} {{period/2}} 1n 1n {{period/2-1n}} {{period}})
xclkbuf clksrc 0 0 bufvdd bufvdd clk sky130_fd_sc_hd__buf_2
vrst rstsrc 0 pwl(0 0 {{period/4}} 0 {{period/4+1n}} {{supply}})
xrstbuf rstsrc 0 0 bufvdd bufvdd rst_n sky130_fd_sc_hd__buf_2
vcode codesrc 0 pwl(0 0 {{2*period}} 0 {{2*period+1n}} {{supply}})
{code_buffers}
xdut avdd dvdd 0 vref clk rst_n d7 d6 d5 d4 d3 d2 d1 d0 trim4 trim3 trim2 trim1 trim0 outp outn sadtrim
.end
"""

# what ngspice prints when a command or an analysis fails; failed gmin or source steps are notes
ERROR = re.compile(r"(?im)^\s*error|aborted|timestep too small|^(?!.*stepping failed).*failed")


def deck(header, netlist, root):
    pins = "\n".join(f"vtrim{bit} trimsrc{bit} 0 0\nrtrim{bit} trimsrc{bit} trim{bit} 10k" for bit in range(5))
    buffers = "\n".join(f"xdbuf{bit} codesrc 0 0 bufvdd bufvdd d{bit} sky130_fd_sc_hd__buf_2" for bit in range(8))
    return DECK.format(header=header, netlist=netlist, root=root, supply=TRIM_SUPPLY, period=PERIOD,
                       trim_pins=pins, code_buffers=buffers)


def reading(code, supply, temperature):
    """Commands of one reading: the old plots go first, so that a failed run leaves nothing to read."""
    # the deck's stimulus, at this supply
    waves = {"vclk": ("pulse", [0, supply, PERIOD / 2, 1e-9, 1e-9, PERIOD / 2 - 1e-9, PERIOD]),
             "vrst": ("pwl", [0, 0, PERIOD / 4, 0, PERIOD / 4 + 1e-9, supply]),
             "vcode": ("pwl", [0, 0, 2 * PERIOD, 0, 2 * PERIOD + 1e-9, supply])}
    commands = ["destroy all"]
    commands += [f"alter {source} dc = {supply}" for source in ("vavdd", "vdvdd", "vbuffer")]
    commands += [f"alter vtrim{bit} dc = {((code >> bit) & 1) * supply}" for bit in range(5)]
    commands += [f"alter @{source}[{kind}] = [ " + " ".join(f"{value:.6g}" for value in values) + " ]"
                 for source, (kind, values) in waves.items()]
    commands += [f"option temp = {temperature:g}",
                 # code 0 shows after the falling edge at 2 periods, code 255 after the one at 3
                 f"tran 2n {4 * PERIOD:g} 0 {MAX_STEP:g}",
                 f"meas tran zero find i(vammeter) at={2.95 * PERIOD:g}",
                 f"meas tran full find i(vammeter) at={3.95 * PERIOD:g}",
                 f"meas tran vbn find v(xdut.vbn) at={3.95 * PERIOD:g}",
                 f"meas tran vbc find v(xdut.vbc) at={3.95 * PERIOD:g}",
                 "let full_scale = full - zero",
                 "print full_scale vbn vbc"]
    return commands


class Bench:
    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.temperature = float(os.environ["SIGNOFF_TEMP"])
        except (KeyError, OSError, ValueError) as error:
            raise trim.TrimError(f"the sign-off environment is incomplete: {error}") from None
        self.root = Path.cwd()
        self.runs = 0
        self.session = None

    def start(self):
        self.session = pipe.Session(self.folder, "trim", deck(self.header, self.netlist, self.root), ERROR,
                                    trim.TrimError)
        self.session.run(["set num_threads=1", "save i(vammeter) v(xdut.vbn) v(xdut.vbc)"], "@@loaded")

    def close(self):
        if self.session:
            self.session.close()

    def full_scale(self, code, supply=TRIM_SUPPLY, temperature=None):
        temperature = self.temperature if temperature is None else temperature
        self.runs += 1
        name = f"trim{self.runs:02d}_code{code}_{supply}V_{temperature:g}C"
        output = self.session.run(reading(code, supply, temperature), f"@@{name}")
        found = {key: re.search(rf"(?m)^{key}\s*=\s*(\S+)", output) for key in ("full_scale", "vbn", "vbc")}
        if not all(found.values()):
            raise trim.TrimError(f"ngspice printed no full scale or bias in {name}; see {self.session.log.name}")
        value, vbn, vbc = (float(found[key][1]) for key in ("full_scale", "vbn", "vbc"))
        try:
            measure.check_bias(vbn, vbc)
            measure.check_full_scale(value, code)
        except measure.MeasurementError as error:
            raise trim.TrimError(f"{name}: {error}") from None
        print(f"* {name}: full scale {value * 1e6:.3f} uA")
        return value


def main():
    bench = None
    try:
        bench = Bench()
        bench.start()
        code, trimmed = trim.trim(bench.full_scale)
        print(f"* trimmed to code {code}: {trimmed * 1e6:.3f} uA ({trim.error_pct(trimmed):+.2f}%)")
        held = [trimmed if supply == TRIM_SUPPLY else bench.full_scale(code, supply) for supply in SUPPLIES]
        heated = [bench.full_scale(code, TRIM_SUPPLY, temperature) for temperature in TEMPERATURES]
    except trim.TrimError as error:
        print(f"Error: {error}")
        return 1
    finally:
        if bench:
            bench.close()
    print(f"trim_code = {code}")
    print(f"fs_error_pct = {max(abs(trim.error_pct(value)) for value in held):.4g}")
    print(f"fs_error_temp_pct = {max(abs(trim.error_pct(value)) for value in heated + [trimmed]):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
