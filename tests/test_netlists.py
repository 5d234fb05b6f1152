from pathlib import Path

import pytest

from intrel import netlist

ROOT = Path(__file__).resolve().parent.parent
CELLS = sorted((ROOT / "cells").glob("*.spice"))
TOP = sorted((ROOT / "top").glob("*.spice"))


def library():
    text = "".join(path.read_text() + "\n" for path in CELLS + TOP)
    return netlist.subcircuits(text)


@pytest.mark.parametrize("path", CELLS + TOP, ids=lambda path: path.name)
def test_every_instance_matches_its_subcircuit(path):
    known = library()
    for name, (_, body) in netlist.subcircuits(path.read_text()).items():
        for line in body:
            if not line.lower().startswith("x"):
                continue
            instance, nets, master = netlist.instance_words(line)
            if master in known:
                assert len(nets) == len(known[master][0]), f"{name}.{instance}: {master} has {len(known[master][0])} ports"


def test_a_short_instance_is_found():
    text = ".subckt inner a b c\nr1 a b 1k\nr2 b c 1k\n.ends\n.subckt outer x y\nxi x y inner\n.ends\n"
    with pytest.raises(ValueError, match="3 ports, called with 2"):
        netlist.flatten(text, "outer", ["p", "q"], "xo", leaves=())
