# Kit DRC and LVS runs

import shutil
import sys
import time
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from clatchet import kitrun
from clatchet.cells import write_gds
from clatchet.drawing import dbu
from clatchet.kitrun import KitRunError, LvsResult

CELL = "clatchet_inv_x1"
REPORT = f"{CELL}_{CELL}_full.lyrdb"

# Metal1 box of the deliberate fault, 0.10 um left of the A pin's vertical strip
FAULT_BOX = (0.22, 2.50, 0.40, 3.05)
FAULT_GAP = 0.10

ROOT = Path(__file__).resolve().parents[1]
SOURCE_CDL = ROOT / "cells" / f"{CELL}.cdl"


def timed(what, call, *arguments, **options):
    start = time.monotonic()
    result = call(*arguments, **options)
    print(f"{what}: {time.monotonic() - start:.1f} s")
    return result


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layouts")
    clean = folder / f"{CELL}.gds"
    drawing = write_gds(CELL, str(clean))

    # draw the fault and prove its gap to A and its clearance to every other net
    box = db.Region(db.Box(*(dbu(value) for value in FAULT_BOX)))
    pin = drawing.region("Metal1", net="A")
    others = drawing.region("Metal1", exclude="A")
    assert not pin.separation_check(box, dbu(FAULT_GAP) + 1).is_empty()
    assert pin.separation_check(box, dbu(FAULT_GAP)).is_empty()
    assert others.separation_check(box, dbu(0.18)).is_empty()
    layout = db.Layout()
    layout.read(str(clean))
    layout.cell(CELL).shapes(layout.layer(8, 0)).insert(box)
    fault = folder / "fault" / f"{CELL}.gds"
    fault.parent.mkdir()
    layout.write(str(fault))
    return clean, fault


@pytest.fixture(scope="module")
def clean_drc(layouts, tmp_path_factory):
    clean, _ = layouts
    before = sorted(clean.parent.iterdir())
    folder = tmp_path_factory.mktemp("drc_clean")
    violations = timed("kit DRC of the clean inverter", kitrun.drc, clean, CELL, folder)
    assert sorted(clean.parent.iterdir()) == before
    return violations, folder


@pytest.fixture(scope="module")
def fault_drc(layouts, tmp_path_factory):
    _, fault = layouts
    folder = tmp_path_factory.mktemp("drc_fault")
    return timed("kit DRC of the inverter with the Metal1 fault", kitrun.drc, fault, CELL, folder), folder


@pytest.fixture(scope="module")
def clean_lvs(layouts, tmp_path_factory):
    folder = tmp_path_factory.mktemp("lvs_clean")
    return timed("kit LVS of the inverter", kitrun.lvs, layouts[0], SOURCE_CDL, CELL, folder), folder


def altered_cdl(folder, old, new, note):
    text = SOURCE_CDL.read_text()
    assert old in text
    path = Path(folder, f"{CELL}.cdl")
    path.write_text(f"* written by tests/test_kitrun.py from cells/{CELL}.cdl: {note}\n" + text.replace(old, new))
    return path


# Real runs of the kit's decks

def test_clean_inverter_passes_drc(clean_drc):
    violations, folder = clean_drc
    assert violations == []
    assert (folder / REPORT).is_file()


def test_metal_fault_gives_m1b_beside_a(fault_drc):
    violations, _ = fault_drc
    assert [rule for rule, _, _ in violations] == ["M1.b"]
    _, count, (x, y) = violations[0]
    assert count == 1
    assert x == pytest.approx(FAULT_BOX[2] + FAULT_GAP / 2, abs=1e-3)
    assert FAULT_BOX[1] - 0.2 <= y <= FAULT_BOX[3] + 0.2


def test_inverter_matches_its_cdl(clean_lvs):
    result, _ = clean_lvs
    assert result == LvsResult(True, 2, 4, 2, 4)


