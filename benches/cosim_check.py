#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cosim_check.py   fails a co-simulated run whose sequencer never loaded
# ---------------------------------------------------------------------------
import os
import pathlib
import sys

BAD = ("mismatched XSPICE/co-simulator", "can not be reused",
       "Cannot open", "cannot open")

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
