# Kit DRC and LVS runs

import os
import re
import shutil
import signal
import subprocess
from dataclasses import dataclass
from pathlib import Path
from xml.etree import ElementTree

import klayout.db as db
import klayout.rdb as rdb

KIT = "ihp-sg13g2"
PDK_ROOT = "/opt/pdk"
PYTHON = "/opt/eda/bin/python3"
DRC_SCRIPT = "libs.tech/klayout/tech/drc/run_drc.py"
LVS_SCRIPT = "libs.tech/klayout/tech/lvs/run_lvs.py"
DRC_TIMEOUT = 300
LVS_TIMEOUT = 300
PROBE_TIMEOUT = 60

# run_drc.py exits 1 both when it finds violations and when it fails, so its
# closing line tells the two apart
DRC_PASSED = "KLayout DRC Check Passed"
DRC_FOUND = "Violations were detected in the layout"

# closing lines that sg13g2.lvs writes into its own log
LVS_MATCH = "Congratulations! Netlists match."
LVS_MISMATCH = "ERROR : Netlists don't match"
LVSDB_HEADER = "#%lvsdb-klayout"

# The kit's scripts paste paths and names into a shell command, run_lvs.py
# without quotes, so anything beyond these characters is refused.
PLAIN = re.compile(r"^[\w./+\-@%:,=~$]+$")


class KitRunError(ValueError):
    pass


@dataclass(frozen=True)
class LvsResult:
    match: bool
    layout_devices: int
    layout_nets: int
    schematic_devices: int
    schematic_nets: int


# Set-up

def kit_folder():
    root = os.environ.get("PDK_ROOT") or PDK_ROOT
    kit = os.environ.get("PDK") or KIT
    folder = Path(root) / kit
    if not folder.is_dir():
        raise KitRunError(f"kit folder {folder} does not exist (PDK_ROOT={root}, PDK={kit})")
    return folder


def kit_script(relative):
    path = kit_folder() / relative
    if not path.is_file():
        raise KitRunError(f"kit script {path} is missing")
    return path


