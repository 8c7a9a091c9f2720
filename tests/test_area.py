import pytest

from liamash import area

NETLIST = """
.subckt leaf a b
xm1 a b b b sky130_fd_pr__nfet_01v8 W=2 L=0.4 ad='W * 0.29' m=1
xc1 a b sky130_fd_pr__cap_mim_m3_1 W=9 L=9 MF=2 m=1
.ends
.subckt drawn a b
xm2 a b b b sky130_fd_pr__pfet_01v8 w=4.4 l=0.8
.ends
.subckt top a b
x1 a b leaf
x2 a b
+ leaf
x3 a b drawn
xr a b b sky130_fd_pr__res_high_po W=1 L=7
.ends
"""

LEAF = (0.4 + area.MOS_LENGTH_EXTRA) * (2 + area.MOS_WIDTH_EXTRA) + 2 * (9 + area.MIM_EXTRA) ** 2
DRAWN = (0.8 + area.MOS_LENGTH_EXTRA) * (4.4 + area.MOS_WIDTH_EXTRA)
RESISTOR = (1 + area.RESISTOR_WIDTH_EXTRA) * (7 + area.RESISTOR_LENGTH_EXTRA)


def test_known_area_through_the_hierarchy():
    subcircuits = area.read_subcircuits([NETLIST])
    assert area.raw_area(subcircuits, "leaf") == pytest.approx(LEAF)
    assert area.raw_area(subcircuits, "top") == pytest.approx(2 * LEAF + DRAWN + RESISTOR)


def test_rest_scaled_by_the_drawn_cell():
    subcircuits = area.read_subcircuits([NETLIST])
    scale, rest = area.estimate(subcircuits, "top", "drawn", 10 * DRAWN)
    assert scale == pytest.approx(10)
    assert rest == pytest.approx(10 * (2 * LEAF + RESISTOR))


def test_undefined_subcircuit_fails():
    subcircuits = area.read_subcircuits([NETLIST.replace(".subckt leaf", ".subckt other")])
    with pytest.raises(ValueError, match="leaf"):
        area.raw_area(subcircuits, "top")


def test_garbled_size_fails():
    subcircuits = area.read_subcircuits([NETLIST.replace("W=2 L=0.4", "W=2u5 L=0.4")])
    with pytest.raises(ValueError, match="not a number"):
        area.raw_area(subcircuits, "top")


def test_missing_length_fails():
    subcircuits = area.read_subcircuits([NETLIST.replace("W=1 L=7", "W=1")])
    with pytest.raises(ValueError, match="no l"):
        area.raw_area(subcircuits, "top")
