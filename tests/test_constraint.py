# Setup, hold and pulse width search

import math

import pytest

from clatchet.characterise import constraint, corners, grid
from clatchet.characterise.constraint import Check, ConstraintError, Search, Setting

TYPICAL = corners.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
VDD = 1.2
LATCH = "clatchet_latn_x1"

# Whole ramps in 1 ps steps of the constraint slews, slew / 0.6
RAMPS = {0.0186: 31, 0.6408: 1068, 2.5074: 4179}

SETTINGS = [("setup", 0.6408), ("hold", 0.6408), ("pulse", grid.PREPARE_SLEW)]


def bisect(search, passes):
    search.bracket(passes(search.failing), passes(search.passing))
    while not search.done:
        point = search.probe()
        search.tell(point, passes(point))
    return search.result


def trace(*points):
    return [time for time, _ in points], [value for _, value in points]


def rising(cross):
    return trace((0.0, 0.0), (cross - 0.01, 0.0), (cross + 0.01, VDD), (10.0, VDD))


def latch_waves(output, stored=True):
    return {"Q": output, "s": trace((0.0, VDD * stored), (10.0, VDD * stored)),
            "sb": trace((0.0, VDD * (not stored)), (10.0, VDD * (not stored)))}


def written(reference=0.1):
    return Check("Q", {"Q": True, "s": True, "sb": False}, 1.0, 5.0, True, reference)


def held():
    return Check("Q", {"Q": False, "s": False, "sb": True}, 1.0, 5.0, False)


# Bisection

@pytest.mark.parametrize("threshold", [-2047, -1, 0, 1, 777, 10.5, 2047, 2048])
def test_search_finds_the_least_passing_point(threshold):
    result = bisect(Search("setup", -2048, 2048), lambda point: point >= threshold)
    assert result == math.ceil(threshold)
    assert result >= threshold


@pytest.mark.parametrize("threshold", [-2048, -1, 0, 300.5, 2047])
def test_search_runs_downwards(threshold):
    result = bisect(Search("hold", 2048, -2048), lambda point: point <= threshold)
    assert result == math.floor(threshold)


@pytest.mark.parametrize("threshold", [2049, -2048])
def test_search_that_never_brackets_fails(threshold):
    search = Search("latn setup", -2048, 2048)
    with pytest.raises(ConstraintError, match="latn setup: the bisection never brackets"):
        search.bracket(search.failing >= threshold, search.passing >= threshold)


def test_bracket_message_names_units():
    with pytest.raises(ConstraintError) as error:
        Search("setup", 0, 4096).bracket(False, False)
    assert "4096 steps" not in str(error.value)


def test_step_past_the_last_fails():
    search = Search("setup", -2048, 2048)
    bisect(search, lambda point: point >= 5)
    with pytest.raises(ConstraintError, match="past the last"):
        search.probe()
    with pytest.raises(ConstraintError):
        search.tell(5, True)


def test_result_before_the_last_step_fails():
    search = Search("setup", 0, 4096)
    search.bracket(False, True)
    search.tell(search.probe(), True)
    with pytest.raises(ConstraintError, match="no result after 1 of 12"):
        search.result


def test_step_before_the_ends_are_judged_fails():
    with pytest.raises(ConstraintError, match="before both ends"):
        Search("setup", 0, 4096).probe()


def test_ends_must_be_a_power_of_two_apart():
    with pytest.raises(ValueError, match="2\\*\\*12"):
        Search("setup", 0, 4095)
    assert bisect(Search("setup", 0, 8, steps=3), lambda point: point >= 3) == 3


def test_telling_another_point_fails():
    search = Search("setup", 0, 4096)
    search.bracket(False, True)
    with pytest.raises(ConstraintError, match="judged 100, not the step's point 2048"):
        search.tell(100, True)


# Greatest figure

def test_greatest_of_two_in_either_order():
    assert constraint.greatest([0.12, 0.31]) == 0.31
    assert constraint.greatest([0.31, 0.12]) == 0.31
    assert constraint.greatest([-0.4, -0.2]) == -0.2


