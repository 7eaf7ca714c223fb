import os
import re
import subprocess
from pathlib import Path

import numpy as np

# Wording of ngspice 45 failures, taken from its logs
FAILURE_PATTERNS = [
    re.compile(r"\berror\b", re.IGNORECASE),
    re.compile(r"simulation interrupted", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"no simulations run", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"can't find model", re.IGNORECASE),
    re.compile(r"too few parameters", re.IGNORECASE),
    re.compile(r"unknown subckt", re.IGNORECASE),
    re.compile(r"is not a valid .* line, ignored", re.IGNORECASE),
    re.compile(r"warning from checkvalid", re.IGNORECASE),
    re.compile(r"dc solution failed", re.IGNORECASE),
    re.compile(r"\bfailed!", re.IGNORECASE),
]

NUM_THREADS = re.compile(r"^\s*set\s+num_threads\s*=\s*1\s*$", re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def failure_lines(text):
    """Lines of an ngspice log or console output that report a failure."""
    return [line.strip() for line in text.splitlines()
            if any(pattern.search(line) for pattern in FAILURE_PATTERNS)]


def without_own_pauses(failures, text):
    """Failure lines less one 'simulation interrupted' for each stop condition that text reports met,
    so a batch deck may pause at its own breakpoints as a session does."""
    pauses = len(STOP_MET.findall(text))
    kept = []
    for line in failures:
        if pauses and any(pattern.search(line) for pattern in PAUSE_LINES):
            pauses -= 1
        else:
            kept.append(line)
    return kept


def run(deck, folder, outputs=(), program="ngspice"):
    """Run ngspice in batch on deck inside folder and return the log path.

    Raises SimulationError on a non-zero exit, on any failure line in the log
    or console, or when an expected output file is missing or empty.
    """
    folder = Path(folder)
    deck = Path(deck)
    if not folder.is_dir():
        raise ValueError(f"no run folder {folder}")
    deck_path = deck if deck.is_absolute() else folder / deck
    if not deck_path.is_file():
        raise ValueError(f"no deck {deck_path}")
    if not NUM_THREADS.search(deck_path.read_text()):
        raise ValueError(f"{deck_path.name} does not set num_threads=1")

    # Stale results from an earlier run would otherwise pass as this run's
    expected = [folder / name for name in outputs]
    for path in expected:
        path.unlink(missing_ok=True)
    log = folder / (deck_path.stem + ".log")
    log.unlink(missing_ok=True)

    try:
        result = subprocess.run([program, "-b", str(deck_path.resolve()), "-o", log.name],
                                cwd=folder, capture_output=True, text=True)
    except OSError as exc:
        raise SimulationError(f"cannot start {program}: {exc}") from exc

    log_text = log.read_text(errors="replace") if log.is_file() else ""
    failures = failure_lines(log_text) + failure_lines(result.stderr) + failure_lines(result.stdout)
    failures = without_own_pauses(failures, log_text + result.stdout)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {deck_path.name}: "
                              + "; ".join(failures[:5]))
    if not log_text:
        raise SimulationError(f"ngspice wrote no log for {deck_path.name}")
    if failures:
        raise SimulationError(f"ngspice reported failures on {deck_path.name}: " + "; ".join(failures[:5]))
    for path in expected:
        if not path.is_file() or path.stat().st_size == 0:
            raise SimulationError(f"{deck_path.name} did not write {path.name}")
    return log


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by vector name, the scale first.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no wrdata file {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path.name} has no data rows")

    # A repeated name means each vector carries its own scale (wr_singlescale unset)
    names = lines[0].split()
    if len(names) < 2 or len(set(names)) != len(names):
        raise ValueError(f"{path.name} has a bad header: {lines[0]!r}")
    if any(_is_number(name) for name in names):
        raise ValueError(f"{path.name} has no vector names (set wr_vecnames)")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path.name} line {number}: {len(fields)} columns, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as exc:
            raise ValueError(f"{path.name} line {number} is not numeric") from exc

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path.name} contains NaN or infinite values")
    return {name: table[:, column] for column, name in enumerate(names)}


