import os
import shutil
import subprocess
import time
from pathlib import Path

from circuit import FATAL, CharacteriseError


class Session:
    """One interactive ngspice process that keeps its models loaded between transients. Each
    batch of commands ends with an echo of a marker, and the batch's output is read up to it."""

    def __init__(self, deck_path, log_path):
        command = shutil.which("ngspice")
        if command is None:
            raise CharacteriseError("ngspice is not on PATH")
        deck_path = Path(deck_path)
        # one thread for each ngspice, as for the batch runs
        (deck_path.parent / ".spiceinit").write_text("set num_threads=1\n")
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        self.log = open(log_path, "w")
        self.log_path = log_path
        self.count = 0
        self.seconds = 0.0
        self.process = subprocess.Popen([command, "-p", deck_path.name], cwd=deck_path.parent, env=environment,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)

    def run(self, commands):
        self.count += 1
        started = time.monotonic()
        marker = f"udmon-batch-{self.count}-done"
        try:
            for line in list(commands) + [f"echo {marker}"]:
                self.process.stdin.write(line + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise CharacteriseError(f"ngspice has stopped; log {self.log_path}") from None
        out = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.flush()
                raise CharacteriseError(f"ngspice stopped before batch {self.count} ended; log {self.log_path}")
            self.log.write(line)
            if line.strip() == marker:
                break
            out.append(line)
        self.seconds += time.monotonic() - started
        bad = [line.strip() for line in out if FATAL.search(line)]
        if bad:
            self.log.flush()
            raise CharacteriseError(f"ngspice failed ({bad[0]}); log {self.log_path}")
        return out

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.log.write(self.process.stdout.read())
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
        return False