def test_wider_device_in_cdl_mismatches(layouts, tmp_path):
    cdl = altered_cdl(tmp_path, "MN0 Y A VSS VSS sg13_lv_nmos W=0.74u", "MN0 Y A VSS VSS sg13_lv_nmos W=0.814u",
                      "MN0 is 10 % wider")
    result = timed("kit LVS against a 10 % wider MN0", kitrun.lvs, layouts[0], cdl, CELL, tmp_path / "run")
    assert result == LvsResult(False, 2, 4, 2, 4)


def test_swapped_nets_in_cdl_mismatch(layouts, tmp_path):
    cdl = altered_cdl(tmp_path, "MN0 Y A VSS", "MN0 A Y VSS", "A and Y of MN0 swapped")
    result = timed("kit LVS against MN0 with A and Y swapped", kitrun.lvs, layouts[0], cdl, CELL, tmp_path / "run")
    assert result == LvsResult(False, 2, 4, 2, 4)


def test_run_past_its_time_limit_is_killed(layouts, tmp_path):
    folder = tmp_path / "run"
    start = time.monotonic()
    with pytest.raises(KitRunError, match="run_drc.py did not finish within 1 s"):
        kitrun.drc(layouts[0], CELL, folder, timeout=1)
    elapsed = time.monotonic() - start
    print(f"kit DRC stopped at its 1 s limit: {elapsed:.1f} s")
    assert elapsed < 5

    # look for any process of the killed run
    time.sleep(0.5)
    for entry in Path("/proc").iterdir():
        try:
            command = (entry / "cmdline").read_bytes()
        except OSError:
            continue
        assert str(folder).encode() not in command, f"process {entry.name} of the killed run is still alive"
    assert not (folder / REPORT).exists()


# Inputs refused before a run

def test_missing_gds_fails(tmp_path):
    with pytest.raises(KitRunError, match="GDS .*nothing.gds is missing"):
        kitrun.drc(tmp_path / "nothing.gds", CELL, tmp_path / "run")


def test_missing_gds_fails_in_lvs(tmp_path):
    with pytest.raises(KitRunError, match="GDS .*nothing.gds is missing"):
        kitrun.lvs(tmp_path / "nothing.gds", SOURCE_CDL, CELL, tmp_path / "run")


def test_missing_cdl_fails(layouts, tmp_path):
    with pytest.raises(KitRunError, match="CDL .*nothing.cdl is missing"):
        kitrun.lvs(layouts[0], tmp_path / "nothing.cdl", CELL, tmp_path / "run")


def test_empty_cdl_fails(layouts, tmp_path):
    empty = tmp_path / "empty.cdl"
    empty.write_text("")
    with pytest.raises(KitRunError, match="CDL .*empty.cdl is empty"):
        kitrun.lvs(layouts[0], empty, CELL, tmp_path / "run")


@pytest.mark.parametrize("check", ["drc", "lvs"])
def test_top_cell_not_in_gds_fails(layouts, tmp_path, check):
    arguments = (layouts[0], "clatchet_nocell", tmp_path / "run") if check == "drc" else \
        (layouts[0], SOURCE_CDL, "clatchet_nocell", tmp_path / "run")
    with pytest.raises(KitRunError, match=f"holds no cell clatchet_nocell \\(top cells: {CELL}\\)"):
        getattr(kitrun, check)(*arguments)


