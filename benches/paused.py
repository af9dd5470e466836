"""An ngspice session that stops at given breakpoints and waits there for more commands."""
import re
import resource
import subprocess

import numpy as np

from benches.site import BenchError, log
from model import measure


class PausedRun:
    """One transient in an ngspice session that stops at given breakpoints and waits there.

    A longer run continues a shorter one instead of starting again. Each stop lies on a breakpoint of
    the deck, so the steps are those of one run without stops, and up to
    the end of a shorter run they are those of a run that ends there. Each record is cut back to the
    end of its run before it is measured.
    """

    MARKER = "stage-written"

    @staticmethod
    def stop_line(pause):
        """A stop on time sets a breakpoint there, which would change the steps of the run after it, so the
        pause is given as the text of a breakpoint the deck has already (a corner of the reference)."""
        return f"stop when time > {pause}"

    def __init__(self, site, name, deck, saved, offset=None, errors=()):
        self.site = site
        self.name = name
        self.saved = list(saved)
        self.offset = offset
        self.errors = list(errors)
        path = site.dir / f"{name}.sp"
        path.write_text(deck)
        self.log = open(site.dir / f"{name}.log", "w")
        self.before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        # stdbuf keeps ngspice's output line by line, so each stage's marker arrives as it is written
        self.process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-p", str(path)], cwd=site.dir,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True)
        self.stage = 0

    def _send(self, commands):
        try:
            self.process.stdin.write("\n".join(commands) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"{self.name}: ngspice ended early") from None

    def _wait_for_marker(self):
        # ngspice reports the pause through doAnalyses, at times with the text of an earlier error such as
        # the operating point's failed gmin stepping, so the line right after a met stop condition is not
        # taken as a failure; the record must still reach the stage's end
        stopped = False
        # one stage prints a few hundred lines at most, so the count only guards a runaway
        for _ in range(1_000_000):
            line = self.process.stdout.readline()
            if not line:
                self.close(check=False)
                raise BenchError(f"{self.name}: ngspice ended before the stage was written")
            self.log.write(line)
            lower = re.sub(r"^ngspice \d+ -> ", "", line.lower().strip())
            if not lower:
                continue
            if "condition met: stop" in lower:
                stopped = True
                continue
            if stopped and lower.startswith("doanalyses"):
                stopped = False
                continue
            stopped = False
            if lower.startswith("error") or "simulation(s) aborted" in lower or "doanalyses" in lower:
                self.close(check=False)
                raise BenchError(f"{self.name}: ngspice says: {line.strip()}")
            if "transient op" in lower:
                self.close(check=False)
                raise BenchError(f"{self.name}: the operating point came from the transient fallback")
            if line.strip() == self.MARKER:
                self.log.flush()
                return
        self.close(check=False)
        raise BenchError(f"{self.name}: no end of the stage in a million lines")

    def until(self, moment, pause=None):
        """Waveform from the start to moment, the analysis stopped at pause (a breakpoint after moment) or at its end."""
        self.stage += 1
        data = self.site.dir / f"{self.name}_stage{self.stage}.txt"
        if data.exists():
            data.unlink()
        commands = []
        if self.stage > 1:
            commands += ["delete all"] + ([self.stop_line(pause)] if pause else []) + ["resume"]
        commands += [f"wrdata {data.name} " + " ".join(self.saved), f"echo {self.MARKER}"]
        self._send(commands)
        self._wait_for_marker()
        if not data.is_file():
            self.close(check=False)
            raise BenchError(f"{self.name}: ngspice wrote no data")
        wave = measure.read_wrdata(data)
        if wave["time"][-1] < moment:
            self.close(check=False)
            raise BenchError(f"{self.name}: the run ended at {wave['time'][-1]:.4e} s, before {moment:.4e} s")
        kept = wave["time"] <= moment
        return {key: np.asarray(values)[kept] for key, values in wave.items()}

    def close(self, check=True):
        """Quit ngspice and book its CPU; with check, a non-zero exit fails the bench."""
        if self.process.poll() is None:
            try:
                self._send(["quit"])
            except BenchError:
                pass
        for line in self.process.stdout:
            self.log.write(line)
        status = self.process.wait()
        self.log.close()
        if self.name not in self.site.cpu:
            self.site.cpu[self.name] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - self.before
            log(f"{self.name}: {self.site.cpu[self.name]:.0f} s CPU")
        if check and status != 0:
            raise BenchError(f"{self.name}: ngspice exited with {status}")
