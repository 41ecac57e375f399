# Latch setup against a finer sweep

import concurrent.futures
import os

import pytest

from clatchet.characterise import constraint, corners, grid, liberty, ngspice, run

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NAME = "clatchet_latn_x1"
TYPICAL = corners.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
LIBERTY = os.path.join(ROOT, "lib", "clatchet_typ_1p20V_25C.lib")

# The sweep runs at half the characteriser's time step, one point for each
# step, from SPAN below the Liberty's setup to SPAN above it
STEP = grid.STEP / 2
SPAN = 0.006

# The least passing point of the sweep must lie this close to the Liberty's
# setup: the bisection's two-step unit and one sweep step
AGREE = 2 * grid.STEP + STEP

# Data and clock slew of the compared entry: the first of the index, where
# the setup is shortest, so that a factor of 2 is hardest to see
SLEW = grid.CONSTRAINT_SLEWS[0]

pytestmark = pytest.mark.skipif(not os.path.isfile(os.path.join(ROOT, "build", "extracted", f"{NAME}.spice")),
                                reason="no extracted netlist; make extract first")


def liberty_setup(edge):
    cell = liberty.read(LIBERTY).one("cell", NAME)
    for timing in cell.one("pin", "D").find("timing"):
        if timing.attributes.get("timing_type") == "setup_rising":
            index_1, index_2, values = liberty.read_table(timing.one(f"{edge}_constraint"))
            return values[index_1.index(SLEW)][index_2.index(SLEW)]
    raise AssertionError("no setup_rising table")


def liberty_delay(edge):
    cell = liberty.read(LIBERTY).one("cell", NAME)
    for timing in cell.one("pin", "Q").find("timing"):
        if timing.attributes.get("related_pin") == "D":
            index_1, index_2, values = liberty.read_table(timing.one(f"cell_{edge}"))
            return values[index_1.index(SLEW)][grid.CONSTRAINT_LOAD]
    raise AssertionError("no D to Q arc")


def sweep(folder, edge):
    """Setup in ns of every sweep point, and whether the point passes."""
    setting = constraint.Setting(NAME, TYPICAL, "setup", edge, SLEW, {None: liberty_delay(edge)},
                                 step=STEP, unit=1)
    target = liberty_setup(edge)
    first = round((target - SPAN - setting.value(SLEW, 0)) / STEP)
    points = list(range(first, first + round(2 * SPAN / STEP) + 1))
    anchor = setting.anchor([(SLEW, point) for point in points])
    copies = [setting.copy(SLEW, point, anchor) for point in points]
    path, ports = run.netlist(NAME, os.path.join(ROOT, "build", "extracted"))
    results = constraint.run_step(setting, os.path.abspath(path), ports, copies, str(folder), 0,
                                  ngspice.Processes())
    return [(setting.value(SLEW, point), passed) for point, (passed, _, _) in zip(points, results)]


def least_passing(found):
    """The least setup from which every greater point of the sweep passes."""
    least = None
    for value, passed in sorted(found, reverse=True):
        if not passed:
            break
        least = value
    return least


@pytest.fixture(scope="module")
def sweeps(tmp_path_factory):
    folders = {edge: tmp_path_factory.mktemp(f"sweep_{edge}") for edge in ("rise", "fall")}
    with concurrent.futures.ThreadPoolExecutor(min(2, len(os.sched_getaffinity(0)))) as pool:
        swept = dict(zip(folders, pool.map(sweep, folders.values(), folders)))
    found = {}
    for edge, points in swept.items():
        found[edge] = {"liberty": liberty_setup(edge), "sweep": least_passing(points),
                       "passes": sum(passed for _, passed in points), "points": len(points)}
        print(f"setup of D {edge}: Liberty {found[edge]['liberty']:.4f} ns, sweep {found[edge]['sweep']} ns, "
              f"{found[edge]['passes']} of {found[edge]['points']} points pass")
    return found


def agrees(swept, written):
    return swept is not None and abs(swept - written) <= AGREE


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_sweep_brackets_the_setup(sweeps, edge):
    assert 0 < sweeps[edge]["passes"] < sweeps[edge]["points"]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_setup_matches_the_sweep(sweeps, edge):
    assert agrees(sweeps[edge]["sweep"], sweeps[edge]["liberty"]), sweeps[edge]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_sweep_catches_a_factor_of_two(sweeps, edge):
    written = sweeps[edge]["liberty"]
    for factor in (0.5, 2.0):
        assert not agrees(sweeps[edge]["sweep"], written * factor)


def test_sweep_catches_swapped_edges(sweeps):
    assert not (agrees(sweeps["rise"]["sweep"], sweeps["fall"]["liberty"])
                and agrees(sweeps["fall"]["sweep"], sweeps["rise"]["liberty"]))
