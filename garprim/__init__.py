"""Parameterised IHP SG13G2 layout primitives, written as Magic Tcl with xschem views."""

from garprim.views import write, write_cells

__all__ = ["write", "write_cells"]
