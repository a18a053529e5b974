#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cosim_check.py   fails a co-simulated run that lost its sequencer
# ---------------------------------------------------------------------------
import os
import pathlib
import sys

# The last four mean that Icarus and the analog solution fell out of step.
BAD = ("mismatched XSPICE/co-simulator", "can not be reused",
       "Cannot open", "cannot open", "time reversal",
       "XSPICE time is behind vtime", "simulated event is in the past",
       "impossible delay")

folder = os.environ.get("SIGNOFF_DIR")
log = pathlib.Path(folder or "") / "run.log"
if not folder or not log.exists():
    sys.exit("cosim_check: no run.log in SIGNOFF_DIR")
text = log.read_text(errors="replace")
for phrase in BAD:
    if phrase in text:
        sys.exit(f"cosim_check: run.log says {phrase!r}")
if "pass_flag" not in text:
    sys.exit("cosim_check: the run printed no pass_flag")
