"""Reads LEF files with OpenROAD and confirms that every macro and site in them reached its database.

We read the MACRO and SITE names from the text of each LEF file, then have OpenROAD read the kit's
tech LEF and the given files in order and list the masters and sites of its database. The check
passes only when OpenROAD finishes the script, says nothing of a warning or an error, and lists
every name the files define.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from checking import Failure, finish, openroad, tcl_word

KIT_TECH = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
TAG = "lef-check:"
END = f"{TAG} end"
TROUBLE = re.compile(r"\b(WARNING|ERROR)\b|Error:")


def defined_names(path):
    """Macros and sites that a LEF file defines, from its text."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise Failure(f"{path}: {error.strerror}")
    tokens = [t for line in text.splitlines() for t in line.split("#", 1)[0].split()]
    macros, sites, macro = [], [], None
    for index, token in enumerate(tokens):
        following = tokens[index + 1] if index + 1 < len(tokens) else ";"
        if macro is None and token in ("MACRO", "SITE"):
            if following == ";":
                raise Failure(f"{path}: {token} without a name")
            if token == "MACRO":
                macro = following
                macros.append(following)
            else:
                sites.append(following)
        elif token == "END" and following == macro:
            macro = None
    if not macros and not sites:
        raise Failure(f"{path}: no MACRO and no SITE")
    return macros, sites


def script(tech, lefs):
    lines = [f"read_lef {tcl_word(path)}" for path in [tech, *lefs]]
    lines += [
        "foreach library [[ord::get_db] getLibs] {",
        f'    foreach site [$library getSites] {{ puts "{TAG} site [$site getName]" }}',
        f'    foreach master [$library getMasters] {{ puts "{TAG} macro [$master getName]" }}',
        "}",
        f'puts "{END}"',
    ]
    return "\n".join(lines) + "\n"


def read(tech, lefs):
    """Runs OpenROAD on the files and returns the macros and sites of its database."""
    if not Path(tech).is_file():
        raise Failure(f"{tech}: no such tech LEF")
    status, output = openroad(script(tech, lefs))
    own = [line for line in output if line.startswith(TAG)]
    said = [line for line in output if not line.startswith(TAG)]
    troubles = [line for line in said if TROUBLE.search(line)]
    causes = []
    if status != 0:
        causes.append(f"openroad exited with status {status}")
    if troubles:
        causes.append("openroad printed warnings or errors")
    if END not in own:
        causes.append("the Tcl script stopped before its end")
    if causes:
        raise Failure(", ".join(causes), troubles or said[-10:])
    found = {"macro": set(), "site": set()}
    for line in own:
        words = line.split()
        if len(words) == 3 and words[1] in found:
            found[words[1]].add(words[2])
        elif line != END:
            raise Failure("unreadable listing of the OpenROAD database", [line])
    return found["macro"], found["site"]


def check(tech, lefs):
    """One line for each LEF file, once OpenROAD has read them all clean."""
    defined = [defined_names(path) for path in lefs]
    macros, sites = read(tech, lefs)
    absent = []
    for path, (file_macros, file_sites) in zip(lefs, defined):
        absent += [f"{path}: site {name}" for name in file_sites if name not in sites]
        absent += [f"{path}: macro {name}" for name in file_macros if name not in macros]
    if absent:
        raise Failure("not in the OpenROAD database after reading", absent)
    lines = []
    for path, (file_macros, file_sites) in zip(lefs, defined):
        found = [f"site {', '.join(file_sites)}"] if file_sites else []
        found += [f"macro {', '.join(file_macros)}"] if file_macros else []
        lines.append(f"{path}: read, {', '.join(found)}")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description="Read LEF files with OpenROAD and confirm their macros and sites")
    parser.add_argument("lefs", nargs="+", metavar="LEF")
    parser.add_argument("--tech", help=f"tech LEF, by default $PDK_ROOT/{KIT_TECH}")
    args = parser.parse_args(argv)

    def work():
        tech = args.tech
        if tech is None:
            pdk_root = os.environ.get("PDK_ROOT")
            if not pdk_root:
                raise Failure("PDK_ROOT is not set and no --tech is given")
            tech = str(Path(pdk_root) / KIT_TECH)
        return check(tech, args.lefs)

    return finish("lef-check", work)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
