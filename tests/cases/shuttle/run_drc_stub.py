"""Stands in for the kit's run_drc.py: writes the deck logs, copies the STUB_ report and exits with the STUB_ status.

With --antenna_only it writes the antenna deck's log, which like the kit's has no completion line, and
takes STUB_ANTENNA_REPORT and STUB_ANTENNA_EXIT in place of STUB_REPORT and STUB_EXIT.
"""

import argparse
import os
import shutil
import sys
from pathlib import Path

parser = argparse.ArgumentParser()
for option in ("--path", "--run_dir", "--topcell", "--mp", "--density_thr"):
    parser.add_argument(option)
parser.add_argument("--antenna_only", action="store_true")
args = parser.parse_args()
folder = Path(args.run_dir)
folder.mkdir(parents=True, exist_ok=True)
prefix = f"{Path(args.path).stem}_{args.topcell}"
if args.antenna_only:
    (folder / f"{prefix}_antenna.log").write_text(
        "".join(f"Executing rule {rule}\n" for rule in ("Ant.a", "Ant.c", "Ant.g", "Ant.h", "Ant.i")))
    if os.environ.get("STUB_ANTENNA_REPORT"):
        shutil.copy(os.environ["STUB_ANTENNA_REPORT"], folder / f"{prefix}_antenna.lyrdb")
    sys.exit(int(os.environ.get("STUB_ANTENNA_EXIT", "0")))
for deck in os.environ.get("STUB_DECKS", "main density sg13g2_maximal").split():
    (folder / f"{prefix}_{deck}.log").write_text(
        f"Executing rule AFil.g\nKLayout DRC run for {deck} completed in 0.01 seconds\n")
if os.environ.get("STUB_REPORT"):
    shutil.copy(os.environ["STUB_REPORT"], folder / f"{prefix}_full.lyrdb")
sys.exit(int(os.environ.get("STUB_EXIT", "0")))
