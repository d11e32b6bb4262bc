"""An ngspice process driven through its pipe mode, so that one mismatch draw serves many analyses."""

import re
import subprocess

TEMPERATURE = re.compile(r"Doing analysis at TEMP = (-?[0-9.]+)")
FAILURES = re.compile(r"\berror\b|no convergence|singular matrix", re.I)
FALLBACK = "Transient op started"


def fell_back(lines):
    """Whether ngspice gave up on gmin and source stepping and took a transient's end as the
    operating point, which need not be one."""
    return any(FALLBACK in line for line in lines)


class SimulationError(RuntimeError):
    """ngspice reported an error, died, or did not answer."""


def read_operating_point(path):
    """Node voltages of an operating point that ngspice wrote with `write` as an ASCII raw file.

    Device-internal nodes (named with #) and branch currents are left out, since a deck
    cannot give them a nodeset.
    """
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise SimulationError(f"{path}: {error.strerror}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        names = [lines[lines.index("Variables:") + 1 + k].split()[1] for k in range(count)]
        start = lines.index("Values:") + 1
        values = [float(line.split()[-1]) for line in lines[start:start + count]]
    except (StopIteration, ValueError, IndexError):
        raise SimulationError(f"{path}: not an ASCII raw file of one operating point") from None
    if points != 1 or len(values) != count:
        raise SimulationError(f"{path}: {points} points and {len(values)} of {count} values")
    voltages = {name[2:-1]: value for name, value in zip(names, values)
                if name.startswith("v(") and name.endswith(")") and "#" not in name}
    if not voltages:
        raise SimulationError(f"{path}: no node voltages")
    return voltages


class Session:
    def __init__(self, deck, cwd, log="ngspice_session.log"):
        self.count = 0
        self.log = open(f"{cwd}/{log}", "w")
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", str(deck)], cwd=cwd, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, bufsize=1)
        self.run("set num_threads=1")

    def run(self, *commands, failures=FAILURES):
        """Send commands and return ngspice's output lines; any line that failures matches
        raises, and failures=None leaves every check to the caller."""
        self.count += 1
        marker = f"__done_{self.count}__"
        for command in (*commands, f"echo {marker}"):
            self.process.stdin.write(command + "\n")
        self.process.stdin.flush()

        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SimulationError(f"ngspice ended while running {commands!r}")
            self.log.write(line)
            line = line.rstrip("\n")
            if line.strip() == marker:
                break
            lines.append(line)
        errors = [line for line in lines if failures and failures.search(line)]
        if errors:
            raise SimulationError(f"ngspice: {errors[0].strip()} (after {commands!r})")
        return lines

    def temperatures(self, lines):
        return [float(match.group(1)) for line in lines for match in [TEMPERATURE.search(line)] if match]

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
