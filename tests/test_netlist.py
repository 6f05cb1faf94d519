import pytest

from fukat import netlist

TEXT = """.subckt demo a b vdda vssa
XTAIL tail bias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail
XBLEEDP_MAIN a g vdda vdda sky130_fd_pr__pfet_01v8 w=6.32 l=8 ad=1.83 as=1.83 pd=13.2 ps=13.2
XBLEEDP_BIT0 a g0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.48 l=8 ad=0.14 as=0.14 pd=1.54 ps=1.54
Rdegen a b sky130_fd_pr__res_high_po_0p35 l=20
.ends
"""


def test_transistors_and_groups():
    found = netlist.transistors(TEXT)
    assert [(name, group) for name, group, _, _ in found] == [
        ("XTAIL", "XTAIL"), ("XBLEEDP_MAIN", "XBLEEDP"), ("XBLEEDP_BIT0", "XBLEEDP")]
    assert found[1][3] == pytest.approx(6.32)


def test_scale_group_scales_width_and_areas_of_the_group_only():
    scaled = netlist.transistors(netlist.scale_group(TEXT, "XBLEEDP", 1.05))
    assert scaled[0][3] == pytest.approx(1.0)
    assert scaled[1][3] == pytest.approx(6.636)
    assert scaled[2][3] == pytest.approx(0.504)
    text = netlist.scale_group(TEXT, "XTAIL", 0.95)
    assert "l=16" in text and "w=0.95" in text and "pd=2.48" in text


def test_unknown_group_fails():
    with pytest.raises(ValueError):
        netlist.scale_group(TEXT, "XNOTHERE", 1.05)


PARAMETRIC = """.subckt cat a g vdd vdda
.param step_width=1.0
.param main_width=7.6 ; main bleed
.param main_ad={0.29*main_width} main_pd={2*main_width+0.58}
XBLEEDN_MAIN a g vdd vdda sky130_fd_pr__pfet_01v8 w={main_width} l=8 ad={main_ad} as={main_ad} pd={main_pd} ps={main_pd}
XBLEEDN_BIT0A1 a g vdd vdda sky130_fd_pr__pfet_01v8 w={step_width} l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
"""


def test_parameters_are_resolved_before_scaling():
    found = netlist.transistors(PARAMETRIC)
    assert [width for _, _, _, width in found] == pytest.approx([7.6, 1.0])
    scaled = netlist.scale_group(PARAMETRIC, "XBLEEDN", 0.95)
    assert [width for _, _, _, width in netlist.transistors(scaled)] == pytest.approx([7.22, 0.95])
    assert "ad=2.0938" in scaled
    assert netlist.parameters(PARAMETRIC)["main_pd"] == pytest.approx(15.78)


def test_unknown_parameter_fails():
    with pytest.raises(ValueError):
        netlist.resolve("XM1 d g s b sky130_fd_pr__nfet_01v8 w={nowhere} l=1\n")
    with pytest.raises(ValueError):
        netlist.resolve(".param a={__import__('os')}\n")
