# ============================================================================
# test_netlist.py   hand CDL as an ngspice netlist
# ============================================================================

import pytest

from conftest import ROOT
from udtally.netlist import spice_copy, spice_text

CDL = """* cell.cdl   one of each kit device
.SUBCKT cell A B VDD VSS
*.PININFO A:I B:O VDD:B VSS:B
MN1 B A VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
C0 B A cap_cmim w=2u l=2u m=1
R1 A B VSS rppd w=0.5u l=2u m=1
X1 A B VDD VSS other
.ENDS
"""


def test_devices_become_subcircuit_calls():
    lines = spice_text(CDL).splitlines()
    assert lines[3] == "XMN1 B A VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1"
    assert lines[4] == "XC0 B A cap_cmim w=2u l=2u m=1"
    assert lines[5] == "XR1 A B VSS rppd w=0.5u l=2u m=1"
    assert lines[6] == "X1 A B VDD VSS other"
    assert lines[:3] == CDL.splitlines()[:3]


def test_copy_of_the_sense_gate(tmp_path):
    copy = spice_copy(ROOT / "cells" / "sttl_sense_x1.cdl", tmp_path / "runs")
    assert copy.parent == tmp_path / "runs"
    assert "XMI1 DP PHI S VSS sg13_lv_nmos" in copy.read_text()


def test_missing_cdl_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no hand CDL"):
        spice_copy(tmp_path / "absent.cdl", tmp_path)
