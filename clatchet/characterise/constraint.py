# Setup, hold and pulse width by bisection

import math
import os

from clatchet.characterise import decks, grid, library, ngspice


class ConstraintError(RuntimeError):
    pass


# Bisection

class Search:
    """A bisection over whole units between a failing and a passing end, 2**steps units apart."""

    def __init__(self, label, failing, passing, steps=grid.BISECTION_STEPS):
        if abs(passing - failing) != 2 ** steps:
            raise ValueError(f"{label}: the ends {failing} and {passing} are not 2**{steps} units apart")
        self.label = label
        self.failing = failing
        self.passing = passing
        self.steps = steps
        self.taken = 0
        self.bracketed = False

    def bracket(self, failing_passes, passing_passes):
        """Both ends judged: the passing end must pass and the failing end must fail."""
        if not passing_passes:
            raise ConstraintError(f"{self.label}: the bisection never brackets, since even the passing end "
                                  f"(unit {self.passing} of the search) fails")
        if failing_passes:
            raise ConstraintError(f"{self.label}: the bisection never brackets, since even the failing end "
                                  f"(unit {self.failing} of the search) passes")
        self.bracketed = True

    @property
    def done(self):
        return self.taken == self.steps

    def probe(self):
        if not self.bracketed:
            raise ConstraintError(f"{self.label}: a step before both ends were judged")
        if self.done:
            raise ConstraintError(f"{self.label}: a step past the last of {self.steps}")
        return (self.failing + self.passing) // 2

    def tell(self, point, passed):
        if point != self.probe():
            raise ConstraintError(f"{self.label}: judged {point}, not the step's point {self.probe()}")
        if passed:
            self.passing = point
        else:
            self.failing = point
        self.taken += 1

    @property
    def result(self):
        """The passing end after the last step, so never short of the limit."""
        if not self.done:
            raise ConstraintError(f"{self.label}: no result after {self.taken} of {self.steps} steps")
        return self.passing


def greatest(values):
    """The greatest of figures found for the same entry, such as the two stored values of a pulse."""
    if not values:
        raise ConstraintError("no figure to choose from")
    return max(values)


# Waveforms

