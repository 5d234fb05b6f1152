import ast

import pytest

from intrel import netlist, sim

SOURCES = [sim.ROOT / "benches", sim.ROOT / "intrel"]
DRIVE = sim.TOP / "drive.spice"

# Files that may instantiate a cell of the drive end on their own: the cell's own bench, and
# the clock benches, which hold the bias cell and no other cell of the drive end, and the term
# code table of intrel/drivedeck.py, which holds the term cell alone. Every other
# deck takes these cells from top/drive.spice, so that every bench sees the slice's instances.
OWN_BENCHES = {
    "bias": {"bias.py", "clockpath.py", "r1_clock.py"},
    "tx_final": {"tx_final.py"},
    "predrv": {"tx_final.py", "driver.py"},
    "driver": {"driver.py"},
    "term": {"driver.py", "comparators.py", "drivedeck.py"},
    "pad": {"driver.py"},
}
# the far end's receiver pads
RECEIVER_PREFIX = "xrx"


def drive_cells():
    return {netlist.instance_words(line)[2] for line in netlist.logical_lines(DRIVE.read_text())
            if line.lower().startswith("x") and "cparasitic" not in line.lower()}


def deck_texts(path):
    """String constants of a bench, f-strings with each field as {}, in the order of the source."""
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.JoinedStr):
            yield "".join(part.value if isinstance(part, ast.Constant) else "{}" for part in node.values)
        elif isinstance(node, ast.Constant) and isinstance(node.value, str):
            yield node.value


def instances(path, cells):
    found = []
    for text in deck_texts(path):
        for line in text.splitlines():
            words = [word for word in line.split() if "=" not in word]
            if len(words) >= 3 and words[0].lower().startswith("x") and words[-1].lower() in cells:
                found.append((words[0], words[-1].lower()))
    return found


def test_drive_deck_holds_the_drive_end():
    assert drive_cells() == {"bias", "tx_final", "predrv", "driver", "term", "pad"}


def test_no_bench_types_the_drive_end():
    cells = drive_cells()
    typed = []
    for path in sorted(path for folder in SOURCES for path in folder.glob("*.py")):
        for name, cell in instances(path, cells):
            if path.name in OWN_BENCHES.get(cell, set()):
                continue
            if cell == "pad" and name.lower().startswith(RECEIVER_PREFIX):
                continue
            typed.append(f"{path.name}: {name} {cell}")
    assert typed == []


def test_scan_finds_a_typed_instance(tmp_path):
    bench = tmp_path / "bench.py"
    bench.write_text('lines = ["xdrv a b c " f"{3} vcc driver", "xrxpadp rxp vrx 0 pad"]\n')
    assert instances(bench, {"driver", "pad"}) == [("xdrv", "driver"), ("xrxpadp", "pad")]


def test_slice_reaches_the_drive_end_by_its_old_paths():
    text = (sim.TOP / "tree.spice").read_text() + (sim.TOP / "tx_slice.spice").read_text()
    ports, _ = netlist.subcircuits(text)["tx_slice"]
    leaves = {"bias", "tx_final", "predrv", "driver", "term", "pad", "tree", "ring5", "cml2cmos",
              "ser40to8", "cal_cmp", "dcc_det", "cparasitic"}
    found = {item.path: item for item in netlist.flatten(text, "tx_slice", ports, "xslice", leaves)}
    expected = {
        "xslice.xbias": "bias", "xslice.xfinal": "tx_final", "xslice.xprdpre": "predrv",
        "xslice.xprdmain": "predrv", "xslice.xprdpost": "predrv", "xslice.xdrv": "driver",
        "xslice.xtermp": "term", "xslice.xtermn": "term", "xslice.xpadp": "pad", "xslice.xpadn": "pad",
        "xslice.xtree": "tree", "xslice.xcal": "cal_cmp", "xslice.xcw_txp": "cparasitic",
    }
    for path, master in expected.items():
        assert found[path].master == master
    assert found["xslice.xpadp"].nets == ["txp", "vcc", "gnd"]
    assert found["xslice.xtermp"].nets[:2] == ["txp", "rref"]
    # the driver reaches the pads through the zero-volt sources that the benches read the legs from
    assert found["xslice.xdrv"].nets[6:8] == ["xslice.dtxp", "xslice.dtxn"]


def test_include_is_followed_inside_a_subcircuit(tmp_path):
    (tmp_path / "inner.spice").write_text("xa n1 n2 leaf\n+ p=1\n")
    top = tmp_path / "top.spice"
    top.write_text(".subckt outer a b\n.include inner.spice\nxb b a leaf\n.ends outer\n")
    library = netlist.subcircuits(top.read_text(), base=tmp_path)
    assert [line.split() for line in library["outer"][1]] == [["xa", "n1", "n2", "leaf", "p=1"], ["xb", "b", "a", "leaf"]]
    with pytest.raises(FileNotFoundError):
        netlist.subcircuits(".subckt outer a\n.include missing.spice\n.ends\n", base=tmp_path)
