"""Stands in for the kit's run_drc.py: writes the deck logs, copies STUB_REPORT and exits with STUB_EXIT."""

import argparse
import os
import shutil
import sys
from pathlib import Path

parser = argparse.ArgumentParser()
for option in ("--path", "--run_dir", "--topcell", "--mp", "--density_thr"):
    parser.add_argument(option)
args = parser.parse_args()
folder = Path(args.run_dir)
folder.mkdir(parents=True, exist_ok=True)
prefix = f"{Path(args.path).stem}_{args.topcell}"
for deck in os.environ.get("STUB_DECKS", "main density sg13g2_maximal").split():
    (folder / f"{prefix}_{deck}.log").write_text(
        f"Executing rule AFil.g\nKLayout DRC run for {deck} completed in 0.01 seconds\n")
if os.environ.get("STUB_REPORT"):
    shutil.copy(os.environ["STUB_REPORT"], folder / f"{prefix}_full.lyrdb")
sys.exit(int(os.environ.get("STUB_EXIT", "0")))