def read_waveforms(path, names):
    """Columns of an ngspice wrdata file with a single time scale and vector names."""
    if not os.path.isfile(path):
        raise ConstraintError(f"the waveform file {path} is missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise ConstraintError(f"{path} is empty")
    header = [name.lower() for name in lines[0]]
    wanted = ["time"] + [name.lower() for name in names]
    if header != wanted:
        raise ConstraintError(f"{path} has the columns {' '.join(lines[0])}, not {' '.join(wanted)}")
    columns = [[] for _ in wanted]
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(wanted):
            raise ConstraintError(f"{path} line {number} has {len(words)} columns, not {len(wanted)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ConstraintError(f"{path} line {number} is garbled: {' '.join(words)}")
        if not all(math.isfinite(value) for value in values):
            raise ConstraintError(f"{path} line {number} holds a value that is no number")
        if columns[0] and values[0] < columns[0][-1]:
            raise ConstraintError(f"{path} line {number} goes back in time")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise ConstraintError(f"{path} holds fewer than two time points")
    times = [value * 1e9 for value in columns[0]]
    return {name: (times, column) for name, column in zip(names, columns[1:])}


def value_at(trace, time):
    times, values = trace
    if time < times[0] or time > times[-1]:
        raise ConstraintError(f"no waveform at {time:g} ns; it runs from {times[0]:g} to {times[-1]:g} ns")
    for index in range(1, len(times)):
        if times[index] >= time:
            span = times[index] - times[index - 1]
            share = (time - times[index - 1]) / span if span > 0 else 1.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def crossings(trace, level, start, end):
    """(time, 'rise' or 'fall') of each crossing of a level between two times.

    A sample exactly on the level belongs to neither side, so a trace that
    only touches the level crosses it in neither direction.
    """
    times, values = trace
    found = []
    last = None
    for index in range(len(times)):
        offset = values[index] - level
        if offset == 0:
            continue
        if last is not None and (offset > 0) != (values[last] - level > 0):
            before = values[last] - level
            share = before / (before - offset)
            time = times[last] + share * (times[index] - times[last])
            if start <= time <= end:
                found.append((time, "rise" if offset > 0 else "fall"))
        last = index
    return found


def inside(trace, rail, band, start, end):
    """True when a trace stays within band of a rail between two times."""
    times, values = trace
    if abs(value_at(trace, start) - rail) > band:
        return False
    return all(abs(value - rail) <= band for time, value in zip(times, values) if start <= time <= end) \
        and abs(value_at(trace, end) - rail) <= band


class Check:
    """What one copy of a step must show: levels at the judging time, and how the output gets there."""

    def __init__(self, output, expected, watch, judge, moves, reference=None):
        self.output = output
        self.expected = expected
        self.watch = watch
        self.judge = judge
        self.moves = moves
        self.reference = reference


def judge(waves, check, vdd):
    """(passed, delay or None, reason) of one copy."""
    band = grid.BAND * vdd
    if check.moves and (check.reference is None or check.reference <= 0):
        raise ConstraintError("a step that writes the output needs its delay with the data edge far away")
    for node, level in check.expected.items():
        value = value_at(waves[node], check.judge)
        if abs(value - (vdd if level else 0.0)) > band:
            return False, None, f"{node} is {value:.3f} V at {check.judge:g} ns"
    trace, rail = waves[check.output], vdd if check.expected[check.output] else 0.0
    if not check.moves:
        if not inside(trace, rail, band, check.watch, check.judge):
            return False, None, f"{check.output} leaves its rail after {check.watch:g} ns"
        return True, None, "held"
    found = crossings(trace, vdd * grid.DELAY_THRESHOLD, check.watch, check.judge)
    edge = "rise" if check.expected[check.output] else "fall"
    if [direction for _, direction in found] != [edge]:
        return False, None, f"{check.output} crosses half the rail {len(found)} times after {check.watch:g} ns"
    delay = found[0][0] - check.watch
    times, values = trace

    # a runt ahead of the edge: the output leaves its old rail and comes back before it switches
    old, left = vdd - rail, False
    for time, value in zip(times, values):
        if check.watch <= time <= found[0][0]:
            away = abs(value - old) > band
            if left and not away:
                return False, delay, f"{check.output} returns to its old rail before it switches"
            left = left or away

    # the output reaches its band at the judging time when no sample before it lies in the band
    settled = next((time for time, value in zip(times, values)
                    if found[0][0] <= time <= check.judge and abs(value - rail) <= band), check.judge)
    if not inside(trace, rail, band, settled, check.judge):
        return False, delay, f"{check.output} leaves its rail again after {settled:g} ns"
    if delay > (1 + grid.PUSH_OUT) * check.reference:
        return False, delay, f"{check.output} comes {delay:.4f} ns after the edge, against {check.reference:.4f} ns"
    return True, delay, "written"


# Stimuli, in whole time steps

class Copy(Check):
    """The input sources of one copy, as (step, level) corners, and its check in time steps."""

    def __init__(self, output, sources, expected, watch, judge, moves, point, group=None):
        super().__init__(output, expected, watch, judge, moves)
        self.sources = sources
        self.point = point
        self.group = group


class Setting:
    """One cell's pins, levels and ramps for the searches of one data edge and data slew.

    references gives the output's delay with the data edge far away, from the
    cell's own delay tables: for setup the data pin's delay at this slew, for
    a pulse the clock's delay at each clock slew.
    """

    def __init__(self, name, corner, kind, edge, slew, references=None, step=grid.STEP, unit=2):
        entry = library.entry(name).get("constraints")
        if entry is None:
            raise ConstraintError(f"{name} has no constraints to find")
        if kind not in ("setup", "hold", "pulse") or edge not in ("rise", "fall"):
            raise ConstraintError(f"{name}: no search for the {kind} of a {edge} edge")
        self.name = name
        self.corner = corner
        self.kind = kind
        self.edge = edge
        self.slew = slew
        self.references = dict(references or {})
        self.step = step
        self.unit = unit
        self.data = entry["data"]
        self.clock = entry["clock"]
        self.closed = entry["closing"] == "rise"
        self.output = list(library.outputs(name))[0]
        self.storage = library.storage(name)
        if not self.storage:
            raise ConstraintError(f"{name} names no storage node, so no constraint of it can be judged")
        self.lead = grid.whole_steps(grid.LEAD, step)
        self.after = grid.whole_steps(grid.JUDGE_AFTER, step)
        self.fast = grid.whole_steps(grid.ramp(grid.PREPARE_SLEW), step)
        self.prepare = grid.whole_steps(grid.PREPARE_TIME, step)

    def ramp(self, slew):
        return grid.whole_steps(grid.ramp(slew), self.step)

    def stored(self):
        """The value that a passing step leaves in the cell: new data for setup and pulse, old for hold."""
        rising = self.edge == "rise"
        return not rising if self.kind == "hold" else rising

    def bracket(self, clock_slew):
        """(failing, passing) ends of the search, in units of the search."""
        return 0, 2 ** grid.BISECTION_STEPS

    def shift(self, clock_slew):
        """Steps between the ramp starts and the half-rail points that the constraint is measured at."""
        clock, data = self.ramp(clock_slew), self.ramp(self.slew)
        return (clock - data) / 2 if self.kind == "setup" else (data - clock) / 2

    def offset(self, clock_slew, point):
        """A point of the search in steps: the pulse width, or the clock's ramp start less the data's
        for setup and the other way round for hold. A unit is two steps, so that the corner of a
        pulse shorter than its ramps falls on a whole step."""
        if self.kind == "pulse":
            if self.unit % 2:
                raise ConstraintError("a pulse width needs a unit of an even count of steps")
            return self.ramp(clock_slew) % 2 + self.unit * point
        return math.floor(grid.CONSTRAINT_LOW / self.step - self.shift(clock_slew)) + self.unit * point

    def value(self, clock_slew, point):
        """The constraint in ns for a point of the search."""
        if self.kind == "pulse":
            return self.offset(clock_slew, point) * self.step
        return (self.offset(clock_slew, point) + self.shift(clock_slew)) * self.step

    def levels(self, stored):
        return {self.output: stored, **{node: stored == polarity for node, polarity in self.storage.items()}}

    def copy(self, clock_slew, point, anchor):
        """Sources and check of one copy; anchor is the step at which the clock or the pulse starts."""
        stored = self.stored()
        data_ramp, clock_ramp = self.ramp(self.slew), self.ramp(clock_slew)
        opened, closed = not self.closed, self.closed
        offset = self.offset(clock_slew, point)
        if self.kind == "pulse":
            width = offset
            fall = clock_ramp if width >= clock_ramp else (clock_ramp + width) // 2
            depth = fall / clock_ramp
            middle = closed + (opened - closed) * depth
            clock = [(0, opened), (self.lead, opened), (self.lead + self.fast, closed),
                     (anchor, closed), (anchor + fall, middle), (anchor + width + clock_ramp - fall, middle),
                     (anchor + width + clock_ramp, closed)]
            start = self.lead + self.prepare
            data = [(0, not stored), (start, not stored), (start + self.fast, stored)]
            return Copy(self.output, {self.clock: clock, self.data: data}, self.levels(stored),
                        anchor + clock_ramp / 2, anchor + width + clock_ramp + self.after, True, point, clock_slew)
        if self.kind == "setup":
            clock_start, data_start = anchor, anchor - offset
            watch = data_start + data_ramp / 2
        else:
            clock_start, data_start = anchor, anchor + offset
            watch = self.lead
        clock = [(0, opened), (clock_start, opened), (clock_start + clock_ramp, closed)]
        before = stored if self.kind == "hold" else not stored
        data = [(0, before), (data_start, before), (data_start + data_ramp, not before)]
        judge = max(clock_start + clock_ramp, data_start + data_ramp) + self.after
        return Copy(self.output, {self.clock: clock, self.data: data}, self.levels(stored), watch, judge,
                    self.kind == "setup", point)

    def anchor(self, points):
        """The step at which the clock or the pulse starts, so that every copy's sources start after
        the lead; points are (clock slew, point) pairs."""
        if self.kind == "pulse":
            return self.lead + 2 * self.prepare
        offsets = [self.offset(slew, point) for slew, point in points]
        if self.kind == "setup":
            return self.lead + max(0, max(offsets))
        return self.lead + max(0, -min(offsets))


# Decks

def probes(setting, copy_index, nodes):
    """The waveform names of a copy's output and storage nodes."""
    names = {setting.output: f"v({nodes[setting.output]})"}
    names.update({node: f"v(x{copy_index}.{node})" for node in setting.storage})
    return names


def deck(setting, netlist, ports, copies, waveform_file):
    """One step: every copy with its own supplies, sources and load, and the waveforms written out."""
    corner, step, vdd = setting.corner, setting.step, setting.corner.vdd
    load = grid.loads(library.drive(setting.name))[grid.CONSTRAINT_LOAD]
    title = f"{setting.name} {setting.kind} of {setting.data} {setting.edge}, data slew {setting.slew:g} ns"
    lines = decks.header(title, corner, netlist)
    vectors, stop = [], 0
    for index, copy in enumerate(copies):
        nodes = decks.copy_nodes(index, ports)
        lines.append(f"* copy {index}, point {copy.point}")
        lines += decks.supplies(index, nodes, vdd)
        for pin, corners in copy.sources.items():
            points = []
            for time, level in corners:
                if points and time == points[-1][0]:
                    continue
                if points and time < points[-1][0]:
                    raise ConstraintError(f"{setting.name}: the source of {pin} goes back in time")
                points.append((time, level))
            lines.append(f"Vin{index}{pin} {nodes[pin]} 0 pwl("
                         + " ".join(f"{time * step:.6g}n {level * vdd:.6g}" for time, level in points) + ")")
        for pin in library.inputs(setting.name):
            if pin not in copy.sources:
                raise ConstraintError(f"{setting.name}: copy {index} does not drive {pin}")
        lines.append(decks.instance(index, setting.name, ports, nodes))
        lines.append(f"Cload{index} {nodes[setting.output]} {nodes['VSS']} {load:g}p")
        vectors += probes(setting, index, nodes).values()
        stop = max(stop, copy.judge + 1)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:g}n {stop * step:.6g}n 0 {step:g}n",
              f"wrdata {waveform_file} " + " ".join(vectors),
              "quit", ".endc", ".end", ""]
    return "\n".join(lines), vectors


