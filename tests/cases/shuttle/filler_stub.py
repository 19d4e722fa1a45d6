"""Stands in for the kit's filler.py under klayout -b: writes the layout through unfilled."""

import pya

pya.CellView.active().layout().write(output_file)  # noqa: F821, set by -rd
