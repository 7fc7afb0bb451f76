import re
import subprocess

from measure.wrdata import MeasureError


def run(folder, name, deck):
    """Run a deck in batch mode in folder; any error in the log fails."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0 or re.search(r"^\s*(error|fatal)", text, re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"ngspice failed on {path.name}, see {log}")
    return text


def printed(text, name):
    """Every value that a print command gave under name, in order."""
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if not values:
        raise MeasureError(f"ngspice printed no {name}")
    try:
        return [float(value) for value in values]
    except ValueError:
        raise MeasureError(f"ngspice printed {name} as {values}") from None
