"""Shared parts of the command benches that run ngspice through signoff."""

import os
import re
from pathlib import Path

# Lines of an ngspice log that mean the run did not finish as written
FAILED = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                    r"no such command|unable to open|undefined parameter|too (few|many) parameters", re.I | re.M)


class BenchError(Exception):
    """A simulation that did not run to its end."""


def environment():
    """The header, netlist and run folder that signoff gives a command bench."""
    try:
        return {name: Path(os.environ[f"SIGNOFF_{name.upper()}"]) for name in ("header", "netlist", "dir")}
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run this bench through signoff") from None
