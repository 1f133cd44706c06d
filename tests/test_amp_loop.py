import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("amp_loop", ROOT / "benches" / "amp_loop.py")
amp_loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(amp_loop)

SCHEMATIC = """** sch_path: residue_amp.sch
**.subckt residue_amp vdd vss inp inn outp outn vbp pd
XRG1 gxm vxm vss sky130_fd_pr__res_high_po W=5.73 L=0.51 mult=1 m=1
XRG2 gxp vxp vss sky130_fd_pr__res_high_po W=5.73 L=0.51 mult=1 m=1
XM3 s1 gxm vss vss sky130_fd_pr__nfet_01v8 L=0.4 W=21.6 nf=8 ad='int((nf+1)/2) * W/nf * 0.29'
+ mult=1 m=1
**.ends
"""

# Magic's numbering, the resistor's ends swapped, a wire capacitor and another cell on the same nets
EXTRACTED = """* residue_amp, extracted by Magic
.subckt residue_amp vdd vss inp inn outp outn vbp pd
X0 s1 gxm vss vss sky130_fd_pr__nfet_01v8 ad=0.39 pd=2.99 as=0.78 ps=5.98 w=2.7 l=0.4
X50 vxp gxp vss sky130_fd_pr__res_high_po_5p73 l=0.51
X100 vxm gxm vss sky130_fd_pr__res_high_po_5p73 l=0.51
Cw0 gxm vxm 8.4e-16
.ends residue_amp
.subckt other a b
X7 vxm gxm sub sky130_fd_pr__res_high_po_5p73 l=1
.ends other
"""

DECK = """Xamp vdd vss inp inn outp outn vbp pd residue_amp
.control
alter r.xamp.xrg1.rbody r=1e12
alter r.xamp.xrg2.rhead r=1e12
alter vprobep acmag=1
.endc
"""


def test_extracted_resistors_found_by_their_nets():
    text = amp_loop.deck(DECK, EXTRACTED, lambda cell: SCHEMATIC)
    assert "alter r.xamp.x100.x0.rbody r=1e12" in text
    assert "alter r.xamp.x50.x0.rhead r=1e12" in text
    assert "alter vprobep acmag=1" in text


def test_schematic_keeps_its_names():
    text = amp_loop.deck(DECK, SCHEMATIC.replace("**.subckt", ".subckt"), lambda cell: SCHEMATIC)
    assert "alter r.xamp.xrg1.rbody r=1e12" in text
    assert "alter r.xamp.xrg2.rhead r=1e12" in text


def test_missing_resistor_fails():
    without = EXTRACTED.replace("X100 vxm gxm", "X100 vxm s1")
    with pytest.raises(ValueError, match="0 resistors join gxm and vxm"):
        amp_loop.deck(DECK, without, lambda cell: SCHEMATIC)


def test_two_resistors_on_the_nets_fail():
    doubled = EXTRACTED.replace("Cw0 gxm vxm 8.4e-16", "X101 gxm vxm vss sky130_fd_pr__res_high_po_5p73 l=0.51")
    with pytest.raises(ValueError, match="2 resistors"):
        amp_loop.deck(DECK, doubled, lambda cell: SCHEMATIC)


def test_unknown_schematic_name_fails():
    with pytest.raises(ValueError, match="no xrg1"):
        amp_loop.deck(DECK, EXTRACTED, lambda cell: SCHEMATIC.replace("XRG1", "XRX1"))
