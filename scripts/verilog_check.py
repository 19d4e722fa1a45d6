"""Reads Verilog models with Yosys and with Icarus and fails on anything either tool complains of.

Yosys reads each file with its specify block and elaborates the module named after the file's stem.
Icarus compiles the same file with specify blocks. Icarus warns that timing checks are not supported
for every `$setuphold` and `$hold` of any model, the kit's own included, so we let that one warning
pass and count it when the line it names is a timing check.
"""

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from checking import Failure, finish

NOTE = re.compile(r"(.+):(\d+): warning: Timing checks are not supported\.")
TIMING_CHECK = re.compile(r"\s*\$[A-Za-z_]\w*\s*\(")


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise Failure(f"{name} is not on PATH")
    return path


def run(name, command, path, is_trouble):
    """Output lines of the tool, once it has exited with status 0 and printed no trouble."""
    # Close standard input so that neither tool can sit waiting for it.
    done = subprocess.run(command, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, errors="replace")
    lines = done.stdout.splitlines()
    troubles = [line for line in lines if is_trouble(line)]
    causes = []
    if done.returncode != 0:
        causes.append(f"{name} exited with status {done.returncode}")
    if troubles:
        causes.append(f"{name} printed warnings or errors")
    if causes:
        raise Failure(f"{path}: {', '.join(causes)}", troubles or lines)
    return lines


def names_timing_check(line, path, model):
    note = NOTE.match(line)
    if note is None or note[1] != path:
        return False
    number = int(note[2])
    return 0 < number <= len(model) and TIMING_CHECK.match(model[number - 1]) is not None


def check(paths):
    """One line for each model that both tools read clean."""
    if not paths:
        raise Failure("no Verilog file given")
    yosys, iverilog = tool("yosys"), tool("iverilog")
    lines = []
    for path in paths:
        try:
            model = Path(path).read_text(errors="replace").splitlines()
        except OSError as error:
            raise Failure(f"{path}: {error.strerror}")
        module = Path(path).stem
        # With -q Yosys prints its warnings and errors and nothing else, so any line it prints is trouble.
        run("yosys", [yosys, "-q", "-p", f'read_verilog -specify "{path}"; hierarchy -check -top {module}'],
            path, lambda line: True)
        with tempfile.TemporaryDirectory(prefix="verilog-check-") as folder:
            notes = run("iverilog", [iverilog, "-gspecify", "-o", str(Path(folder) / "model.vvp"), path],
                        path, lambda line: not names_timing_check(line, path, model))
        checks = "timing check" if len(notes) == 1 else "timing checks"
        lines.append(f"{path}: Yosys and Icarus read module {module} clean "
                     f"(Icarus noted {len(notes)} {checks} as unsupported)")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description="Read Verilog models with Yosys and Icarus and fail on any complaint")
    parser.add_argument("models", nargs="*", metavar="FILE.v")
    args = parser.parse_args(argv)
    return finish("verilog-check", lambda: check(args.models))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
