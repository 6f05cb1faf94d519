from pathlib import Path

import numpy as np

from .kit import MACRO
from .ngspice import Session, SimulationError
from .decisions import judge, strobe_edges
from .offset import MeasurementError

STROBE_AT = 100e-9
READ_AT = 400e-9
CHECK_V = 0.010
SOURCE_OHMS = 5e3
COMMON_MODE = 0.9


def write_deck(path, run, netlist=None, extra=""):
    """Core with its enables held high by the bench, inputs through 5 kOhm."""
    netlist = netlist or run.netlist
    text = f"""* fukat core decision bench
.include {run.header}
.include {netlist}
.include {MACRO}
.option num_threads=1
Vsupply vdda 0 {{vdd}}
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 {{vdd}}
Venable enable 0 {{vdd}}
Rref enable en_ref 1k
Rpre enable en_pre 1k
Rlat enable en_lat 1k
Vdifference difference step 0
Vcheck step 0 0
Bpositive tia_p 0 V={COMMON_MODE}+0.5*v(difference)
Bnegative tia_n 0 V={COMMON_MODE}-0.5*v(difference)
Rpositive tia_p inp {SOURCE_OHMS:g}
Rnegative tia_n inn {SOURCE_OHMS:g}
Vstrobe strobe_source 0 pulse(0 {{vdd}} {STROBE_AT:g} 1n 1n 499n 1u)
Rstrobe strobe_source strobe 200
Cdout dout 0 10f
Xcore vdda 0 inp inn strobe en_ref en_pre en_lat trim0 trim1 trim2 dout fukat_core
{extra}
.end
"""
    Path(path).write_text(text)
    return path


class Core:
    """Decisions of one circuit (one mismatch draw) at any code and differential input."""

    def __init__(self, deck, vdd, log=None):
        self.session = Session(deck, log)
        self.vdd = vdd
        self.code = 4
        self.decisions = 0

    def set_code(self, code):
        if not 0 <= code <= 7:
            raise MeasurementError(f"code {code} outside 0 to 7")
        if code != self.code:
            for bit in range(3):
                level = self.vdd if code >> bit & 1 else 0.0
                self.session.command(f"alter vtrim{bit} dc = {level}")
            self.code = code

    def decide(self, code, difference):
        """True when dout is 1 after one strobe from a settled operating point."""
        self.set_code(code)
        self.session.command(f"alter vdifference dc = {difference:.9g}")
        wave = self.session.transient("0.5n", f"{READ_AT:g}", ["v(dout)", "v(xcore.latp)", "v(xcore.latn)"])
        self.decisions += 1
        time = wave["time"]
        dout = float(np.interp(READ_AT, time, wave["v(dout)"]))
        spread = float(np.interp(READ_AT, time, wave["v(xcore.latp)"] - wave["v(xcore.latn)"]))
        if 0.2 * self.vdd < dout < 0.8 * self.vdd or abs(spread) < 0.5 * self.vdd:
            raise SimulationError(f"decision unresolved at code {code}, {difference * 1e3:.3f} mV")
        return dout > 0.5 * self.vdd

    def operating_point(self, vectors):
        self.session.command("destroy all", check_errors=False)
        self.session.command("op")
        return {name: float(self.session.vector(name)[0]) for name in vectors}

    def check(self, code):
        """A 0, a 1 and a 0 at +-10 mV from one transient: correct count, slowest valid time and
        the mean supply current over it."""
        self.set_code(code)
        self.session.command("alter vdifference dc = 0")
        volts = CHECK_V
        self.session.command(f"alter vcheck pwl = [ 0 {-volts} 0.6u {-volts} 0.601u {volts} 1.6u {volts} "
                             f"1.601u {-volts} ]")
        # A fine maximum step, because the identification compares delays that differ by a few ps.
        wave = self.session.transient("0.1n", "2.45u", ["v(strobe)", "v(dout)", "i(vsupply)"], "0.1n")
        self.session.command("alter vcheck pwl = [ 0 0 1 0 ]")
        time = wave["time"]
        edges = list(strobe_edges(time, wave["v(strobe)"], self.vdd)[:3])
        if len(edges) != 3:
            raise SimulationError("the check transient has fewer than three strobe edges")
        results = judge(time, wave["v(strobe)"], wave["v(dout)"], self.vdd, edges, [0, 1, 0], 20e-9)
        current = -np.trapezoid(wave["i(vsupply)"], time) / (time[-1] - time[0])
        return sum(correct for correct, _ in results), max(valid for _, valid in results[1:]), current
