"""Deck writing and ngspice runs shared by the project's command benches."""

import atexit
import os
import resource
from contextlib import contextmanager
import subprocess
import sys
import time
from pathlib import Path


class BenchError(RuntimeError):
    pass


def bench_cpu_s():
    """CPU seconds of this process and of every child it has reaped."""
    return sum(getattr(resource.getrusage(who), field) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
               for field in ("ru_utime", "ru_stime"))


_reporting = []


def report_cpu():
    """Print the bench's whole CPU time as it exits, failed or not, for CI's account by bench and corner."""
    if not _reporting:
        _reporting.append(True)
        atexit.register(lambda: print(f"bench_cpu_s = {bench_cpu_s():.1f}", flush=True))


def environment():
    """Return the corner settings that signoff passes to a command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    report_cpu()
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "root": Path(__file__).resolve().parents[2],
    }


def note(message):
    """One line on stderr, written whole so that notes of a bench's threads do not mix."""
    sys.stderr.write(message + "\n")
    sys.stderr.flush()


@contextmanager
def stage(name, counter):
    """Note a stage's start and end, with the CPU seconds that `counter.cpu` gained in it."""
    before = counter.cpu
    note(f"{name}: started")
    try:
        yield
    except Exception:
        note(f"{name}: failed after {counter.cpu - before:.0f} CPU s")
        raise
    note(f"{name}: done in {counter.cpu - before:.0f} CPU s")


FATAL = ("Error", "error:", "could not find", "singular matrix", "Timestep too small")


def check_log(deck, log, returncode):
    text = Path(log).read_text(errors="replace")
    if returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited {returncode}, see {log}")
    for bad in FATAL:
        if bad in text:
            line = next(l for l in text.splitlines() if bad in l)
            raise BenchError(f"{deck.name}: {line.strip()} (see {log})")


# Niceness of a side run. The loop bench's transistor chain (its search,
# fit, placement, lock start and step) sets the length of the whole
# sign-off, so the long benches beside it (osc, the model bench and the
# logic bench's Icarus runs) take the cores it leaves, at a lower priority:
# at 5 a side run weighs a third of a run at 0.
SIDE_NICE = 5


def simulator(command, side=False):
    """A simulator's command line, lowered in priority for a side run."""
    return (["nice", "-n", str(SIDE_NICE)] if side else []) + list(command)


def run_ngspice(deck, log):
    """Run one deck in batch mode; return the CPU seconds it took."""
    return run_parallel([(deck, log)])


def reap(process, block=True):
    """Wait for one ngspice and return its own CPU seconds, or None while it runs.

    Each child is reaped by pid, so runs that other threads of the bench
    finish meanwhile are not counted here.
    """
    pid, status, usage = os.wait4(process.pid, 0 if block else os.WNOHANG)
    if pid == 0:
        return None
    process.returncode = os.waitstatus_to_exitcode(status)
    return usage.ru_utime + usage.ru_stime


def run_parallel(jobs, side=False):
    """Run (deck, log) pairs side by side, one ngspice each; return their CPU seconds.

    Each run is bounded by its own stop time; signoff's limit on the bench
    bounds the whole. A side run goes at the lower priority of SIDE_NICE.
    """
    running = []
    cpu = 0.0
    for deck, log in jobs:
        handle = open(log, "w")
        running.append((deck, log, handle, subprocess.Popen(
            simulator(["ngspice", "-b", str(deck)], side), stdout=handle, stderr=subprocess.STDOUT,
            cwd=deck.parent)))
    try:
        for deck, log, handle, process in running:
            cpu += reap(process)
            handle.close()
    finally:
        for _, _, handle, process in running:
            if process.returncode is None:
                process.kill()
                reap(process)
            handle.close()
    for deck, log, _, process in running:
        check_log(deck, log, process.returncode)
    return cpu


def run_watched(deck, log, read, poll_s=2.0):
    """Run one deck and hand each line of its log to `read` as it is written.

    `read` raises BenchError to stop the run at once; the run is then killed
    and the error passes on. Return the CPU seconds the run took.
    """
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], stdout=handle,
                                   stderr=subprocess.STDOUT, cwd=deck.parent)
    cpu = None
    try:
        with open(log, errors="replace") as reader:
            pending = ""
            while True:
                cpu = reap(process, block=False)
                pending += reader.read()
                *lines, pending = pending.split("\n")
                for line in lines:
                    read(line)
                if cpu is not None:
                    break
                time.sleep(poll_s)
            if pending:
                read(pending)
    finally:
        if process.returncode is None:
            process.kill()
            reap(process)
    check_log(deck, log, process.returncode)
    return cpu


def read_values(log, prefix):
    """Collect 'prefix name value' lines that a deck echoed."""
    values = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0] == prefix:
            try:
                values[tuple(fields[1:-1])] = float(fields[-1])
            except ValueError as error:
                raise BenchError(f"{log}: unreadable value in '{line}'") from error
    return values
