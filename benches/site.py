"""Corner, run folder and ngspice runs of one bench.

Under signoff the corner comes from SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR
and SIGNOFF_VDD. With a corner name (or a crossing of process, supply and
temperature) the same runs take a header written by benches/corner.py and the
leaves from ip/, for work outside signoff.
"""
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import corner  # noqa: E402
from model import measure  # noqa: E402

LEAVES = ["refbuf", "pfd", "cp", "lpf", "vco_core", "vco_bank", "vco_var", "vco_buf",
          "qdiv", "c2c", "qdelay", "dcc", "dsense", "qsense", "div4_tspc", "div4_static", "bias"]

# where iteration, gmin and source stepping all fail, a 1 ns transient of 100 steps gives the operating point;
# ngspice's default of 10 us in 100 ns steps stalled for over 15 CPU minutes on one ff deck
OPERATING_POINT = "optran 1 1 1 10p 1n 0"

# klu gives the waveforms of sparse 1.3 to round-off in less time on the larger decks;
# the .noise decks keep sparse, because klu breaks .noise in this ngspice
TRANSIENT = ".option method=trap klu"


class BenchError(Exception):
    """A simulation or a measure of the bench failed."""


def log(text):
    print(text, file=sys.stderr, flush=True)


class Site:
    """Header, leaf netlist, supply, temperature and run folder of one corner."""

    def __init__(self, bench, corner_name=None, tag=None, crossing=None, seed=None):
        if corner_name or crossing:
            if crossing:
                self.name = "{process}_{vdd}v_{temp}c".format(**crossing)
                text = corner.crossing_header(**crossing, **self._sample(seed))
                self.vdd = float(crossing["vdd"])
                self.temp = float(crossing["temp"])
            else:
                self.name = corner_name
                text = corner.header(corner_name, **self._sample(seed))
                table = corner.corner_table(corner_name)
                self.vdd = float(table["vdd"])
                self.temp = float(table["temp"])
            sample = None if seed is None else f"seed{seed}"
            self.dir = ROOT / "build" / "run" / "-".join(filter(None, (bench, self.name, tag, sample)))
            self.dir.mkdir(parents=True, exist_ok=True)
            self.header = self.dir / "header.spice"
            self.header.write_text(text)
            self.netlist = self.dir / "cells.spice"
            self.netlist.write_text("".join((ROOT / "ip" / f"{leaf}.sp").read_text() for leaf in LEAVES))
            # the kit's own ngspice settings, as signoff applies them
            kit_init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "ngspice" / "spinit"
            (self.dir / ".spiceinit").write_text(kit_init.read_text() + "set num_threads=1\n")
            os.environ["SPICE_USERINIT_DIR"] = str(self.dir)
        else:
            try:
                self.name = os.environ["SIGNOFF_CORNER"]
                self.dir = Path(os.environ["SIGNOFF_DIR"])
                self.header = Path(os.environ["SIGNOFF_HEADER"])
                self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
                self.vdd = float(os.environ["SIGNOFF_VDD"])
                self.temp = float(os.environ["SIGNOFF_TEMP"])
            except KeyError as missing:
                raise BenchError(f"{missing} is not set: run under signoff or give --corner") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        self.cpu = {}  # CPU seconds by run name, summed where a name runs again

    @staticmethod
    def _sample(seed):
        """Header arguments of one mismatch sample, or of none."""
        return {} if seed is None else {"seed": seed, "mismatch": True}

    def includes(self, *paths):
        """Deck lines that include the corner, the leaves and the given project files."""
        lines = [f".include {self.header}", f".include {self.netlist}"]
        return lines + [f".include {ROOT / path}" for path in paths]

    def run(self, name, deck, data=None):
        """Run one deck in the run folder; returns the wrdata columns of data, if given.

        Any ngspice error line, a non-zero exit or a missing data file fails the run.
        """
        path = self.dir / f"{name}.sp"
        path.write_text(deck)
        if data is not None:
            data = self.dir / data
            if data.exists():
                data.unlink()
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        with open(self.dir / f"{name}.log", "w") as out:
            status = subprocess.run(["ngspice", "-b", str(path)], cwd=self.dir,
                                    stdout=out, stderr=subprocess.STDOUT).returncode
        spent = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        self.cpu[name] = self.cpu.get(name, 0.0) + spent
        text = (self.dir / f"{name}.log").read_text(errors="replace")
        for line in text.splitlines():
            lower = line.lower().strip()
            if lower.startswith("error") or "simulation(s) aborted" in lower or "doanalyses" in lower:
                raise BenchError(f"{name}: ngspice says: {line.strip()}")
        if status != 0:
            raise BenchError(f"{name}: ngspice exited with {status}")
        log(f"{name}: {spent:.0f} s CPU")
        if data is None:
            return text
        if not data.is_file():
            raise BenchError(f"{name}: ngspice wrote no data")
        return measure.read_wrdata(data)

    def cpu_total(self):
        return sum(self.cpu.values())


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def report(work):
    """Print the figures that work() returns, or log its failure and give a non-zero exit."""
    try:
        figures = work()
    except (BenchError, measure.MeasureError) as error:
        log(f"error: {error}")
        return 1
    print_figures(figures)
    return 0
