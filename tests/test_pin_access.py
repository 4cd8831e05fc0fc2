# ============================================================================
# test_pin_access.py   OpenROAD pin access of the row cells
# ============================================================================

import re
import subprocess

import pytest

from conftest import CASES
from udtally.build import build
from udtally.checks import pin_access
from udtally.checks.pin_access import PinAccessError, check, judge

LEFS = CASES / "pin_access"


@pytest.fixture(scope="module")
def site(tmp_path_factory):
    out = tmp_path_factory.mktemp("site")
    build([], out)
    return out / "lef" / "udtally_site.lef"


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

# Every row cell of the library is checked by make check-pins, in one
# OpenROAD run that takes about 100 s, most of it on fn_reset's N strap.


def test_block_is_left_out_and_named(tmp_path, site):
    said = []
    assert check([site, LEFS / "on_track.lef", LEFS / "block.lef"], report=said.append) == []
    assert said == ["pin_access: block is of class BLOCK, not a row cell, and is left out"]
    with pytest.raises(PinAccessError, match="no row cell"):
        check([site, LEFS / "block.lef"], report=said.append)

# ----------------------------------------------------------------------------
# Pins off the grid and broken inputs
# ----------------------------------------------------------------------------


def test_pin_between_tracks_fails(site):
    assert check([site, LEFS / "between.lef"]) == [("between", "A")]
    assert check([site, LEFS / "on_track.lef"]) == []


def test_main_names_cell_and_pin(site, capsys):
    assert pin_access.main([str(site), str(LEFS / "between.lef")]) == 1
    assert "pin_access: FAIL between pin A has no access point" in capsys.readouterr().out
    assert pin_access.main([str(site), str(LEFS / "on_track.lef")]) == 0


def test_missing_lef_fails(site, tmp_path):
    with pytest.raises(PinAccessError, match="no such LEF"):
        check([site, tmp_path / "absent.lef"])


@pytest.mark.parametrize("name, message", [("garbled.lef", "openroad failed with exit code"),
                                           ("cut_short.lef", "no END LIBRARY")])
def test_garbled_lef_fails(site, name, message):
    with pytest.raises(PinAccessError, match=message):
        check([site, LEFS / name])


def test_missing_site_fails():
    with pytest.raises(PinAccessError, match="openroad failed"):
        check([LEFS / "on_track.lef"])


def test_missing_openroad_fails(site, monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(PinAccessError, match="openroad is not installed"):
        check([site, LEFS / "on_track.lef"])


def test_time_out_fails(site):
    with pytest.raises(PinAccessError, match="did not finish within"):
        check([site, LEFS / "on_track.lef"], timeout=0.001)


def test_missing_flow_home_fails(site, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(PinAccessError, match="FLOW_HOME"):
        check([site, LEFS / "on_track.lef"])


def test_pitch_off_the_template_fails(site, tmp_path):
    text = pin_access.tech_lef().read_text()
    metal2 = re.search(r"^LAYER Metal2\s*$.*?^END Metal2", text, re.M | re.S).group(0)
    tech = tmp_path / "tech.lef"
    tech.write_text(text.replace(metal2, metal2.replace("PITCH\t\t0.48", "PITCH\t\t0.50")))
    with pytest.raises(PinAccessError, match="do not match the row template"):
        check([site, LEFS / "on_track.lef"], tech=tech)

# ----------------------------------------------------------------------------
# Reading the log
# ----------------------------------------------------------------------------

INSTANCES = {"r0_cell": None}
CHECKED = {("r0_cell", "A"), ("r0_cell", "B")}
PASSED = """[INFO DRT-0165] Start pin access.
#stdCellPinNoAp        = 0
[INFO DRT-0166] Complete pin access.
pin_access: r0_cell A 2
pin_access: r0_cell B 1
pin_access: done
"""


def test_complete_log_passes():
    assert judge(0, PASSED, INSTANCES, CHECKED) == []


def test_refused_pin_is_named():
    log = "[ERROR DRT-0073] No access point for r0_cell/B (cell).\nError: pin_access.tcl, 6 DRT-0073\n"
    assert judge(1, log, INSTANCES, CHECKED) == [("r0_cell", "B")]


def test_pin_without_points_is_named():
    assert judge(0, PASSED.replace("r0_cell A 2", "r0_cell A 0"), INSTANCES, CHECKED) == [("r0_cell", "A")]


@pytest.mark.parametrize("change, message", [
    (("pin_access: done\n", ""), "closing line"),
    (("#stdCellPinNoAp        = 0\n", ""), "no pin access summary"),
    (("pin_access: r0_cell B 1\n", ""), "no access points for 1 pins"),
    (("#stdCellPinNoAp        = 0", "#stdCellPinNoAp        = 1"), "names none"),
])
def test_incomplete_log_fails(change, message):
    with pytest.raises(PinAccessError, match=message):
        judge(0, PASSED.replace(*change), INSTANCES, CHECKED)


def test_crash_fails():
    with pytest.raises(PinAccessError, match="exit code 139"):
        judge(139, PASSED, INSTANCES, CHECKED)


def test_openroad_refusing_a_skipped_pin_again_fails(site, monkeypatch):
    log = "[ERROR DRT-0073] No access point for r0_on_track/A (on_track).\n"
    monkeypatch.setattr(pin_access, "run_openroad", lambda *arguments: (1, log))
    with pytest.raises(PinAccessError, match="again after it was left out"):
        check([site, LEFS / "on_track.lef"])


def test_scratch_stays_out_of_the_repository(site, monkeypatch, tmp_path):
    folders = []
    real = subprocess.run

    def spy(command, **options):
        folders.append(options["cwd"])
        return real(command, **options)

    monkeypatch.setattr(pin_access.subprocess, "run", spy)
    check([site, LEFS / "on_track.lef"])
    assert folders and all(not str(folder).startswith(str(CASES.parent.parent)) for folder in folders)
    assert not any(folder.exists() for folder in folders)
