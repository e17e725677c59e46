from pathlib import Path

import pytest

from hagro import schematic_lvs
from hagro.schematic_lvs import LvsError

CASES = Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


# NETGEN VERDICT

def test_clean_match_passes():
    schematic_lvs.netgen_verdict(text("netgen_match.txt"))


@pytest.mark.parametrize("name, reason", [
    ("netgen_no_match.txt", "Netlists do not match."),
    ("netgen_property_errors.txt", "Property errors were found."),
    ("netgen_subcell_property_errors.txt", "property errors"),
    ("netgen_cut_off.txt", "did not finish"),
    ("empty.txt", "did not finish"),
])
def test_anything_but_a_clean_match_fails(name, reason):
    with pytest.raises(LvsError, match=reason):
        schematic_lvs.netgen_verdict(text(name))


def test_finished_run_without_a_final_result_fails():
    lines = [line for line in text("netgen_match.txt").splitlines()
             if not line.startswith("Final result")]
    with pytest.raises(LvsError, match="no final result"):
        schematic_lvs.netgen_verdict("\n".join(lines))


# NETLISTS

def test_drawing_in_xschem_form_equals_its_netlist():
    assert schematic_lvs.compare_netlists(text("schematic_drawn.spice"),
                                          text("schematic_reference.spice")) == []


def test_inline_comments_and_continuations_are_joined():
    elements = schematic_lvs.subcircuits(text("schematic_reference.spice"))["cell"][1]
    assert elements[1][-4:] == ["ad=0.58", "as=0.58", "pd=4.58", "ps=4.58"]
    assert elements[3] == ["C1", "Z", "VSS", "2f"]


@pytest.mark.parametrize("old, new, found", [
    ("W=0.84 nf=1 ad=0.244", "W=1.68 nf=1 ad=0.244", "w=1.68"),
    ("W=2 nf=1 ad=0.58", "W=2 nf=2 ad=0.58", "nf=2"),
    ("mult=2 m=2", "mult=1 m=1", "m=1"),
    ("ad={0.29*wn}", "ad={0.58*wn}", "ad=0.58*wn"),
])
def test_sizes_netgen_ignores_are_compared(old, new, found):
    drawn = text("schematic_drawn.spice")
    assert drawn.count(old) == 1
    problems = schematic_lvs.compare_netlists(drawn.replace(old, new),
                                              text("schematic_reference.spice"))
    assert len(problems) == 2
    assert any(found in problem and "only in the drawing" in problem for problem in problems)
    assert any("only in the netlist" in problem for problem in problems)


def test_a_size_missing_in_either_netlist_is_reported_from_both_sides():
    drawn = text("schematic_drawn.spice")
    reference = text("schematic_reference.spice")
    narrow = drawn.replace("W=0.84 nf=1 ad=0.244", "W=0.42 nf=1 ad=0.244")
    forward = schematic_lvs.compare_netlists(narrow, reference)
    backward = schematic_lvs.compare_netlists(reference, narrow)
    assert sorted(forward) == sorted(problem.replace("drawing", "@").replace("netlist", "drawing")
                                     .replace("@", "netlist") for problem in backward)


def test_port_order_is_compared():
    drawn = text("schematic_drawn.spice").replace(".subckt cell VDD VSS A Y",
                                                  ".subckt cell VSS VDD A Y")
    problems = schematic_lvs.compare_netlists(drawn, text("schematic_reference.spice"))
    assert problems == ["cell header VSS VDD A Y, netlist has VDD VSS A Y"]


def test_subcircuit_parameters_are_compared():
    drawn = text("schematic_drawn.spice").replace("wn=0.42 wp=0.84", "wn=0.42 wp=1.68")
    problems = schematic_lvs.compare_netlists(drawn, text("schematic_reference.spice"))
    assert len(problems) == 1 and problems[0].startswith("cell_inv header")


def test_missing_subcircuit_is_reported():
    drawn = text("schematic_drawn.spice")
    drawn = drawn[:drawn.index("* expanding")]
    assert schematic_lvs.compare_netlists(drawn, text("schematic_reference.spice")) == [
        "subcircuit cell_inv only in the netlist"]


@pytest.mark.parametrize("garbled", [
    ".subckt cell A\nXM1 A A A A sky130_fd_pr__nfet_01v8 w='0.42\n.ends\n",
    ".subckt cell A\nXM1 A A A A sky130_fd_pr__nfet_01v8 w=0.42\n",
    "+ w=0.42\n",
    ".ends\n",
])
def test_garbled_netlist_fails(garbled):
    with pytest.raises(LvsError):
        schematic_lvs.compare_netlists(garbled, text("schematic_reference.spice"))
