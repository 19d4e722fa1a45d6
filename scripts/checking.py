"""What our checks share: the failure they raise, the end of their command lines and a run of OpenROAD."""

import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path


class Failure(Exception):
    def __init__(self, cause, lines=()):
        super().__init__(cause)
        self.lines = list(lines)


def finish(name, work):
    """Prints what work returns, or the failure it raises with its lines, and gives the exit status."""
    try:
        lines = work()
    except Failure as failure:
        print(f"{name}: FAILED: {failure}", file=sys.stderr)
        for line in failure.lines:
            print(f"  {line}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


def tcl_word(text):
    return '"' + re.sub(r'([\\$\[\]"{}])', r"\\\1", str(text)) + '"'


def openroad(script):
    """Exit status and output lines of OpenROAD running a Tcl script."""
    program = shutil.which("openroad")
    if program is None:
        raise Failure("openroad is not on PATH")
    with tempfile.TemporaryDirectory(prefix="ectal-check-") as folder:
        path = Path(folder) / "script.tcl"
        path.write_text(script)
        # Close standard input so that OpenROAD cannot sit at its prompt if -exit is ever ignored.
        run = subprocess.run([program, "-exit", "-no_init", "-no_splash", str(path)],
                             stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                             text=True, errors="replace")
    return run.returncode, run.stdout.splitlines()