def test_greatest_of_nothing_fails():
    with pytest.raises(ConstraintError):
        constraint.greatest([])


# Waveform files

NAMES = ["v(q0)", "v(x0.s)"]
GOOD = "time v(q0) v(x0.s)\n0 0 1.2\n1e-09 0.6 1.1\n2.5e-09 1.2 1.2\n"


def test_good_waveform_file_gives_traces_in_ns(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(GOOD)
    waves = constraint.read_waveforms(str(path), NAMES)
    assert waves["v(q0)"][0] == pytest.approx([0.0, 1.0, 2.5])
    assert waves["v(q0)"][1] == [0.0, 0.6, 1.2]
    assert waves["v(x0.s)"][1] == [1.2, 1.1, 1.2]


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("", "empty"),
    ("\n  \n", "empty"),
    ("time v(q1) v(x0.s)\n0 0 1.2\n1e-09 0.6 1.1\n", "has the columns"),
    ("time v(q0) v(x0.s)\n0 0 1.2\n1e-09 0.6\n", "line 3 has 2 columns"),
    ("time v(q0) v(x0.s)\n0 0 1.2\n1e-09 0.6x 1.1\n", "line 3 is garbled"),
    ("time v(q0) v(x0.s)\n0 0 1.2\n1e-09 nan 1.1\n", "no number"),
    ("time v(q0) v(x0.s)\n0 0 1.2\n2e-09 0.6 1.1\n1e-09 1.2 1.2\n", "line 4 goes back in time"),
    ("time v(q0) v(x0.s)\n0 0 1.2\n", "fewer than two"),
], ids=["missing", "empty", "blank", "header", "short row", "garbled", "nan", "backwards", "one point"])
def test_bad_waveform_file_fails(tmp_path, text, message):
    path = tmp_path / "waves.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ConstraintError, match=message):
        constraint.read_waveforms(str(path), NAMES)


# Crossings and levels

PULSE = trace((0.0, 0.0), (1.0, 1.2), (2.0, 1.2), (3.0, 0.0))


def test_crossings_are_interpolated_with_their_direction():
    assert constraint.crossings(PULSE, 0.6, 0.0, 3.0) == [(0.5, "rise"), (2.5, "fall")]
    assert constraint.crossings(PULSE, 0.3, 0.0, 3.0) == [(0.25, "rise"), (2.75, "fall")]


def test_crossings_outside_the_window_are_left_out():
    assert constraint.crossings(PULSE, 0.6, 1.0, 3.0) == [(2.5, "fall")]
    assert constraint.crossings(PULSE, 0.6, 0.0, 2.0) == [(0.5, "rise")]
    assert constraint.crossings(PULSE, 0.6, 0.6, 2.4) == []


def test_touching_the_level_counts_alike_from_either_side():
    below = trace((0.0, 0.0), (1.0, 0.6), (2.0, 0.0))
    above = trace((0.0, 1.2), (1.0, 0.6), (2.0, 1.2))
    assert len(constraint.crossings(below, 0.6, 0.0, 2.0)) == len(constraint.crossings(above, 0.6, 0.0, 2.0))


def test_value_at_interpolates():
    assert constraint.value_at(PULSE, 0.25) == pytest.approx(0.3)
    assert constraint.value_at(PULSE, 2.5) == pytest.approx(0.6)
    assert constraint.value_at(PULSE, 0.0) == 0.0
    assert constraint.value_at(PULSE, 3.0) == 0.0


@pytest.mark.parametrize("time", [-0.001, 3.001])
def test_value_outside_the_trace_fails(time):
    with pytest.raises(ConstraintError, match="no waveform"):
        constraint.value_at(PULSE, time)


def test_inside_the_band():
    assert constraint.inside(PULSE, 1.2, 0.12, 1.0, 2.0)
    assert not constraint.inside(PULSE, 1.2, 0.12, 0.5, 2.0)
    assert not constraint.inside(PULSE, 1.2, 0.12, 1.0, 2.5)
    dip = trace((0.0, 1.2), (1.5, 1.0), (3.0, 1.2))
    assert not constraint.inside(dip, 1.2, 0.12, 1.0, 2.0)