def judge_copies(setting, copies, waves):
    """(passed, delay, reason) of every copy."""
    vdd, step = setting.corner.vdd, setting.step
    results = []
    for index, copy in enumerate(copies):
        nodes = decks.copy_nodes(index, library.ports(setting.name))
        names = probes(setting, index, nodes)
        traces = {node: waves[names[node]] for node in names}
        reference = None
        if copy.moves:
            reference = setting.references.get(copy.group)
            if reference is None or reference <= 0:
                raise ConstraintError(f"{setting.name} {setting.kind} of {setting.data} {setting.edge}: "
                                      f"no delay with the data edge far away to judge the push-out by")
        results.append(judge(traces, Check(copy.output, copy.expected, copy.watch * step,
                                           copy.judge * step, copy.moves, reference), vdd))
    return results


def run_step(setting, netlist, ports, copies, folder, number, processes):
    path = os.path.join(folder, f"step{number:02d}", "deck.sp")
    text, vectors = deck(setting, netlist, ports, copies, "waves.txt")
    ngspice.write(path, text)
    ngspice.read(ngspice.run(path, processes), [], path, setting.corner.temperature)
    waves = read_waveforms(os.path.join(os.path.dirname(path), "waves.txt"), vectors)
    return judge_copies(setting, copies, waves)


