"""Decks of the whole capsiro_i with the chain bench's sources, shared by the command benches."""

import os
import sys
from pathlib import Path

import numpy as np

from capsiro import gain, netlist, simulator
from capsiro.ngspicelog import failure

LO_FREQUENCY = 2140e6
LO_EMF = 2 * gain.available_amplitude(0.0)    # 0 dBm available from 50 ohm


class BenchError(RuntimeError):
    pass


class ChainDecks:
    """ngspice draws the kit's mismatch in instance order, so only a deck of the whole chain,
    with block conditions set through bench elements alone, is the chain's die at a seed."""

    def __init__(self, root, work, header, cells_path, vdd, title, gain_pin=None):
        self.root, self.work = Path(root).resolve(), Path(work)
        self.header = header
        self.cells_path = cells_path
        self.gain_pin = vdd if gain_pin is None else gain_pin
        self.netlist = netlist.unique_subcircuits(cells_path, self.work / "netlist.spice")
        self.vdd = vdd
        self.title = title
        (self.work / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset filetype=binary\n")

    @classmethod
    def from_environment(cls, title):
        """Decks for the corner and sample that signoff runs; exits when a variable is missing."""
        try:
            return cls(os.getcwd(), os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                       os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]), title)
        except KeyError as missing:
            sys.exit(f"{title}: {missing} is not set")

    def fixture(self, lo, rf="vrf rfsrc 0 dc 0", extra=""):
        return "\n".join([
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {self.root / 'circuits' / 'capsiro_i.spice'}",
            f"vdd vdd 0 {self.vdd}",
            f"vref vref 0 {self.vdd}",
            "iref vref iref 50u",
            f"vgain gain 0 {self.gain_pin}",
            rf,
            "rrf rfsrc rf 50",
            lo,
            "cifp ifp 0 1p",
            "cifn ifn 0 1p",
            "xdut rf lo iref gain ifp ifn vdd 0 capsiro_i",
            extra,
        ])

    @staticmethod
    def held_lo(level):
        return f"vlo losrc 0 dc {level:.6f}\nrlo losrc lo 50"

    @staticmethod
    def running_lo(emf=LO_EMF):
        # bench DC block, as in the chain bench
        return f"vlo losrc 0 dc 0 sin(0 {emf:.6g} {LO_FREQUENCY})\nrlo losrc lob 50\nclo lob lo 10p"

    def run(self, name, body, control):
        deck = self.work / f"{name}.sp"
        deck.write_text(f"* {self.title} {name}\n{body}\n.control\n{control}\n.endc\n.end\n")
        result = simulator.run(["ngspice", "-b", deck.name], cwd=self.work,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.work / f"{name}.log").write_text(log)
        message = failure(log)
        if result.returncode != 0 or message:
            raise BenchError(f"ngspice failed in {name} ({message or 'exit ' + str(result.returncode)}), "
                             f"see {self.work / (name + '.log')}")
        return log

    def low_gain(self, folder="low_gain"):
        """The same die with the gain pin at 0 V, its decks in a folder of their own."""
        work = self.work / folder
        work.mkdir(parents=True, exist_ok=True)
        return ChainDecks(self.root, work, self.header, self.cells_path, self.vdd, self.title + " low gain", 0.0)


def print_figures(figures, names, bench, digits=5):
    """Print each figure as 'name = value'; a missing or non-finite one fails the bench."""
    for name in names:
        number = float(figures.get(name, np.nan))
        if not np.isfinite(number):
            print(f"{bench}: no finite value for {name}", file=sys.stderr)
            return 1
        print(f"{name} = {number:.{digits}g}")
    return 0