def python_exe():
    """The kit's Python, which must import klayout, and the klayout binary that the kit's scripts call."""
    name = os.environ.get("PYTHON_EXE") or PYTHON
    path = shutil.which(name)
    if path is None:
        raise KitRunError(f"PYTHON_EXE {name} is not an executable")
    if shutil.which("klayout") is None:
        raise KitRunError("the klayout executable is not on PATH, and the kit's scripts call it")
    try:
        probe = subprocess.run([path, "-c", "import klayout.db"], capture_output=True, text=True,
                               timeout=PROBE_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise KitRunError(f"PYTHON_EXE {path} does not run: {error}") from None
    if probe.returncode != 0:
        raise KitRunError(f"PYTHON_EXE {path} has no klayout module: {last_lines(probe.stderr)}")
    return path


def plain(value, what):
    if not PLAIN.match(str(value)):
        raise KitRunError(f"{what} {value!r} holds characters that the kit's scripts cannot pass on")
    return str(value)


def check_input(path, what):
    path = Path(path)
    if not path.is_file():
        raise KitRunError(f"{what} {path} is missing")
    if path.stat().st_size == 0:
        raise KitRunError(f"{what} {path} is empty")
    return Path(plain(path.resolve(), what))


def check_layout(gds, cell):
    gds = check_input(gds, "GDS")
    plain(cell, "top cell")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise KitRunError(f"GDS {gds} cannot be read: {error}") from None
    if not layout.has_cell(cell):
        names = " ".join(sorted(top.name for top in layout.top_cells()))
        raise KitRunError(f"GDS {gds} holds no cell {cell} (top cells: {names or 'none'})")
    return gds


def prepare(folder):
    """An empty run folder, so that no result of an earlier run can be read as this one's."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if any(folder.iterdir()):
        raise KitRunError(f"run folder {folder} is not empty")
    return Path(plain(folder.resolve(), "run folder"))


def environment():
    env = dict(os.environ)
    env["PDK_ROOT"] = str(kit_folder().parent)
    env["PDK"] = kit_folder().name
    return env


def last_lines(text, count=8):
    lines = [line for line in text.splitlines() if line.strip()]
    return " | ".join(lines[-count:]) or "no output"


def run(command, folder, timeout, name):
    """Run one kit script in its own process group, killed whole at the time-out."""
    try:
        process = subprocess.Popen(command, cwd=folder, env=environment(), stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace",
                                   start_new_session=True)
    except OSError as error:
        raise KitRunError(f"{name}.py does not start: {error}") from None
    try:
        output, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        kill(process)
        raise KitRunError(f"{name}.py did not finish within {timeout} s; its processes were killed") from None
    except BaseException:
        kill(process)
        raise
    (folder / f"{name}.out").write_text(output)
    return process.returncode, output


def kill(process):
    # kill the whole group, because run_drc.py and run_lvs.py start klayout through a shell
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    process.communicate()


# DRC

def drc(gds, cell, folder, timeout=DRC_TIMEOUT):
    """Violations of the kit's DRC deck as (rule, count, (x, y)), sorted by rule.

    The rule set is that of a plain run of run_drc.py (main and extra rules,
    no antenna) without density, which only a finished tile can meet.
    """
    script = kit_script(DRC_SCRIPT)
    python = python_exe()
    gds = check_layout(gds, cell)
    folder = prepare(folder)
    command = [python, str(script), f"--path={gds}", f"--topcell={cell}", f"--run_dir={folder}", "--no_density"]
    code, output = run(command, folder, timeout, "run_drc")

    # read the merged report of the main and extra decks, named as run_drc.py names it
    report = folder / f"{gds.stem}_{cell}_full.lyrdb"
    if code == 0 and DRC_PASSED in output:
        violations = read_drc_results(report, cell)
        if violations:
            raise KitRunError(f"run_drc.py passed {gds}, but {report} holds {len(violations)} violated rules")
        return violations
    if code == 1 and DRC_FOUND in output:
        violations = read_drc_results(report, cell)
        if not violations:
            raise KitRunError(f"run_drc.py found violations in {gds}, but {report} holds none")
        return violations
    raise KitRunError(f"run_drc.py failed on {gds} with exit code {code}: {last_lines(output)}")


def read_drc_results(path, cell):
    """Violations in a KLayout report database as (rule, count, (x, y)), sorted by rule.

    The place of a rule is the centre of its marker that lies lowest in x,
    then y, in um in the top cell.
    """
    path = Path(path)
    if not path.is_file():
        raise KitRunError(f"DRC result {path} is missing")
    if path.stat().st_size == 0:
        raise KitRunError(f"DRC result {path} is empty")

    # ReportDatabase.load also takes other tools' text formats, where any first
    # line passes for a cell name, so the XML form is checked first
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise KitRunError(f"DRC result {path} is garbled: {error}") from None
    if root.tag != "report-database":
        raise KitRunError(f"DRC result {path} is garbled: its root is <{root.tag}>, not <report-database>")
    database = rdb.ReportDatabase("")
    try:
        database.load(str(path))
    except RuntimeError as error:
        raise KitRunError(f"DRC result {path} is garbled: {error}") from None

    # reject a report of another cell or with no categories, which loads without complaint
    if database.top_cell_name != cell:
        raise KitRunError(f"DRC result {path} is for top cell {database.top_cell_name or 'none'!r}, not {cell}")
    if not any(True for _ in database.each_category()):
        raise KitRunError(f"DRC result {path} holds no rule categories")

    places = {}
    for item in database.each_item():
        category = database.category_by_id(item.category_id())
        rule = category.path().replace("'", "")
        places.setdefault(rule, []).append(item_place(database, item, path))
    return sorted((rule, len(found), min(found)) for rule, found in places.items())


def item_place(database, item, path):
    box = db.DBox()
    for value in item.each_value():
        box += value_box(value)
    if box.empty():
        raise KitRunError(f"DRC result {path} holds a marker with no shape")
    cell = database.cell_by_id(item.cell_id())
    places = [transform * box.center() for transform in cell_transforms(database, cell, path, set())]
    return min((round(point.x, 3), round(point.y, 3)) for point in places)


def value_box(value):
    if value.is_box():
        return value.box()
    if value.is_polygon():
        return value.polygon().bbox()
    if value.is_edge():
        return value.edge().bbox()
    if value.is_edge_pair():
        return value.edge_pair().bbox()
    if value.is_path():
        return value.path().bbox()
    if value.is_text():
        return db.DBox(value.text().position(), value.text().position())
    return db.DBox()


def cell_transforms(database, cell, path, seen):
    """Every placement of a marker cell in the top cell."""
    if cell.name() == database.top_cell_name:
        return [db.DCplxTrans()]
    if cell.rdb_id() in seen:
        raise KitRunError(f"DRC result {path} has cell references in a loop at {cell.name()}")
    transforms = []
    for reference in cell.each_reference():
        parent = database.cell_by_id(reference.parent_cell_id)
        for outer in cell_transforms(database, parent, path, seen | {cell.rdb_id()}):
            transforms.append(outer * reference.trans)
    if not transforms:
        raise KitRunError(f"DRC result {path} places cell {cell.name()} nowhere in the top cell")
    return transforms


# LVS

def lvs(gds, cdl, cell, folder, timeout=LVS_TIMEOUT):
    """Compare a layout with its CDL in the kit's KLayout LVS, with strict top-level ports."""
    script = kit_script(LVS_SCRIPT)
    python = python_exe()
    gds = check_layout(gds, cell)
    cdl = check_input(cdl, "CDL")
    folder = prepare(folder)
    command = [python, str(script), f"--layout={gds}", f"--netlist={cdl}", f"--topcell={cell}",
               f"--run_dir={folder}"]
    code, output = run(command, folder, timeout, "run_lvs")
    if code != 0:
        errors = [line for line in output.splitlines() if "ERROR" in line]
        raise KitRunError(f"run_lvs.py failed on {gds} with exit code {code}: "
                          f"{last_lines(chr(10).join(errors) or output)}")

    # find the files that run_lvs.py names after the GDS, up to its first dot
    base = gds.name.split(".")[0]
    result = read_lvs_results(folder / f"{base}.lvsdb", cell)
    verdict = read_lvs_verdict(folder / f"{base}.log")
    if verdict != result.match:
        raise KitRunError(f"the LVS log of {gds} says {'match' if verdict else 'mismatch'}, "
                          f"but its cross-reference says {'match' if result.match else 'mismatch'}")
    return result


def read_lvs_verdict(path):
    path = Path(path)
    if not path.is_file():
        raise KitRunError(f"LVS log {path} is missing")
    text = path.read_text(errors="replace")
    found = [LVS_MATCH in text, LVS_MISMATCH in text]
    if found == [True, False]:
        return True
    if found == [False, True]:
        return False
    raise KitRunError(f"LVS log {path} gives no single verdict")


# Cross-reference lines of an lvsdb in its short form. A status of 1 is a
# match, W a match with a warning (an ambiguous net, or a device whose
# parameters differ), 0 a mismatch, X no match and S skipped.
WORD = r"(?:[\w$.]+|'(?:[^'\\]|\\.)*'|\"(?:[^\"\\]|\\.)*\")"
NAME = rf"({WORD}|\(\))"
INDEX = r"(\d+|\(\))"
STATUS = r"([01XWS])"
MESSAGE = rf"(?: B\({WORD}\))?"
CIRCUIT = re.compile(rf"^X\({NAME} {NAME} {STATUS}{MESSAGE}(\))?$")
PAIR = re.compile(rf"^([NPDX])\({INDEX} {INDEX} {STATUS}{MESSAGE}\)$")
LOG_ENTRY = re.compile(r"^M\(.*\)$")


def read_lvs_results(path, cell):
    """Verdict and counts of an LVS database written by the kit's deck.

    Every line of the cross-reference must be understood. The layout matches
    when every circuit pair is a match and no net, pin, device or subcircuit
    pair is a mismatch. A device that matches with a warning differs in its
    parameters, so it counts as a mismatch.
    """
    path = Path(path)
    if not path.is_file():
        raise KitRunError(f"LVS result {path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise KitRunError(f"LVS result {path} is empty")
    if lines[0].strip() != LVSDB_HEADER:
        raise KitRunError(f"LVS result {path} does not start with {LVSDB_HEADER}")
    try:
        start = lines.index("Z(")
    except ValueError:
        raise KitRunError(f"LVS result {path} has no cross-reference") from None

    pairs, match = cross_reference(lines, start, path)
    tops = [pair for pair in pairs if pair[0] == cell]
    if len(tops) != 1:
        raise KitRunError(f"LVS result {path} has {len(tops)} cross-references for layout cell {cell}")
    _, schematic, _ = tops[0]
    if schematic is None:
        return LvsResult(False, *netlist_counts(path, cell, None))
    return LvsResult(match, *netlist_counts(path, cell, schematic))


def cross_reference(lines, start, path):
    """Circuit pairs of the cross-reference that opens at lines[start], and whether all of it matches."""
    stack = []
    pairs = []
    match = True
    for number, raw in enumerate(lines[start:], start + 1):
        line = raw.strip()
        where = stack[-1] if stack else None
        found = CIRCUIT.match(line) if where == "xref" else PAIR.match(line) if where == "pairs" else None
        if line == "Z(" and where in (None, "circuit"):
            stack.append("xref" if where is None else "pairs")
        elif line == "L(" and where in ("xref", "circuit"):
            stack.append("log")
        elif where == "log" and LOG_ENTRY.match(line):
            pass
        elif line == ")" and stack:
            stack.pop()
            if not stack:
                break
        elif where == "xref" and found:
            layout, schematic, status, closed = found.groups()
            pairs.append((unquote(layout), unquote(schematic), status))
            match = match and status == "1"
            if not closed:
                stack.append("circuit")
        elif where == "pairs" and found:
            kind, status = found.group(1), found.group(4)
            match = match and (status == "1" or (status == "W" and kind in "NP"))
        else:
            raise KitRunError(f"LVS result {path} line {number} is not understood: {line!r}")
    if stack:
        raise KitRunError(f"LVS result {path} ends inside its cross-reference")
    return pairs, match


def unquote(name):
    if name == "()":
        return None
    if name[0] in "'\"":
        return re.sub(r"\\(.)", r"\1", name[1:-1])
    return name


def netlist_counts(path, cell, schematic):
    """Devices and nets of the layout cell and of its schematic counterpart."""
    database = db.LayoutVsSchematic()
    try:
        database.read(str(path))
    except RuntimeError as error:
        raise KitRunError(f"LVS result {path} is garbled: {error}") from None
    if database.netlist() is None or database.reference is None:
        raise KitRunError(f"LVS result {path} lacks a netlist")
    layout = database.netlist().circuit_by_name(cell)
    if layout is None:
        raise KitRunError(f"LVS result {path} has no layout circuit {cell}")
    counts = [sum(1 for _ in layout.each_device()), sum(1 for _ in layout.each_net())]
    reference = database.reference.circuit_by_name(schematic) if schematic else None
    if schematic and reference is None:
        raise KitRunError(f"LVS result {path} has no schematic circuit {schematic}")
    if reference is None:
        return counts + [0, 0]
    return counts + [sum(1 for _ in reference.each_device()), sum(1 for _ in reference.each_net())]
