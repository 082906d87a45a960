# ==============================================================================
# command_bench.py  Arguments shared by the command benches
# ==============================================================================
import os
from pathlib import Path

NETLIST = ["header", "netlist", "dir"]
TOP     = ["top", "wires"]


def add_arguments(parser, top=True):
    """The options a command bench takes, defaulting to what signoff sets."""
    if top:
        parser.add_argument("--top", type=Path, help="top level, its .include lines dropped")
        parser.add_argument("--wires", type=Path, help="wire loads, included as they are")
    parser.add_argument("--header", type=Path, default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "unnamed"))


def missing(args, names):
    """A message naming the options left unset, or None when all are given."""
    unset = [name for name in names if getattr(args, name) is None]
    if not unset:
        return None
    return f"no {', '.join(unset)}: give --{unset[0]} or run under signoff"
