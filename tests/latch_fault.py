"""The wrong-edge fault build that tests/test_latch.py judges: the patch applied to a copy of the
tree, and the copy's `umsel point` at the fast corner of sg13g2_dlhq_1 D. The point runs both
setup searches one after the other on one core for about half a minute, so it runs in the
background from the start of the session at the lowest priority, on the core that the tests leave
idle, and its test runs last (see conftest.py)."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parent.parent
PATCH = ROOT / "tests" / "faults" / "latch_setup_gate_rising.patch"
FAST = 0.0186


class Build:
    def __init__(self, folder):
        self.copy = Path(folder) / "copy"
        for name in ("umsel", "cells"):
            shutil.copytree(ROOT / name, self.copy / name)
        self.applied = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=self.copy, capture_output=True,
                                      text=True)
        self.out = self.copy / "point.json"
        self.process = None
        if self.applied.returncode == 0:
            # its output goes to files, which no pipe can fill while nobody reads
            with open(self.copy / "stdout.txt", "w") as stdout, open(self.copy / "stderr.txt", "w") as stderr:
                self.process = subprocess.Popen(
                    ["nice", "-n", "19", sys.executable, "-m", "umsel", "point", "--out", str(self.out),
                     "sg13g2_dlhq_1", "D", str(FAST), str(FAST)], cwd=self.copy, stdin=subprocess.DEVNULL,
                    stdout=stdout, stderr=stderr, env={**os.environ, "PYTHONPATH": str(self.copy)})

    def built(self) -> subprocess.CompletedProcess:
        """The finished point run, with its exit status and output."""
        self.process.wait()
        return subprocess.CompletedProcess(self.process.args, self.process.returncode,
                                           (self.copy / "stdout.txt").read_text(),
                                           (self.copy / "stderr.txt").read_text())

    def stop(self) -> None:
        """End the point run if no test waited for it."""
        if self.process is not None and self.process.poll() is None:
            self.process.kill()
            self.process.wait()
