# ============================================================================
# test_datasheet.py   datasheet generator on recorded and altered inputs
# ============================================================================

import json
import re
import shutil

import pytest

from conftest import CASES, ROOT
from udtally import build
from udtally.views import datasheet
from udtally.views.datasheet import DatasheetError, Inputs

CASE = CASES / "datasheet"
TILE_SPECS = ["unit_capacitance_low", "unit_capacitance_high", "tile_ratio_error"]
RESET_SPECS = ["reset_on_resistance", "reset_droop"]


def bench_rows(names, values=CASE / "values.csv"):
    specs, _ = datasheet.read_config(ROOT / "signoff/udtally.toml", ROOT)
    return datasheet.bench_rows(names, datasheet.read_values(values), specs)


def liberty_inputs(tmp_path, change=None):
    """The recorded summaries, with the tt one altered by change."""
    for corner in datasheet.CORNERS:
        shutil.copy(CASE / f"udtally_{corner}.json", tmp_path / f"udtally_{corner}.json")
    if change:
        path = tmp_path / "udtally_tt.json"
        path.write_text(change(path.read_text()))
    return Inputs(liberty=str(tmp_path / "udtally_{corner}.json"))


def png_width(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(data[16:20], "big")


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

def test_tile_figures_of_recorded_run():
    capacitance, ratio = bench_rows(TILE_SPECS)
    assert capacitance["values"] == {"tt": pytest.approx(13.1308), "ss": pytest.approx(14.3359)}
    assert (capacitance["min"], capacitance["max"], capacitance["unit"]) == (18.1, 21.0, "fF")
    assert ratio["values"] == {"tt": pytest.approx(0.0619525), "ss": pytest.approx(0.0571015)}
    assert (ratio["min"], ratio["max"]) == (None, 0.5)


def test_reset_figures_of_recorded_run():
    resistance, droop = bench_rows(RESET_SPECS)
    assert resistance["values"] == {"tt": pytest.approx(0.432629), "ss": pytest.approx(0.919956)}
    assert droop["values"] == {"tt": pytest.approx(0.0001), "ss": pytest.approx(0.0256)}
    assert (resistance["max"], droop["max"]) == (1.0, 1.0)


def test_bench_table_text():
    _, corners = datasheet.read_config(ROOT / "signoff/udtally.toml", ROOT)
    text = "\n".join(datasheet.bench_section(bench_rows(TILE_SPECS), corners, "abc1234"))
    assert "``signoff run signoff/udtally.toml`` at commit abc1234" in text
    assert ("* - plate to node capacitance of one unit tile\n     - fF\n     - 13.13\n     - 14.34\n"
            "     - 18.1\n     - 21") in text
    assert "     - 0.06195\n     - 0.0571\n     -\n     - 0.5" in text


def test_missing_bench_row_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("".join(line for line in (CASE / "values.csv").open() if not line.startswith("reset_droop,ss")))
    with pytest.raises(DatasheetError, match="reset_droop at ss"):
        bench_rows(RESET_SPECS, path)


COLD_SPECS = {
    "reset_on_resistance": {"name": "reset_on_resistance", "figure": "fn_reset_dc.ron_kohm", "max": 1.0},
    "reset_on_resistance_cold": {"name": "reset_on_resistance_cold", "figure": "fn_reset_dc.ron_kohm", "max": 1.0,
                                 "at": {"temp": [-40]}},
}
COLD_VALUES = {
    ("reset_on_resistance", "tt"): (0.21, "kOhm", "layout"),
    ("reset_on_resistance", "ss"): (0.39, "kOhm", "layout"),
    ("reset_on_resistance_cold", "tt temp=-40"): (0.22, "kOhm", "layout"),
    ("reset_on_resistance_cold", "ss temp=-40"): (0.61, "kOhm", "layout"),
}


def test_row_at_a_temperature_is_its_own_line():
    warm, cold = datasheet.bench_rows(list(COLD_SPECS), COLD_VALUES, COLD_SPECS)
    assert warm["values"] == {"tt": 0.21, "ss": 0.39}
    assert cold["values"] == {"tt": 0.22, "ss": 0.61}


def test_row_at_a_temperature_without_its_figure_fails():
    values = {key: value for key, value in COLD_VALUES.items() if key[1] != "ss temp=-40"}
    with pytest.raises(DatasheetError, match="reset_on_resistance_cold at ss temp=-40"):
        datasheet.bench_rows(list(COLD_SPECS), values, COLD_SPECS)


def test_conditions_of_a_row():
    assert datasheet.conditions({"name": "a"}) == [""]
    assert datasheet.conditions({"name": "a", "at": {"temp": [-40, 125], "vdd": 1.0}}) == [
        "temp=-40 vdd=1.0", "temp=125 vdd=1.0"]
    with pytest.raises(DatasheetError, match="not a table"):
        datasheet.conditions({"name": "a", "at": [-40]})


def test_unknown_spec_row_fails():
    with pytest.raises(DatasheetError, match="no spec row tile_gain"):
        bench_rows(["tile_gain"])


@pytest.mark.parametrize("case, message", [
    ("values_garbled.csv", "no number"),
    ("values_no_columns.csv", "columns"),
])
def test_garbled_values_fail(case, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(CASES / case)


def test_short_values_line_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nreset_droop,tt,0.0001\n")
    with pytest.raises(DatasheetError, match="wrong number of fields"):
        datasheet.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError, match="run make signoff"):
        datasheet.read_values(tmp_path / "values.csv")


# ----------------------------------------------------------------------------
# Liberty figures
# ----------------------------------------------------------------------------

def test_liberty_figures_at_middle_point():
    summaries = datasheet.liberty_figures("sttl_engen", Inputs(liberty=str(CASE / "udtally_{corner}.json")))
    tt, ss = summaries["tt"], summaries["ss"]
    assert (tt["slew_ns"], tt["load_pf"], tt["vdd"], ss["temp"]) == (0.1, 0.006, 1.2, 125)
    assert tt["capacitance"] == {"Q": 0.0025, "Q_B": 0.0024}
    assert tt["arcs"][("Q", "EO_B")] == {"sense": "negative_unate", "cell_rise": 0.03, "cell_fall": 0.025}
    assert ss["arcs"][("Q_B", "EO")]["cell_fall"] == pytest.approx(0.098)
    assert ss["leakage"]["Q & Q_B"] == pytest.approx(3.0)


def test_liberty_table_text():
    summaries = datasheet.liberty_figures("sttl_engen", Inputs(liberty=str(CASE / "udtally_{corner}.json")))
    text = "\n".join(datasheet.liberty_section(summaries, "abc1234"))
    assert "``python3 -m udtally.characterise`` at commit abc1234" in text
    assert "at an input slew of 100 ps and a load of 6 fF" in text
    assert "* - Q to EO_B\n     - negative unate\n     - 30\n     - 60\n     - 25\n     - 50" in text
    assert "* - Q\n     - 2.5\n     - 5" in text


@pytest.mark.parametrize("change, message", [
    (lambda text: text[:-40], "garbled JSON"),
    (lambda text: text.replace('"sttl_engen"', '"sttl_other"'), "no cell sttl_engen"),
    (lambda text: text.replace('"leakage_nw"', '"leakage"'), "no 'leakage_nw'"),
    (lambda text: text.replace('"corner": "tt"', '"corner": "ss"'), "corner 'ss'"),
    (lambda text: text.replace("0.0025", '"NaN"'), "not finite"),
    (lambda text: text.replace("0.0025", '"small"'), "no number"),
    (lambda text: text.replace('"slews_ns": [\n  0.02,', '"slews_ns": ['), "is not 2 by 3"),
    (lambda text: text.replace('"arcs": [', '"arcs": 7, "x": ['), "does not follow"),
])
def test_garbled_summary_fails(tmp_path, change, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.liberty_figures("sttl_engen", liberty_inputs(tmp_path, change))


def test_corners_with_other_arcs_fail(tmp_path):
    def drop_arc(text):
        summary = json.loads(text)
        summary["cells"]["sttl_engen"]["arcs"].pop()
        return json.dumps(summary)
    with pytest.raises(DatasheetError, match="arcs entries at ss differ"):
        datasheet.liberty_figures("sttl_engen", liberty_inputs(tmp_path, drop_arc))


def test_missing_summary_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no Liberty summary"):
        datasheet.liberty_figures("sttl_engen", Inputs(liberty=str(tmp_path / "udtally_{corner}.json")))


# ----------------------------------------------------------------------------
# Descriptions, layout and the whole page
# ----------------------------------------------------------------------------

def test_description_must_name_every_pin(tmp_path):
    text = (ROOT / "doc/cells/src/fn_reset.toml").read_text().replace('R_B = "', 'RB = "')
    (tmp_path / "fn_reset.toml").write_text(text)
    with pytest.raises(DatasheetError, match="missing R_B, extra RB"):
        datasheet.describe("fn_reset", datasheet.module_of("fn_reset"), Inputs(sources=str(tmp_path / "{cell}.toml")))


def test_description_field_from_module(tmp_path):
    description = datasheet.describe("fn_reset", datasheet.module_of("fn_reset"), Inputs())
    assert "The switch has 24 fingers of 1.5 µm at L = 0.13 µm" in description["design"]
    text = (ROOT / "doc/cells/src/fn_reset.toml").read_text().replace("{FINGERS}", "{FINGER_COUNT}")
    (tmp_path / "fn_reset.toml").write_text(text)
    with pytest.raises(DatasheetError, match="FINGER_COUNT"):
        datasheet.describe("fn_reset", datasheet.module_of("fn_reset"), Inputs(sources=str(tmp_path / "{cell}.toml")))


def test_cell_without_gds_fails(tmp_path):
    inputs = Inputs(gds=str(tmp_path / "{cell}.gds"), values=str(CASE / "values.csv"), out=str(tmp_path / "doc"))
    with pytest.raises(DatasheetError, match="no such layout"):
        datasheet.generate("cw_unit", inputs, run="abc1234")
    assert not (tmp_path / "doc").exists()


def test_picture_without_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(DatasheetError, match="klayout is not on PATH"):
        datasheet.draw_picture(tmp_path / "cw_unit.gds", "cw_unit", tmp_path / "cw_unit.png")


def test_datasheet_of_built_tile(tmp_path):
    build.build(["cw_unit"], tmp_path / "build")
    inputs = Inputs(gds=str(tmp_path / "build/gds/{cell}.gds"), values=str(CASE / "values.csv"),
                    out=str(tmp_path / "doc"))
    page = datasheet.generate("cw_unit", inputs, run="abc1234")
    text = page.read_text()
    assert text.startswith(".. Generated by udtally/views/datasheet.py from\n   doc/cells/src/cw_unit.toml\n")
    assert "Unit weight tile (cw_unit)\n==========================" in text
    assert "7.20 µm wide (15 sites) and 5.04 µm tall, an area of 36.29 µm²" in text
    assert "at commit abc1234" in text and "     - 13.13\n     - 14.34" in text
    assert png_width(tmp_path / "doc/cw_unit.png") == datasheet.PICTURE_WIDTH


def test_run_commit_names_the_checkout():
    assert re.fullmatch(r"[0-9a-f]{7,}(-dirty)?", datasheet.run_commit(ROOT))


def test_corner_of_the_configuration_keeps_its_limits(tmp_path):
    """A [[corner]] that adds only lib keeps the supply and temperature of the limits."""
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt"\nvdd = 1.2\ntemp = 27\n')
    (tmp_path / "config.toml").write_text('include = "limits.toml"\n[[corner]]\nname = "tt"\nlib = ["a.lib"]\n')
    _, corners = datasheet.read_config(tmp_path / "config.toml", tmp_path)
    assert corners["tt"] == {"name": "tt", "vdd": 1.2, "temp": 27, "lib": ["a.lib"]}


# ----------------------------------------------------------------------------
# Generated tables
# ----------------------------------------------------------------------------

TABLE = "# probe table, generated here\n# commit abc1234\ncorner,value\ntt,1\nss,2\n"


def table_entry(tmp_path, text=TABLE, **keys):
    (tmp_path / "probe.csv").write_text(text)
    description = {"source": tmp_path / "probe.toml",
                   "tables": [{"title": "Probe", "csv": str(tmp_path / "probe.csv"), "intro": "The probe."} | keys]}
    return description, Inputs(root=tmp_path, out="out")


def test_table_with_its_provenance(tmp_path):
    lines, used = datasheet.table_sections(*table_entry(tmp_path))
    text = "\n".join(lines)
    assert text.startswith("6 Probe\n-------")
    assert "probe table, generated here commit abc1234" in text
    assert "   * - tt\n     - 1" in text and used == [tmp_path / "probe.csv"]


def test_table_rows_kept_and_columns_picked(tmp_path):
    lines, _ = datasheet.table_sections(*table_entry(tmp_path, keep={"corner": ["ss"]}, columns=["value"]))
    text = "\n".join(lines)
    assert "   * - 2" in text and "tt" not in text


@pytest.mark.parametrize("keys, message", [
    ({"keep": {"nokey": ["1"]}}, "no column nokey"),
    ({"columns": ["value", "nokey"]}, "no column nokey"),
    ({"keep": {"corner": ["ff"]}}, "no rows left"),
    ({"image": "none.png"}, "no PNG picture"),
])
def test_table_entry_that_cannot_be_shown_fails(tmp_path, keys, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.table_sections(*table_entry(tmp_path, **keys))


@pytest.mark.parametrize("text, message", [
    ("corner,value\ntt,1\n# late comment\n", "comment line after the data"),
    ("corner,value\ntt,1,2\n", "unequal length"),
    ("# only a comment\n", "no header and data rows"),
])
def test_garbled_table_fails(tmp_path, text, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.table_sections(*table_entry(tmp_path, text))


def test_table_entry_without_its_keys_fails(tmp_path):
    description, inputs = table_entry(tmp_path)
    del description["tables"][0]["intro"]
    with pytest.raises(DatasheetError, match="has no intro"):
        datasheet.table_sections(description, inputs)


def test_missing_table_fails(tmp_path):
    description, inputs = table_entry(tmp_path)
    (tmp_path / "probe.csv").unlink()
    with pytest.raises(DatasheetError, match="no table"):
        datasheet.table_sections(description, inputs)


def test_constraint_table_in_picoseconds():
    summaries = {"tt": {"constraints": {("PHI", "E", "setup_falling"): (0.197, 0.2)}},
                 "ss": {"constraints": {("PHI", "E", "setup_falling"): (0.2375, 0.24)}}}
    text = "\n".join(datasheet.constraint_lines(summaries))
    assert "   * - PHI\n     - E\n     - setup falling\n     - 197 / 200\n     - 238 / 240" in text
    assert datasheet.constraint_lines({"tt": {"constraints": {}}}) == []


def test_commit_stamp_leaves_out_the_written_files(tmp_path):
    import subprocess
    from udtally import provenance

    def git(*arguments):
        subprocess.run(["git", "-C", str(tmp_path), *arguments], check=True, capture_output=True)

    git("init", "-q")
    git("config", "user.email", "probe@example.invalid")
    git("config", "user.name", "probe")
    (tmp_path / "out.csv").write_text("1\n")
    (tmp_path / "source.py").write_text("1\n")
    git("add", ".")
    git("commit", "-qm", "probe")
    (tmp_path / "out.csv").write_text("2\n")
    assert not provenance.run_commit(tmp_path, ["out.csv"]).endswith("-dirty")
    assert provenance.run_commit(tmp_path).endswith("-dirty")
    (tmp_path / "source.py").write_text("2\n")
    assert provenance.run_commit(tmp_path, ["out.csv"]).endswith("-dirty")
    with pytest.raises(provenance.ProvenanceError, match="failed"):
        provenance.run_commit(tmp_path / "nothere")


def test_cell_without_devices_needs_no_figures():
    description = datasheet.describe("fill_bias_1", datasheet.module_of("fill_bias_1"), Inputs())
    assert description["devices"] is False


@pytest.mark.parametrize("new, message", [
    ('devices = "no"', "not true or false"),
    ('devices = false\nspecs = ["t_decoupling"]', "without devices has no specs"),
    ("", "no specs, and fill_bias_1 has no logic"),
])
def test_cell_without_devices_is_stated_plainly(tmp_path, new, message):
    text = (ROOT / "doc/cells/src/fill_bias_1.toml").read_text()
    (tmp_path / "fill_bias_1.toml").write_text(text.replace("devices = false", new, 1))
    with pytest.raises(DatasheetError, match=message):
        datasheet.describe("fill_bias_1", datasheet.module_of("fill_bias_1"),
                           Inputs(sources=str(tmp_path / "{cell}.toml")))