def test_kit_folder_that_does_not_exist_fails(layouts, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitRunError, match=f"kit folder {tmp_path}/ihp-sg13g2 does not exist"):
        kitrun.drc(layouts[0], CELL, tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_wrong_kit_name_fails(layouts, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(KitRunError, match="kit folder .*/nokit does not exist"):
        kitrun.lvs(layouts[0], tmp_path / "any.cdl", CELL, tmp_path / "run")


def test_kit_without_deck_fails(layouts, tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2" / "libs.tech").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitRunError, match="kit script .*run_drc.py is missing"):
        kitrun.drc(layouts[0], CELL, tmp_path / "run")


def test_missing_python_fails(layouts, tmp_path, monkeypatch):
    monkeypatch.setenv("PYTHON_EXE", str(tmp_path / "python3"))
    with pytest.raises(KitRunError, match="PYTHON_EXE .*python3 is not an executable"):
        kitrun.drc(layouts[0], CELL, tmp_path / "run")


def test_python_without_klayout_fails(layouts, tmp_path, monkeypatch):
    fake_python(tmp_path, monkeypatch, probe=1)
    with pytest.raises(KitRunError, match="has no klayout module"):
        kitrun.drc(layouts[0], CELL, tmp_path / "run")


def test_missing_klayout_binary_fails(layouts, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(KitRunError, match="klayout executable is not on PATH"):
        kitrun.drc(layouts[0], CELL, tmp_path / "run")


def test_folder_with_old_files_is_refused(layouts, tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / REPORT).write_text("")
    with pytest.raises(KitRunError, match="is not empty"):
        kitrun.drc(layouts[0], CELL, folder)


def test_path_that_the_shell_would_split_is_refused(layouts, tmp_path):
    spaced = tmp_path / "two words.gds"
    shutil.copy(layouts[0], spaced)
    with pytest.raises(KitRunError, match="characters that the kit's scripts cannot pass on"):
        kitrun.drc(spaced, CELL, tmp_path / "run")


# Exit codes and results through a stand-in for the kit's Python

FAKE = """#!{python}
# Stand-in for the kit's Python, written by tests/test_kitrun.py
import os, shutil, sys
if sys.argv[1:2] == ["-c"]:
    sys.exit(int(os.environ["FAKE_PROBE"]))
folder = [argument.split("=", 1)[1] for argument in sys.argv if argument.startswith("--run_dir=")][0]
for entry in filter(None, os.environ["FAKE_FILES"].split(";")):
    name, source = entry.split("=", 1)
    shutil.copy(source, os.path.join(folder, name))
print(os.environ["FAKE_OUTPUT"])
sys.exit(int(os.environ["FAKE_EXIT"]))
"""


def fake_python(folder, monkeypatch, probe=0, code=0, output="", files=()):
    path = Path(folder, "fake_python")
    path.write_text(FAKE.format(python=sys.executable))
    path.chmod(0o755)
    monkeypatch.setenv("PYTHON_EXE", str(path))
    monkeypatch.setenv("FAKE_PROBE", str(probe))
    monkeypatch.setenv("FAKE_EXIT", str(code))
    monkeypatch.setenv("FAKE_OUTPUT", output)
    monkeypatch.setenv("FAKE_FILES", ";".join(f"{name}={source}" for name, source in files))


def test_stand_in_passes_a_clean_report(layouts, clean_drc, tmp_path, monkeypatch):
    fake_python(tmp_path, monkeypatch, 0, 0, kitrun.DRC_PASSED, [(REPORT, clean_drc[1] / REPORT)])
    assert kitrun.drc(layouts[0], CELL, tmp_path / "run") == []


@pytest.mark.parametrize("code, output, report, message", [
    (1, "Traceback: klayout crashed", None, "run_drc.py failed on .* with exit code 1: Traceback"),
    (0, "Total DRC Run time: 1.00 seconds", "clean", "run_drc.py failed on .* with exit code 0"),
    (2, kitrun.DRC_FOUND, "fault", "run_drc.py failed on .* with exit code 2"),
    (1, kitrun.DRC_FOUND, None, "DRC result .* is missing"),
    (0, kitrun.DRC_PASSED, "fault", "run_drc.py passed .* but .* holds 1 violated rules"),
    (1, kitrun.DRC_FOUND, "clean", "run_drc.py found violations in .* but .* holds none"),
])
def test_drc_run_that_did_not_complete_fails(layouts, clean_drc, fault_drc, tmp_path, monkeypatch, code, output,
                                             report, message):
    sources = {"clean": clean_drc[1] / REPORT, "fault": fault_drc[1] / REPORT}
    files = [(REPORT, sources[report])] if report else []
    fake_python(tmp_path, monkeypatch, 0, code, output, files)
    with pytest.raises(KitRunError, match=message):
        kitrun.drc(layouts[0], CELL, tmp_path / "run")


def lvs_files(folder, log=True, lvsdb=True):
    files = []
    if lvsdb:
        files.append((f"{CELL}.lvsdb", folder / f"{CELL}.lvsdb"))
    if log:
        files.append((f"{CELL}.log", folder / f"{CELL}.log"))
    return files


def test_stand_in_passes_a_matching_lvs(layouts, clean_lvs, tmp_path, monkeypatch):
    fake_python(tmp_path, monkeypatch, 0, 0, "", lvs_files(clean_lvs[1]))
    result = kitrun.lvs(layouts[0], SOURCE_CDL, CELL, tmp_path / "run")
    assert result == LvsResult(True, 2, 4, 2, 4)


@pytest.mark.parametrize("code, log, lvsdb, message", [
    (1, True, True, "run_lvs.py failed on .* with exit code 1"),
    (0, False, True, "LVS log .* is missing"),
    (0, True, False, "LVS result .* is missing"),
])
def test_lvs_run_that_did_not_complete_fails(layouts, clean_lvs, tmp_path, monkeypatch, code, log, lvsdb,
                                             message):
    fake_python(tmp_path, monkeypatch, 0, code, "ERROR: Netlist::read failed", lvs_files(clean_lvs[1], log, lvsdb))
    with pytest.raises(KitRunError, match=message):
        kitrun.lvs(layouts[0], SOURCE_CDL, CELL, tmp_path / "run")


def test_lvs_log_that_disagrees_with_its_result_fails(layouts, clean_lvs, tmp_path, monkeypatch):
    log = tmp_path / "mismatch.log"
    log.write_text((clean_lvs[1] / f"{CELL}.log").read_text().replace(kitrun.LVS_MATCH, kitrun.LVS_MISMATCH))
    files = [(f"{CELL}.lvsdb", clean_lvs[1] / f"{CELL}.lvsdb"), (f"{CELL}.log", log)]
    fake_python(tmp_path, monkeypatch, 0, 0, "", files)
    with pytest.raises(KitRunError, match="log of .* says mismatch, but its cross-reference says match"):
        kitrun.lvs(layouts[0], SOURCE_CDL, CELL, tmp_path / "run")


@pytest.mark.parametrize("text", ["", "run finished\n", f"{kitrun.LVS_MATCH}\n{kitrun.LVS_MISMATCH}\n"])
def test_lvs_log_without_one_verdict_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(KitRunError, match="gives no single verdict"):
        kitrun.read_lvs_verdict(log)


# DRC report reader

def report(path, markers, top="top", extra_cells=()):
    """A report database written by this test, each marker a (rule, cell, box in um)."""
    database = rdb.ReportDatabase("written by tests/test_kitrun.py")
    database.top_cell_name = top
    cells = {top: database.create_cell(top)}
    for name, parent, transform in extra_cells:
        cells[name] = database.create_cell(name)
        if parent:
            cells[name].add_reference(rdb.RdbReference(transform, cells[parent].rdb_id()))
    categories = {}
    for rule, cell, box in markers:
        if rule not in categories:
            categories[rule] = database.create_category(rule)
        item = database.create_item(cells[cell].rdb_id(), categories[rule].rdb_id())
        if box is None:
            item.add_value(1.5)
        else:
            item.add_value(db.DBox(*box))
    if not markers:
        database.create_category("M1.a")
    database.save(str(path))
    return path


NEAR = ("M1.b", "top", (1.0, 3.0, 1.2, 3.2))
FAR = ("M1.b", "top", (2.0, 0.0, 2.2, 0.2))
LOW = ("M1.b", "top", (1.0, 1.0, 1.2, 1.2))


@pytest.mark.parametrize("markers, place", [
    ([NEAR, FAR], (1.1, 3.1)),
    ([FAR, NEAR], (1.1, 3.1)),
    ([NEAR, LOW], (1.1, 1.1)),
    ([LOW, NEAR], (1.1, 1.1)),
])
def test_first_place_is_the_least_in_either_order(tmp_path, markers, place):
    path = report(tmp_path / "order.lyrdb", markers + [("Act.b", "top", (0.0, 0.0, 0.1, 0.1))])
    assert kitrun.read_drc_results(path, "top") == [("Act.b", 1, (0.05, 0.05)), ("M1.b", 2, place)]


def test_marker_in_a_placed_cell_is_moved_to_the_top(tmp_path):
    placement = db.DCplxTrans(1.0, 90, False, db.DVector(2.0, 3.0))
    path = report(tmp_path / "placed.lyrdb", [("Cnt.e", "via", (0.0, 0.0, 0.2, 0.1))],
                  extra_cells=[("via", "top", placement)])
    assert kitrun.read_drc_results(path, "top") == [("Cnt.e", 1, (1.95, 3.1))]


def test_clean_report_gives_no_violations(tmp_path):
    assert kitrun.read_drc_results(report(tmp_path / "clean.lyrdb", []), "top") == []


@pytest.mark.parametrize("build, message", [
    (lambda path: None, "is missing"),
    (lambda path: path.write_text(""), "is empty"),
    (lambda path: path.write_text("M1.b 1 0.45 2.74\n"), "is garbled: syntax error"),
    (lambda path: path.write_text("<?xml version='1.0'?>\n<report>\n</report>\n"), "its root is <report>"),
    (lambda path: path.write_text("<?xml version='1.0'?>\n<report-database>\n</report-database>\n"),
     "is for top cell 'none', not top"),
    (lambda path: report(path, [NEAR], top="other", extra_cells=[("top", None, None)]),
     "is for top cell 'other', not top"),
    (lambda path: report(path, [("M1.b", "top", None)]), "holds a marker with no shape"),
    (lambda path: report(path, [("M1.b", "via", (0, 0, 1, 1))], extra_cells=[("via", None, None)]),
     "places cell via nowhere in the top cell"),
])
def test_spoiled_drc_report_fails(tmp_path, build, message):
    path = tmp_path / "spoiled.lyrdb"
    build(path)
    with pytest.raises(KitRunError, match=message):
        kitrun.read_drc_results(path, "top")


def test_report_without_categories_fails(tmp_path):
    path = tmp_path / "bare.lyrdb"
    path.write_text("<?xml version='1.0'?>\n<report-database>\n <top-cell>top</top-cell>\n</report-database>\n")
    with pytest.raises(KitRunError, match="holds no rule categories"):
        kitrun.read_drc_results(path, "top")


def test_cut_kit_report_fails(fault_drc, tmp_path):
    text = (fault_drc[1] / REPORT).read_text()
    path = tmp_path / REPORT
    path.write_text(text[:len(text) // 2])
    with pytest.raises(KitRunError, match="is garbled"):
        kitrun.read_drc_results(path, CELL)


# LVS result reader

def edited_lvsdb(clean_lvs, folder, old, new):
    text = (clean_lvs[1] / f"{CELL}.lvsdb").read_text()
    assert old in text
    path = Path(folder, f"{CELL}.lvsdb")
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, match", [
    ("   N(2 3 1)", "   N(2 3 W)", True),
    ("   P(1 2 1)", "   P(1 2 W)", True),
    ("   D(1 1 1)", "   D(1 1 W)", False),
    ("   D(1 1 1)", "   D(1 1 0)", False),
    ("   N(2 3 1)", "   N(2 3 X)", False),
    ("   N(2 3 1)", "   N(() 3 X)", False),
    ("   P(1 2 1)", "   P(1 2 S)", False),
    (f" X({CELL} CLATCHET_INV_X1 1", f" X({CELL} CLATCHET_INV_X1 X", False),
    (f" X({CELL} CLATCHET_INV_X1 1", f" X({CELL} CLATCHET_INV_X1 W", False),
    (f" X({CELL} CLATCHET_INV_X1 1\n", f" X({CELL} CLATCHET_INV_X1 1\n  L(\n   M(W B('ambiguous'))\n  )\n", True),
])
def test_cross_reference_statuses(clean_lvs, tmp_path, old, new, match):
    result = kitrun.read_lvs_results(edited_lvsdb(clean_lvs, tmp_path, old, new), CELL)
    assert result == LvsResult(match, 2, 4, 2, 4)


HIERARCHY = """Z(
 L(
  M(I B('circuits paired by name'))
 )
 X(slice SLICE 1
  Z(
   N(1 1 1)
   D(1 1 1)
  )
 )
 X(row ROW 1
  Z(
   N(1 1 W)
   X(1 1 1)
   X(2 2 1 B('second slice'))
  )
 )
)
"""


@pytest.mark.parametrize("old, new, match", [
    ("X(1 1 1)", "X(1 1 1)", True),
    ("X(1 1 1)", "X(1 1 0)", False),
    ("X(1 1 1)", "X(1 () X)", False),
    ("X(1 1 1)", "X(1 1 W)", False),
    ("X(1 1 1)", "X(1 1 S)", False),
])
def test_subcircuit_pairs_in_a_hierarchy(old, new, match):
    pairs, found = kitrun.cross_reference(HIERARCHY.replace(old, new).splitlines(), 0, "hierarchy")
    assert pairs == [("slice", "SLICE", "1"), ("row", "ROW", "1")]
    assert found is match


def test_skipped_circuit_closes_on_its_own_line():
    text = HIERARCHY.replace(" X(slice SLICE 1\n  Z(\n   N(1 1 1)\n   D(1 1 1)\n  )\n )\n",
                             " X('slice a' () S)\n")
    pairs, found = kitrun.cross_reference(text.splitlines(), 0, "hierarchy")
    assert pairs == [("slice a", None, "S"), ("row", "ROW", "1")]
    assert found is False


@pytest.mark.parametrize("old, new, message", [
    ("   N(2 3 1)", "   N(2 3 Q)", "line .* is not understood: 'N\\(2 3 Q\\)'"),
    ("   N(2 3 1)", "   N(2 3)", "line .* is not understood: 'N\\(2 3\\)'"),
    ("   D(1 1 1)", "   D(1 1 1) extra", "is not understood"),
    ("   D(1 1 1)", "   Netlists match", "is not understood"),
    ("#%lvsdb-klayout", "#%l2n-klayout", "does not start with #%lvsdb-klayout"),
    ("\nZ(\n", "\nZZ(\n", "has no cross-reference"),
    (f" X({CELL} CLATCHET_INV_X1 1", " X(clatchet_other CLATCHET_INV_X1 1", "has 0 cross-references for layout cell"),
    (" W(clatchet_inv_x1)", " W(clatchet_inv_x1", "is garbled"),
])
def test_spoiled_lvs_result_fails(clean_lvs, tmp_path, old, new, message):
    with pytest.raises(KitRunError, match=message):
        kitrun.read_lvs_results(edited_lvsdb(clean_lvs, tmp_path, old, new), CELL)


def test_cut_lvs_result_fails(clean_lvs, tmp_path):
    lines = (clean_lvs[1] / f"{CELL}.lvsdb").read_text().splitlines()
    path = tmp_path / "cut.lvsdb"
    path.write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(KitRunError, match="ends inside its cross-reference"):
        kitrun.read_lvs_results(path, CELL)


def test_empty_lvs_result_fails(tmp_path):
    path = tmp_path / "empty.lvsdb"
    path.write_text("")
    with pytest.raises(KitRunError, match="is empty"):
        kitrun.read_lvs_results(path, CELL)


def test_missing_lvs_result_fails(tmp_path):
    with pytest.raises(KitRunError, match="is missing"):
        kitrun.read_lvs_results(tmp_path / "nothing.lvsdb", CELL)