def process_cpu_seconds(pid):
    """User and system CPU seconds of a live process, from /proc."""
    try:
        text = Path(f"/proc/{pid}/stat").read_text()
    except OSError as exc:
        raise SimulationError(f"no process {pid} to time") from exc
    # The command name may hold spaces and brackets, so the fields are counted after its last bracket
    fields = text.rpartition(")")[2].split()
    try:
        ticks = int(fields[11]) + int(fields[12])
    except (IndexError, ValueError) as exc:
        raise SimulationError(f"garbled /proc/{pid}/stat") from exc
    return ticks / os.sysconf("SC_CLK_TCK")


# INTERACTIVE SESSION

PAUSE_LINES = [re.compile(r"pause requested", re.IGNORECASE),
               re.compile(r"simulation interrupted", re.IGNORECASE)]
STOP_MET = re.compile(r"condition met: stop", re.IGNORECASE)


class Session:
    """One ngspice process in pipe mode, so a large netlist is parsed once.

    Each command's output is scanned for the same failure wording as a batch
    run. A transient that pauses at a stop condition prints 'simulation
    interrupted', which is accepted only where the caller expects the stop.
    """

    def __init__(self, deck, folder, program="ngspice"):
        self.folder = Path(folder)
        deck = Path(deck)
        if not self.folder.is_dir():
            raise ValueError(f"no run folder {self.folder}")
        deck_path = deck if deck.is_absolute() else self.folder / deck
        if not deck_path.is_file():
            raise ValueError(f"no deck {deck_path}")
        self.log = self.folder / (deck_path.stem + ".log")
        self._count = 0
        self.cpu_seconds = None
        try:
            self._process = subprocess.Popen([program, "-p", str(deck_path.resolve())], cwd=self.folder,
                                             stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                             stderr=subprocess.STDOUT, text=True)
        except OSError as exc:
            raise SimulationError(f"cannot start {program}: {exc}") from exc
        self._log = self.log.open("w")
        self.command("set num_threads=1\nset wr_singlescale\nset wr_vecnames")

    def command(self, text, expect_stop=False):
        """Send one or more command lines and return what ngspice printed."""
        self._count += 1
        marker = f"session_marker_{self._count}"
        try:
            self._process.stdin.write(text.rstrip("\n") + f"\necho {marker}\n")
            self._process.stdin.flush()
        except (BrokenPipeError, OSError) as exc:
            raise SimulationError(f"ngspice stopped before '{text.splitlines()[0]}'") from exc

        lines = []
        while True:
            line = self._process.stdout.readline()
            if not line:
                self._log.write("".join(lines))
                self._log.flush()
                raise SimulationError(f"ngspice ended during '{text.splitlines()[0]}': "
                                      + "; ".join(failure_lines("".join(lines))[:5]))
            if line.strip() == marker:
                break
            lines.append(line)
        output = "".join(lines)
        self._log.write(output)
        self._log.flush()

        stopped = bool(STOP_MET.search(output))
        failures = failure_lines(output)
        if expect_stop:
            failures = [line for line in failures if not any(p.search(line) for p in PAUSE_LINES)]
            if not stopped:
                failures.append("the transient ended before its stop condition")
        elif stopped:
            failures.append("an unexpected stop condition was met")
        if failures:
            raise SimulationError(f"ngspice reported failures on '{text.splitlines()[0]}': "
                                  + "; ".join(failures[:5]))
        return output

    def close(self):
        """Ends ngspice, and keeps its CPU time in cpu_seconds when it was still running."""
        if self._process.poll() is None:
            try:
                self.cpu_seconds = process_cpu_seconds(self._process.pid)
            except SimulationError:
                pass
            try:
                self._process.stdin.write("quit\n")
                self._process.stdin.flush()
            except (BrokenPipeError, OSError):
                pass
            try:
                self._process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self._process.kill()
                self._process.wait()
        self._log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc_info):
        self.close()
        return False
