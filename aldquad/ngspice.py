# ==========================================================================
# ngspice.py  batch runs of the command benches
# ==========================================================================

import re
import subprocess
import sys

from aldquad.measure import MeasureError

TROUBLE = re.compile(r"(?im)^\s*(?:error|fatal)\b.*$"
                     r"|^.*(?:simulation\(s\) aborted|timestep too small|meas.*failed!).*$")


def simulate(folder, name, text):
    """Run one deck in batch mode and return its log, or fail on any error."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    trouble = TROUBLE.findall(log)
    if done.returncode != 0 or trouble:
        raise MeasureError(f"{name}: ngspice failed ({trouble[:2] or done.returncode}); see {deck.with_suffix('.log')}")
    return log


def figure(log, name):
    """Last value that the log prints under a name."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
    if not found:
        raise MeasureError(f"no {name} in the log")
    try:
        return float(found[-1])
    except ValueError:
        raise MeasureError(f"{name} = {found[-1]} is no number") from None


def run(main):
    """Run a command bench, and exit 1 with the message when a measurement fails."""
    try:
        main()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
