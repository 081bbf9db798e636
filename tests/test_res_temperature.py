import os
import shutil

import pytest

from mocra.leaf_values import BODY_TC1
from mocra.spice import library, parse_figures, run_deck

DECK = """res_xhigh_po unit against temperature
.lib {library} tt
xr a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=8.5
va a 0 dc 0.1
.control
set num_threads=1
option temp=27
op
let cool = 0.1 / abs(i(va))
echo "cool = $&cool" > figures.txt
option temp=85
op
let hot = 0.1 / abs(i(va))
echo "hot = $&hot" >> figures.txt
.endc
.end
"""


# The model card gives the body tc1 = -2.47e-3 per K, so the unit should lose
# about 14 % from 27 C to 85 C. ngspice applies no tc1 to a resistor whose
# value is an expression, and the kit writes the body that way.
@pytest.mark.xfail(strict=True, reason="ngspice 45 applies no tc1 to the kit's res_xhigh_po body")
def test_the_simulated_unit_follows_the_body_tc1(tmp_path):
    root = os.environ.get("PDK_ROOT")
    assert root and shutil.which("ngspice"), "PDK_ROOT and ngspice are needed"
    (tmp_path / "tc.sp").write_text(DECK.format(library=library(root)))
    run_deck(tmp_path, "tc.sp")
    figures = parse_figures((tmp_path / "figures.txt").read_text(), ("cool", "hot"))
    assert figures["cool"] == pytest.approx(62.48e3, rel=0.01)
    assert figures["hot"] / figures["cool"] == pytest.approx(1 + BODY_TC1 * 58, rel=0.02)
