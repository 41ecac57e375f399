# Micropipeline block simulation

import glob
import os
import re
import shutil
import subprocess

import pytest

from clatchet.block import netlist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "block", "micropipeline.v")
BENCH = os.path.join(ROOT, "block", "micropipeline_tb.v")
TOP = "clatchet_micropipeline_tb"
WORDS = ["0101", "1010", "0011", "1100"]
RECEIVED = re.compile(r"^received (\d+): q (\S+) frame (\S+) at ([\d.]+) ns")

# Wall-clock limit on one run; the bench's own timeout must come well before it
WALL_LIMIT = 60


def tools():
    # fail, not skip, when the simulator is missing
    found = {}
    for tool in ("iverilog", "vvp"):
        found[tool] = shutil.which(tool)
        assert found[tool], f"{tool} is not on PATH; install Icarus Verilog"
    return found


def simulate(folder, design=NETLIST, **parameters):
    """Compile and run the bench on one netlist; return the exit status and the printed lines."""
    found = tools()
    binary = os.path.join(folder, "sim.vvp")
    cells = sorted(glob.glob(os.path.join(ROOT, "verilog", "clatchet_*.v")))
    overrides = [f"-P{TOP}.{name}={value}" for name, value in parameters.items()]

    # compile with the specify delays
    print(f"compiling {os.path.basename(design)} {' '.join(overrides)}")
    compiled = subprocess.run([found["iverilog"], "-gspecify", "-o", binary, "-s", TOP, *overrides,
                               *cells, design, BENCH],
                              capture_output=True, text=True, timeout=WALL_LIMIT)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr

    # run to the bench's verdict
    print("running vvp")
    ran = subprocess.run([found["vvp"], "-n", binary], capture_output=True, text=True,
                         timeout=WALL_LIMIT, cwd=folder)
    lines = ran.stdout.splitlines()
    for line in lines:
        print(f"  {line}")
    return ran.returncode, lines


def verdict(lines):
    marks = [line for line in lines if line == "PASS" or line.startswith("FAIL")]
    assert len(marks) == 1, f"expected exactly one PASS or FAIL line, got {marks}"
    return marks[0]


def received(lines):
    return [RECEIVED.match(line).groups() for line in lines if RECEIVED.match(line)]


def planted(folder, name, substitutions):
    """A copy of the netlist with its substitutions, each of which must happen exactly once."""
    with open(NETLIST) as handle:
        text = handle.read()
    for old, new in substitutions:
        count = text.count(old)
        assert count == 1, f"{old!r} occurs {count} times in the netlist"
        text = text.replace(old, new)
        print(f"planted {name}: {old!r} -> {new!r}")
    path = os.path.join(folder, f"{name}.v")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def test_committed_netlist_is_generated():
    with open(NETLIST) as handle:
        assert handle.read() == netlist.text(), "block/micropipeline.v is stale; run python -m clatchet.block.netlist"


# A receiver with no delay lets the pipeline set the pace; a slow one fills it
@pytest.mark.parametrize("receiver_delay, least_in_flight", [(0, 2), (10, 3)])
def test_words_pass_in_order(tmp_path, receiver_delay, least_in_flight):
    status, lines = simulate(str(tmp_path), RECEIVER_DELAY=receiver_delay)
    assert verdict(lines) == "PASS"
    assert status == 0
    words = received(lines)
    assert [int(index) for index, *_ in words] == list(range(len(WORDS)))
    assert [word for _, word, _, _ in words] == WORDS
    assert all(frame == "10" for _, _, frame, _ in words)
    assert "words received: 4" in lines
    most = int(next(line for line in lines if line.startswith("most words in flight")).split()[-1])
    assert most >= least_in_flight


def test_swapped_bits_fail(tmp_path):
    # swap bits 0 and 1 between stages 3 and 4
    path = planted(str(tmp_path), "swapped", [("lat4_0 (.D(q3_0)", "lat4_0 (.D(q3_1)"),
                                              ("lat4_1 (.D(q3_1)", "lat4_1 (.D(q3_0)")])

    status, lines = simulate(str(tmp_path), design=path)
    assert verdict(lines).startswith("FAIL")
    assert status != 0

    # the words whose bits 0 and 1 differ arrive swapped, the others intact
    assert [word for _, word, _, _ in received(lines)] == ["0110", "1001", "0011", "1100"]
    assert any(line.startswith("error: word 0 ") for line in lines)
    assert any(line.startswith("error: word 1 ") for line in lines)


def test_wrong_acknowledge_times_out(tmp_path):
    # take the last C-element's acknowledge from ack_in without its inverter
    path = planted(str(tmp_path), "acknowledge", [("celem6 (.A(r6), .B(an6)", "celem6 (.A(r6), .B(ack_in)")])

    status, lines = simulate(str(tmp_path), design=path)
    assert verdict(lines).startswith("FAIL: timeout")
    assert status != 0
    assert received(lines) == []
