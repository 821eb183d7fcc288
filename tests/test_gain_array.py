# ============================================================================
# test_gain_array.py
# cells/gain_array.spice is what scripts/gain_array.py writes
# ============================================================================

import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_committed_netlist_is_the_generators(tmp_path):
    out = tmp_path / "gain_array.spice"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "gain_array.py"), str(out)], check=True)
    assert out.read_text() == (ROOT / "cells" / "gain_array.spice").read_text()


def test_each_cascode_sits_on_its_groups_line():
    text = (ROOT / "cells" / "gain_array.spice").read_text()
    loads = dict(re.findall(r"^xl\d[pn]\s+(l\d[pn])\s+(\S+)", text, re.M))
    cascodes = re.findall(r"^xc\d[pn]\s+\S+\s+(\S+)\s+(l\d[pn])", text, re.M)
    assert len(loads) == 18 and len(cascodes) == 18
    pairs = {"vbp": "vcp", "g1": "c1", "g2": "c2", "g4": "c4"}
    for gate, node in cascodes:
        assert gate == pairs[loads[node]], node


def test_every_cascode_line_has_a_pass_gate_and_a_pull_up():
    text = (ROOT / "cells" / "gain_array.spice").read_text()
    for group in "124":
        assert re.search(rf"^xsc{group}\s+c{group}\s+b{group}\s+vcp\s", text, re.M)
        assert re.search(rf"^xnc{group}\s+c{group}\s+en{group}\s+vcp\s", text, re.M)
        assert re.search(rf"^xpc{group}\s+c{group}\s+en{group}\s+vdd\s", text, re.M)
