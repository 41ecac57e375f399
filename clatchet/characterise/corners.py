# Corners of the specification

import os
import tomllib

LIMITS = os.path.join("signoff", "clatchet.limits.toml")

# MOS sections of the kit's cornerMOSlv.lib for each process letter pair
MOS_SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}


class CornerError(ValueError):
    pass


class Corner:
    def __init__(self, name, process, vdd, temperature):
        self.name = name
        self.process = process
        self.vdd = vdd
        self.temperature = temperature

    @property
    def section(self):
        return MOS_SECTIONS[self.process]

    def __repr__(self):
        return f"Corner({self.name!r}, {self.process!r}, {self.vdd}, {self.temperature})"


def read(path=LIMITS):
    """Every [[corner]] of the limits file, in its order."""
    if not os.path.isfile(path):
        raise CornerError(f"the limits file {path} is missing")
    with open(path, "rb") as handle:
        try:
            limits = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise CornerError(f"{path}: {error}")
    entries = limits.get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise CornerError(f"{path}: corner must be an array of tables ([[corner]])")
    corners = []
    for entry in entries:
        name = entry.get("name")
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise CornerError(f"{path}: corner {name or '(unnamed)'} has no {', '.join(missing)}")
        if entry["process"] not in MOS_SECTIONS:
            raise CornerError(f"{path}: corner {name} has the unknown process {entry['process']!r}")
        for key in ("vdd", "temp"):
            if isinstance(entry[key], bool) or not isinstance(entry[key], (int, float)):
                raise CornerError(f"{path}: corner {name} has the {key} {entry[key]!r}, which is no number")
        corners.append(Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"])))
    if not corners:
        raise CornerError(f"{path} defines no corner")
    return corners


def select(names, path=LIMITS):
    """The named corners, or every corner when no name is given."""
    corners = read(path)
    if not names:
        return corners
    known = {corner.name: corner for corner in corners}
    for name in names:
        if name not in known:
            raise CornerError(f"the corner {name} is not defined in {path}; it defines "
                              f"{', '.join(known)}")
    return [known[name] for name in names]
