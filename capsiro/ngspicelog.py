"""Messages in an ngspice log that mean a run must not be read."""

import re

# A failed operating point is not fatal to ngspice: it falls back to source stepping or to a
# transient operating point and goes on, so those fallbacks fail the run here.
FAILURE = re.compile(
    r"^\s*Error|simulation\(s\) aborted|Timestep too small"
    r"|gmin stepping failed|source stepping failed|Transient op started|Transient op failed",
    re.MULTILINE | re.IGNORECASE)


def failure(log):
    """First failing message in the log, or None."""
    match = FAILURE.search(log)
    return match.group(0).strip() if match else None