# Judging one copy

def test_output_that_rises_once_passes_with_its_delay():
    passed, delay, reason = constraint.judge(latch_waves(rising(1.1)), written(), VDD)
    assert passed and reason == "written"
    assert delay == pytest.approx(0.1)


@pytest.mark.parametrize("delay, passes", [(0.1095, True), (0.1105, False)])
def test_push_out_limit(delay, passes):
    assert constraint.judge(latch_waves(rising(1.0 + delay)), written(), VDD)[0] == passes


def test_extra_pulse_fails():
    output = trace((0.0, 0.0), (1.09, 0.0), (1.11, VDD), (1.5, VDD), (1.52, 0.0), (2.0, 0.0), (2.02, VDD),
                   (10.0, VDD))
    passed, _, reason = constraint.judge(latch_waves(output), written(), VDD)
    assert not passed and "3 times" in reason


def test_partial_pulse_after_settling_fails():
    output = trace((0.0, 0.0), (1.09, 0.0), (1.11, VDD), (2.0, VDD), (2.1, 0.9), (2.2, VDD), (10.0, VDD))
    passed, _, reason = constraint.judge(latch_waves(output), written(), VDD)
    assert not passed and "again" in reason


def test_runt_ahead_of_the_edge_fails():
    output = trace((0.0, 0.0), (1.02, 0.0), (1.04, 0.4), (1.06, 0.05), (1.09, 0.05), (1.11, VDD), (10.0, VDD))
    passed, _, reason = constraint.judge(latch_waves(output), written(), VDD)
    assert not passed and "returns to its old rail" in reason


def test_slow_start_ahead_of_the_edge_passes():
    output = trace((0.0, 0.0), (1.02, 0.0), (1.04, 0.2), (1.06, 0.4), (1.11, VDD), (10.0, VDD))
    assert constraint.judge(latch_waves(output), written(), VDD)[0]


def test_storage_node_off_its_rail_fails():
    waves = latch_waves(rising(1.1))
    waves["s"] = trace((0.0, 1.05), (10.0, 1.05))
    passed, _, reason = constraint.judge(waves, written(), VDD)
    assert not passed and reason.startswith("s is 1.050 V")


def test_held_output_that_stays_passes():
    assert constraint.judge(latch_waves(trace((0.0, 0.0), (10.0, 0.0)), False), held(), VDD) == \
        (True, None, "held")


def test_held_output_that_leaves_its_band_fails():
    output = trace((0.0, 0.0), (2.0, 0.0), (2.1, 0.3), (2.2, 0.0), (10.0, 0.0))
    passed, _, reason = constraint.judge(latch_waves(output, False), held(), VDD)
    assert not passed and "leaves its rail" in reason


@pytest.mark.parametrize("reference", [None, 0.0])
def test_written_output_needs_a_reference(reference):
    with pytest.raises(ConstraintError, match="needs its delay"):
        constraint.judge(latch_waves(rising(1.1)), written(reference), VDD)


def test_missing_reference_is_reported_before_the_levels():
    waves = latch_waves(rising(1.1))
    waves["s"] = trace((0.0, 0.6), (10.0, 0.6))
    with pytest.raises(ConstraintError):
        constraint.judge(waves, written(None), VDD)


def test_output_in_band_only_at_the_judging_time_is_judged():
    output = trace((0.0, 0.0), (1.0, 0.0), (2.0, 1.0), (3.0, VDD), (10.0, VDD))
    check = Check("Q", {"Q": True, "s": True, "sb": False}, 1.0, 2.95, True, 1.0)
    passed, delay, _ = constraint.judge(latch_waves(output), check, VDD)
    assert passed and delay == pytest.approx(0.6)


# Stimuli of the latch

