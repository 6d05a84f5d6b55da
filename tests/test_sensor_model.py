import pytest

import spice
from conftest import ROOT


def test_field_input_moves_the_drain_difference_by_iin(tmp_path):
    """1 uA into fin moves Id1 - Id2 by 1 uA, never 2, and leaves their sum alone."""
    deck = f"""magfet known answer
{spice.HEADER}
.include {ROOT}/cells/magfet.spice
vd1 d1 0 0.52
vd2 d2 0 0.52
vgate gate 0 0.53
vsrc src 0 0.25
.param field=0
ifield 0 fin dc {{field}}
xsensor d1 d2 gate src fin 0 magfet
.control
set num_threads=1
op
let diff0 = -i(vd1) + i(vd2)
let sum0 = -i(vd1) - i(vd2)
alterparam field=1u
reset
op
let diff1 = -i(vd1) + i(vd2)
let sum1 = -i(vd1) - i(vd2)
let moved = diff1 - op1.diff0
let sum_moved = sum1 - op1.sum0
print moved sum_moved
.endc
.end
"""
    values = spice.figures(spice.run(tmp_path, deck))
    assert values["moved"] == pytest.approx(1e-6, rel=1e-3)
    assert abs(values["sum_moved"]) < 1e-9


def test_geometric_offset_moves_the_drain_difference_by_its_value(tmp_path):
    """offset=0.4u moves Id1 - Id2 by +0.4 uA, never 0.8 or -0.4, and leaves their sum alone."""
    deck = f"""magfet offset known answer
{spice.HEADER}
.include {ROOT}/cells/magfet.spice
vd1 d1 0 0.52
vd2 d2 0 0.52
vgate gate 0 0.53
vsrc src 0 0.25
ifield 0 fin dc 0
xplain d1 d2 gate src fin 0 magfet
vd1_offset d1_offset 0 0.52
vd2_offset d2_offset 0 0.52
ifield_offset 0 fin_offset dc 0
xoffset d1_offset d2_offset gate src fin_offset 0 magfet offset=0.4u
.control
set num_threads=1
op
let moved = (-i(vd1_offset) + i(vd2_offset)) - (-i(vd1) + i(vd2))
let sum_moved = (-i(vd1_offset) - i(vd2_offset)) - (-i(vd1) - i(vd2))
print moved sum_moved
.endc
.end
"""
    values = spice.figures(spice.run(tmp_path, deck))
    assert values["moved"] == pytest.approx(0.4e-6, rel=1e-3)
    assert abs(values["sum_moved"]) < 1e-9
