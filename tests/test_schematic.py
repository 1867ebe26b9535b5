import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import schematic  # noqa: E402

CELLS = ["ample_bias", "ample_erramp", "ample_iref", "ample_core", "ample_steer", "ample_comp", "ample_lshift"]


@pytest.mark.parametrize("cell", CELLS)
def test_committed_schematic_is_the_table(cell):
    source = f"xschem/tables/{cell}.txt"
    expected = schematic.generate((ROOT / source).read_text(), source)
    assert (ROOT / f"xschem/{cell}.sch").read_text() == expected


def labels(text):
    return {(int(x), int(y)): net for x, y, net in
            re.findall(r"lab_pin\.sym\} (-?\d+) (-?\d+) \d \d \{name=l\d+ sig_type=std_logic lab=(\w+)\}", text)}


def test_nmos_and_pmos_terminals():
    text = schematic.generate("nfet MN W=2 L=1 d=drain g=gate s=source b=body\n"
                              "pfet MP W=3 L=0.5 d=pd g=pg s=ps b=pb\n", "t.txt")
    assert "name=MN L=1 W=2 " in text and "model=nfet_g5v0d10v5" in text
    assert "name=MP L=0.5 W=3 " in text and "model=pfet_g5v0d10v5" in text
    placed = labels(text)
    device = re.search(r"nfet_g5v0d10v5\.sym\} (-?\d+) (-?\d+)", text)
    x, y = int(device[1]), int(device[2])
    assert placed[(x + 20, y - 30)] == "drain" and placed[(x + 20, y + 30)] == "source"
    assert placed[(x - 20, y)] == "gate" and placed[(x + 20, y)] == "body"
    device = re.search(r"pfet_g5v0d10v5\.sym\} (-?\d+) (-?\d+)", text)
    x, y = int(device[1]), int(device[2])
    assert placed[(x + 20, y + 30)] == "pd" and placed[(x + 20, y - 30)] == "ps"


def test_junction_areas_on_every_mos():
    text = schematic.generate("nfet MN W=2 L=1 d=a g=b s=c b=d\n", "t.txt")
    for key in ("ad=", "as=", "pd=", "ps="):
        assert key in text


@pytest.mark.parametrize("table", [
    "nfet MN W=2 L=1 d=a g=b s=c\n",
    "nfet MN W=2 d=a g=b s=c b=d\n",
    "fet MN W=2 L=1 d=a g=b s=c b=d\n",
    "pin sideways vdd\n",
    "pin in\n",
])
def test_garbled_table_fails(table):
    with pytest.raises(schematic.TableError):
        schematic.generate(table, "t.txt")


def test_missing_table_fails(tmp_path):
    with pytest.raises(SystemExit):
        sys.argv = ["schematic.py", str(tmp_path / "none.txt"), str(tmp_path / "out.sch")]
        schematic.main()