@pytest.mark.parametrize("kind, slew", SETTINGS)
def test_bracket_ends_are_4096_units_apart(kind, slew):
    setting = Setting(LATCH, TYPICAL, kind, "rise", slew)
    for clock_slew in grid.CONSTRAINT_SLEWS:
        failing, passing = setting.bracket(clock_slew)
        assert passing - failing == 4096


@pytest.mark.parametrize("kind, slew, clock_slew, point", [
    ("setup", 0.6408, 0.0186, 100),
    ("setup", 0.0186, 2.5074, 3000),
    ("hold", 0.6408, 0.0186, 2048),
    ("hold", 0.0186, 0.6408, 4096),
])
def test_setup_and_hold_value_is_between_half_rail_points(kind, slew, clock_slew, point):
    setting = Setting(LATCH, TYPICAL, kind, "rise", slew)
    copy = setting.copy(clock_slew, point, setting.anchor([(clock_slew, point)]))
    clock_start, data_start = copy.sources["CK"][1][0], copy.sources["D"][1][0]
    half_rails = clock_start + RAMPS[clock_slew] / 2 - data_start - RAMPS[slew] / 2
    expected = half_rails if kind == "setup" else -half_rails
    assert setting.value(clock_slew, point) == pytest.approx(expected * 0.001)


@pytest.mark.parametrize("clock_slew, point, steps", [
    (0.6408, 5, 10), (0.0186, 5, 11), (2.5074, 0, 1), (0.6408, 1, 2),
])
def test_pulse_width_is_the_ramp_parity_and_two_steps_a_unit(clock_slew, point, steps):
    setting = Setting(LATCH, TYPICAL, "pulse", "rise", grid.PREPARE_SLEW)
    assert setting.value(clock_slew, point) == pytest.approx(steps * 0.001)
    clock = setting.copy(clock_slew, point, setting.anchor([(clock_slew, point)])).sources["CK"]
    found = constraint.crossings(trace(*clock), 0.5, 0, clock[-1][0])
    assert found[-1][0] - found[-2][0] == pytest.approx(steps)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("kind, slew", SETTINGS)
def test_copy_corners_never_go_back_in_time(kind, slew, edge):
    setting = Setting(LATCH, TYPICAL, kind, edge, slew)
    for clock_slew in grid.CONSTRAINT_SLEWS:
        failing, passing = setting.bracket(clock_slew)
        points = [failing, (failing + passing) // 2, passing]
        anchor = setting.anchor([(clock_slew, point) for point in points])
        for point in points:
            for corners_of_pin in setting.copy(clock_slew, point, anchor).sources.values():
                times = [time for time, _ in corners_of_pin]
                assert times[0] == 0 and times == sorted(times)
                assert all(isinstance(time, int) for time in times)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("kind, slew", SETTINGS)
def test_copy_stores_new_data_for_setup_and_pulse_and_old_for_hold(kind, slew, edge):
    setting = Setting(LATCH, TYPICAL, kind, edge, slew)
    copy = setting.copy(0.0186, 100, setting.anchor([(0.0186, 100)]))
    old, new = copy.sources["D"][0][1], copy.sources["D"][-1][1]
    assert new == (edge == "rise") and old != new
    stored = old if kind == "hold" else new
    assert copy.expected == {"Q": stored, "s": stored, "sb": not stored}


def test_setup_copy_at_a_positive_point_starts_data_before_clock():
    setting = Setting(LATCH, TYPICAL, "setup", "fall", 0.6408)
    point = 3000
    copy = setting.copy(0.0186, point, setting.anchor([(0.0186, point)]))
    assert setting.value(0.0186, point) > 0
    assert copy.sources["D"][1][0] < copy.sources["CK"][1][0]


def test_cell_without_constraints_fails():
    with pytest.raises(ConstraintError, match="clatchet_inv_x1 has no constraints"):
        Setting("clatchet_inv_x1", TYPICAL, "setup", "rise", 0.6408)


def test_unknown_kind_fails():
    with pytest.raises(ConstraintError):
        Setting(LATCH, TYPICAL, "recovery", "rise", 0.6408)
