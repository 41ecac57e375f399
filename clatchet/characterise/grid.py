# Characterisation grid and thresholds

# Liberty thresholds, as the kit's own libraries give them
DELAY_THRESHOLD = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# Input slews (20 % to 80 %) in ns, the kit's own seven index points
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)

# Loads of a one-drive output in pF, the kit's own seven index points; the kit
# scales all but the first point with the drive, and so do these
FIRST_LOAD = 0.001
LOADS_PER_DRIVE = (0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# Largest time step in ns. The kit's PSP models run at this cap through an
# edge, so it sets the delay error. Halving it moves no delay or slew of the
# two fastest input slews by more than 0.2 ps, which a test keeps.
STEP = 0.001

# Time before the first edge, and time after each input ramp for the output to
# settle, in ns
LEAD = 0.5
SETTLE = 10.0

# Leakage is read this long before an edge starts, clear of the current that
# the next ramp draws at its first step
QUIET = 0.25

# Grid point (input slew, load) of the pin capacitance and of the Verilog
# specify delays, as indices into the tables
CAPACITANCE_POINT = (3, 0)
SPECIFY_POINT = (3, 3)


class GridError(ValueError):
    pass


def loads(drive):
    """The load index of an output of the given drive, in pF."""
    return (FIRST_LOAD,) + tuple(round(load * drive, 6) for load in LOADS_PER_DRIVE)


def ramp(slew):
    """Time of the whole straight input ramp, 0 % to 100 %, for a 20 % to 80 % slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def window(slew):
    """Time from the start of one input edge to the start of the next, in ns."""
    return ramp(slew) + SETTLE


def whole_steps(time, step=STEP):
    """A time in ns as a count of time steps, which must be whole.

    A source corner half a step off the steps that ngspice walks along can
    stop the run with "timestep too small" at that corner. The kit's index
    slews give ramps of whole picoseconds.
    """
    count = round(time / step)
    if abs(count * step - time) > step * 1e-6:
        raise GridError(f"{time:.6g} ns is not a whole number of {step:g} ns time steps")
    return count


def on_steps(slew, step=STEP):
    """The input slew nearest the given one whose ramp is a whole number of time steps."""
    return round(ramp(slew) / step) * step * (SLEW_HIGH - SLEW_LOW)


# Constraints of sequential cells

# Slews of the constraint tables, for the data pin and the clock alike: the
# first, a middle and the last point of the delay index. The kit's 0.51636 ns
# gives a ramp of 860.6 ps, off the 1 ps steps, so it is not used.
CONSTRAINT_SLEWS = (SLEWS[0], SLEWS[4], SLEWS[6])

# Load on the output while a constraint is found, as an index into the loads
CONSTRAINT_LOAD = 1

# A step passes when, this long after the last input ramp ends, the output and
# every storage node are within BAND of the rail they must hold, and the
# output's delay is at most PUSH_OUT above its delay with the data edge far away
JUDGE_AFTER = 2.0
BAND = 0.1
PUSH_OUT = 0.1

# Bisection steps; each search runs over 4096 units of two time steps, setup
# and hold from CONSTRAINT_LOW up, pulse widths from none up
BISECTION_STEPS = 12
CONSTRAINT_LOW = -4.096

# Inputs that only set up a state move with the fastest slew of the index,
# and the next edge follows this long after
PREPARE_SLEW = SLEWS[0]
PREPARE_TIME = 1.0
