# Liberty tables read half-way between index points, against ngspice

import os
import shutil
import subprocess
import tomllib

import pytest

from clatchet.characterise import corners, grid, interpolation

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
EXTRACTED = os.path.join(ROOT, "build", "extracted")
LIBERTY = os.path.join(ROOT, "lib")
MISSES = os.path.join(ROOT, "tests", "cases", "interpolation", "misses.toml")
CORNERS = corners.read(os.path.join(ROOT, corners.LIMITS))
CELLS = ("clatchet_inv_x1", "clatchet_inv_x4", "clatchet_buf_x2")
INTERVALS = len(grid.SLEWS) - 1, len(grid.LOADS_PER_DRIVE)

KEYS = [f"{corner.name} {cell} slew{slew} load{load}"
        for corner in CORNERS for cell in CELLS for slew in range(INTERVALS[0]) for load in range(INTERVALS[1])]

# Listed points may read no further from ngspice than this beyond their listed error, in percent
LISTED_MARGIN = 0.5

with open(MISSES, "rb") as handle:
    LISTED = {miss["point"]: miss for miss in tomllib.load(handle)["miss"]}


def marked(key):
    if key in LISTED:
        miss = LISTED[key]
        reason = f"listed miss: {miss['kind']} {miss['error_percent']:+.2f} %"
        return pytest.param(key, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason))
    return key


@pytest.fixture(scope="module")
def checked(tmp_path_factory):
    """Every reading of the three one-arc cells at both corners, by point."""
    for name in CELLS:
        if not os.path.isfile(os.path.join(EXTRACTED, f"{name}.spice")):
            pytest.fail(f"the extracted netlist of {name} is missing; run make gds extract first")
    found = interpolation.check(list(CELLS), CORNERS, LIBERTY, EXTRACTED, str(tmp_path_factory.mktemp("interp")))
    print(f"worst {interpolation.worst(found)}")
    by_key = {}
    for point in found:
        by_key.setdefault(point.key, []).append(point)
    return by_key


def test_every_point_gives_four_readings(checked):
    assert sorted(checked) == sorted(KEYS)
    for key, points in checked.items():
        assert sorted(point.kind for point in points) == sorted(interpolation.KINDS), key


def test_listed_misses_are_points_that_are_checked():
    assert set(LISTED) <= set(KEYS)


@pytest.mark.parametrize("key", sorted(LISTED))
def test_listed_miss_grows_no_worse(checked, key):
    furthest = interpolation.worst(checked[key])
    print(f"listed {LISTED[key]['error_percent']:+.2f} %, now {furthest}")
    assert abs(furthest.error) * 100 <= abs(LISTED[key]["error_percent"]) + LISTED_MARGIN


@pytest.mark.parametrize("key", [marked(key) for key in KEYS])
def test_table_reads_within_the_limit_half_way(checked, key):
    over = [str(point) for point in checked[key] if not interpolation.within(point.simulated, point.read)]
    assert not over, "\n".join(over)


# The reading against OpenSTA's own table lookup

STA_SCRIPT = """read_liberty {liberty}
read_verilog {verilog}
link_design top
set_input_transition {slew} [get_ports a]
set_load {load} [get_ports y]
report_dcalc -from u1/A -to u1/Y -digits 6
exit
"""


def sta_readings(folder, liberty, cell, slew, load):
    """Table values that OpenSTA prints for both edges, as (delay, slew) of the output fall, then its rise."""
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    verilog = folder / "top.v"
    verilog.write_text(f"module top (a, y);\n  input a;\n  output y;\n  {cell} u1 (.A(a), .Y(y));\nendmodule\n")
    script = folder / "dcalc.tcl"
    script.write_text(STA_SCRIPT.format(liberty=liberty, verilog=verilog, slew=slew, load=load))
    done = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    values = [float(line.split("=")[1]) for line in done.stdout.splitlines() if line.startswith("Table value =")]
    assert len(values) == 4, done.stdout
    return values


def test_reading_is_the_one_opensta_makes(tmp_path):
    liberty = os.path.join(LIBERTY, "clatchet_typ_1p20V_25C.lib")
    slew, load = interpolation.slew_midpoints()[3], interpolation.midpoints(grid.loads(4))[1]
    tables = interpolation.tables(liberty, ["clatchet_inv_x4"])["clatchet_inv_x4"]
    fall_delay, fall_slew, rise_delay, rise_slew = sta_readings(tmp_path, liberty, "clatchet_inv_x4", slew, load)
    ours = {kind: interpolation.reading(*tables[kind], slew, load) for kind in interpolation.KINDS}
    print(f"ours {ours}")
    assert ours["cell_fall"] == pytest.approx(fall_delay, rel=1e-5)
    assert ours["fall_transition"] == pytest.approx(fall_slew, rel=1e-5)
    assert ours["cell_rise"] == pytest.approx(rise_delay, rel=1e-5)
    assert ours["rise_transition"] == pytest.approx(rise_slew, rel=1e-5)

    # Readings at the neighbouring index points differ, so the match is no accident
    assert interpolation.reading(*tables["cell_fall"], grid.SLEWS[3], load) != pytest.approx(fall_delay, rel=1e-3)
    assert interpolation.reading(*tables["cell_fall"], slew, grid.loads(4)[2]) != pytest.approx(fall_delay, rel=1e-3)
