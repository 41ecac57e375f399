# Running ngspice and reading its results

import os
import re
import shutil
import subprocess
import threading

KIT = "ihp-sg13g2"
NUMBER = re.compile(r"^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$")
RESULT = re.compile(r"^clatchet\b(.*)$")
ANALYSIS = re.compile(r"^Doing analysis at TEMP = ([-+0-9.eE]+) and TNOM", re.MULTILINE)
FAULT = re.compile(r"\berror\b|\bfatal\b|\bfailed\b|abort|interrupted|timestep too small|singular matrix|"
                   r"no such|not found|could not", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    folder = os.path.join(root, KIT)
    if not os.path.isdir(folder):
        raise SimulationError(f"the kit folder {folder} is missing")
    return folder


def kit_files():
    """The kit's .spiceinit and the model files that every deck loads."""
    models = os.path.join(kit_folder(), "libs.tech", "ngspice", "models")
    files = [os.path.join(kit_folder(), "libs.tech", "ngspice", ".spiceinit"),
             os.path.join(models, "cornerMOSlv.lib"),
             os.path.join(models, "sg13g2_moslv_mod.lib"),
             os.path.join(models, "sg13g2_moslv_parm.lib"),
             os.path.join(kit_folder(), "libs.tech", "ngspice", "osdi", "psp103.osdi")]
    for path in files:
        if not os.path.isfile(path):
            raise SimulationError(f"the kit file {path} is missing")
    return files


def write(deck, text):
    """Write a deck into its own folder beside a copy of the kit's .spiceinit."""
    folder = os.path.dirname(deck)
    os.makedirs(folder, exist_ok=True)
    shutil.copyfile(kit_files()[0], os.path.join(folder, ".spiceinit"))
    with open(deck, "w") as handle:
        handle.write(text)


class Processes:
    """The ngspice runs under way, so that a failed run can end them all."""

    def __init__(self):
        self.lock = threading.Lock()
        self.running = set()
        self.stopped = False

    def start(self, command, **options):
        with self.lock:
            if self.stopped:
                return None
            process = subprocess.Popen(command, **options)
            self.running.add(process)
            return process

    def finish(self, process):
        with self.lock:
            self.running.discard(process)

    def stop(self):
        with self.lock:
            self.stopped = True
            running = list(self.running)
        for process in running:
            process.kill()
        for process in running:
            process.wait()


def run(deck, processes=None):
    """Run one deck in its folder and keep the output beside it as a .log."""
    folder, base = os.path.split(deck)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    processes = processes or Processes()
    try:
        process = processes.start(["ngspice", "-b", base], cwd=folder, env=environment,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise SimulationError(f"{deck}: ngspice is not on the PATH")
    if process is None:
        raise SimulationError(f"{deck}: not run, since another deck failed")
    try:
        output, _ = process.communicate()
    finally:
        processes.finish(process)
    with open(os.path.splitext(deck)[0] + ".log", "w") as handle:
        handle.write(output)
    if process.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exits with {process.returncode}")
    return output


def read(text, names, deck, temperature):
    """The named results of a deck's output; any fault, gap, stray result or other temperature stops the run."""
    for line in text.splitlines():
        if FAULT.search(line):
            raise SimulationError(f"{deck}: ngspice reports: {line.strip()}")
    temperatures = {float(match) for match in ANALYSIS.findall(text)}
    if temperatures != {float(temperature)}:
        raise SimulationError(f"{deck}: ngspice ran at {sorted(temperatures) or 'no stated temperature'}, "
                              f"not {temperature:g} C")
    values = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            continue
        words = match.group(1).split()
        if len(words) != 2 or not NUMBER.match(words[1]):
            raise SimulationError(f"{deck}: garbled result line {line.strip()!r}")
        if words[0] not in names:
            raise SimulationError(f"{deck}: unexpected result {words[0]}")
        if words[0] in values:
            raise SimulationError(f"{deck}: {words[0]} is given twice")
        values[words[0]] = float(words[1])
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"{deck}: missing results {', '.join(missing[:4])}"
                              + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    return values
