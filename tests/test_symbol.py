import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


def subckt_ports(path, name):
    text = path.read_text().replace("\n+", " ")
    found = re.search(rf"^\.subckt {name} (.*)$", text, re.M)
    assert found, f"{path} defines no {name}"
    return found[1].split()


# a schematic that places the symbol gets the top cell's ports, in order, on their own nets
def test_symbol_pins_follow_the_top_cell(tmp_path):
    (tmp_path / ".xschem").mkdir()
    case = ROOT / "tests/cases/rumba_front_top_symbol.sch"
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", f"{PDK_ROOT}/sky130A/libs.tech/xschem/xschemrc",
                    "--tcl", "set undo_type memory", "-o", str(tmp_path), str(case)],
                   cwd=case.parent, env=os.environ | {"HOME": str(tmp_path)}, check=True, capture_output=True)
    netlist = (tmp_path / "rumba_front_top_symbol.spice").read_text().replace("\n+", " ")
    instance = re.search(r"^x1 (.*)$", netlist, re.M | re.I)
    assert instance, "the netlist places no x1"
    words = instance[1].split()
    ports = subckt_ports(ROOT / "spice/rumba_front_top.spice", "rumba_front_top")
    assert words[-1] == "rumba_front_top"
    assert words[:-1] == ports
