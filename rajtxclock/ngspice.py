"""An ngspice process in pipe mode, so that one model load serves a whole search."""

import re
import subprocess
from pathlib import Path

MARK = "@@rajtxclock-done@@"
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|"
                     r"no such vector|Unable to open|No such file or directory|Too (few|many) parameters|"
                     r"Undefined parameter", re.M)


class SimulationError(RuntimeError):
    pass


class Session:
    def __init__(self, deck, folder, log_name="ngspice.log"):
        self.folder = Path(folder)
        self.log = open(self.folder / log_name, "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("set noaskquit")

    def command(self, text):
        """Send commands, wait for them to finish, and return what ngspice printed. Any error fails the run."""
        self.process.stdin.write(f"{text}\necho {MARK}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == MARK:
                break
            lines.append(line)
        else:
            raise SimulationError(f"ngspice stopped; see {self.log.name}")
        self.log.flush()
        output = "".join(lines)
        if found := FAILURE.search(output):
            raise SimulationError(f"ngspice: {found.group(0).strip()} while running '{text.splitlines()[0]}'; see {self.log.name}")
        return output

    def alter(self, **values):
        self.command("\n".join(f"alterparam {name}={value}" for name, value in values.items()) + "\nreset")

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=30)
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
