import os
import re
import subprocess

from measure.wrdata import MeasureError


def run(folder, name, deck):
    """Run a deck in batch mode in folder; any error in the log fails."""
    return timed_run(folder, name, deck)[0]


def timed_run(folder, name, deck):
    """run(), also returning the CPU seconds of that ngspice process alone.

    The process is reaped with wait4, so runs in other threads don't count."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with log.open("w") as output:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    text = log.read_text()
    if os.waitstatus_to_exitcode(status) != 0 or re.search(r"^\s*(error|fatal)", text, re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"ngspice failed on {path.name}, see {log}")
    return text, usage.ru_utime + usage.ru_stime


def printed(text, name):
    """Every value that a print command gave under name, in order."""
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if not values:
        raise MeasureError(f"ngspice printed no {name}")
    try:
        return [float(value) for value in values]
    except ValueError:
        raise MeasureError(f"ngspice printed {name} as {values}") from None