def search(setting, clock_slews, netlist, ports, folder, processes):
    """The constraint in ns at each clock slew, 12 bisection steps each, every search of the setting in one deck."""
    label = f"{setting.name} {setting.corner.name} {setting.kind} of {setting.data} {setting.edge}"
    searches = [Search(f"{label}, data slew {setting.slew:g} ns, clock slew {slew:g} ns", *setting.bracket(slew))
                for slew in clock_slews]

    # both ends of every search
    points = [(slew, point) for slew, found in zip(clock_slews, searches) for point in (found.failing, found.passing)]
    anchor = setting.anchor(points)
    copies = [setting.copy(slew, point, anchor) for slew, found in zip(clock_slews, searches)
              for point in (found.failing, found.passing)]
    results = run_step(setting, netlist, ports, copies, folder, 0, processes)
    for index, found in enumerate(searches):
        found.bracket(results[2 * index][0], results[2 * index + 1][0])

    for number in range(1, grid.BISECTION_STEPS + 1):
        points = [found.probe() for found in searches]
        anchor = setting.anchor(list(zip(clock_slews, points)))
        copies = [setting.copy(slew, point, anchor) for slew, point in zip(clock_slews, points)]
        results = run_step(setting, netlist, ports, copies, folder, number, processes)
        for found, point, (passed, _, _) in zip(searches, points, results):
            found.tell(point, passed)
    return [setting.value(slew, found.result) for slew, found in zip(clock_slews, searches)]
