# Waveform measures

import math
from dataclasses import dataclass
from pathlib import Path

DELAY_SHARE = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
START_MARGIN = 0.1          # of VDD, from the rail the output leaves
END_MARGIN = 0.01           # of VDD, from the rail the output settles on


class MeasureError(ValueError):
    pass


def fail(message):
    raise MeasureError(message)


@dataclass(frozen=True)
class Waveform:
    time: tuple
    columns: dict           # vector name -> tuple of values

    def column(self, name):
        try:
            return self.columns[name]
        except KeyError:
            fail(f"no vector {name} in the waveform ({' '.join(self.columns)})")


@dataclass(frozen=True)
class Point:
    delay: float
    slew: float
    energy: float


def read_wrdata(path, names, vectors):
    """Waveform written by wrdata with wr_singlescale and wr_vecnames: a header naming the
    vectors, then rows of numbers. The columns are returned under names."""
    path = Path(path)
    if not path.is_file():
        fail(f"{path}: waveform missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        fail(f"{path}: fewer than two samples")

    # check the header names the vectors asked for
    header = [word.lower() for word in lines[0]]
    expected = ["time"] + [vector.lower() for vector in vectors]
    if header != expected:
        fail(f"{path}: header {' '.join(lines[0])}, expected {' '.join(expected)}")

    # read every row, all finite, with time rising
    rows = []
    for number, words in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in words]
        except ValueError:
            fail(f"{path}: line {number} is not numbers: {' '.join(words)}")
        if len(row) != len(expected) or not all(math.isfinite(value) for value in row):
            fail(f"{path}: line {number} does not hold {len(expected)} finite numbers")
        if rows and row[0] <= rows[-1][0]:
            fail(f"{path}: time does not rise at line {number}")
        rows.append(row)

    columns = list(zip(*rows))
    return Waveform(columns[0], {name: column for name, column in zip(names, columns[1:])})


def crossings(time, values, level, edge):
    """Times at which values pass level upwards (rise) or downwards (fall), by linear interpolation."""
    if edge not in ("rise", "fall"):
        fail(f"unknown edge {edge!r}")
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        passed = before < level <= after if edge == "rise" else before > level >= after
        if passed:
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


# A glitch can cross a level and return before the edge proper, so the
# output is timed at its last crossing in the edge's direction.
def last_crossing(time, values, level, edge, what):
    found = crossings(time, values, level, edge)
    if not found:
        fail(f"{what} never {'rises' if edge == 'rise' else 'falls'} through {level:.4g} V")
    return found[-1]


def integral(time, values):
    return sum((time[index] - time[index - 1]) * (values[index] + values[index - 1]) / 2
               for index in range(1, len(time)))


def check_leakage(leakage, what):
    """The supply currents of the settled states before and after the edge, which must be
    finite and drawn from the supply."""
    try:
        before, after = leakage
    except (TypeError, ValueError):
        fail(f"{what}: leakage is not a pair of currents: {leakage!r}")
    for label, current in (("before", before), ("after", after)):
        if not isinstance(current, (int, float)) or not math.isfinite(current) or current < 0:
            fail(f"{what}: leakage {label} the edge is {current!r}, not a current drawn from the supply")
    return before, after


# The supply current of one sample can ring far above the leakage, so the
# leakage comes from the settled states on either side of the edge, each
# solved by an operating point of its own.
def leakage_energy(time, input_time, vdd, leakage, what):
    before, after = check_leakage(leakage, what)
    return vdd * (before * (input_time - time[0]) + after * (time[-1] - input_time))


def measure_point(wave, vdd, input_edge, output_edge, leakage, what):
    """Delay, slew and internal energy of one edge on wave, with vectors in, out, supply (the
    current of the VDD source, negative while it delivers) and load (the current into the load
    capacitor). leakage is the current that the settled states before and after the edge draw
    from the supply."""
    time = wave.time
    signal_in, signal_out, supply = wave.column("in"), wave.column("out"), wave.column("supply")

    # check the output leaves one rail and settles on the other
    first, last = (0.0, vdd) if output_edge == "rise" else (vdd, 0.0)
    if abs(signal_out[0] - first) > START_MARGIN * vdd:
        fail(f"{what}: output starts at {signal_out[0]:.4g} V, not near {first:g} V")
    if abs(signal_out[-1] - last) > END_MARGIN * vdd:
        fail(f"{what}: output ends at {signal_out[-1]:.4g} V, not within {END_MARGIN:.0%} of VDD "
             f"from {last:g} V")

    # time the edges
    input_time = last_crossing(time, signal_in, DELAY_SHARE * vdd, input_edge, f"{what}: input")
    output_time = last_crossing(time, signal_out, DELAY_SHARE * vdd, output_edge, f"{what}: output")
    low = last_crossing(time, signal_out, SLEW_LOW * vdd, output_edge, f"{what}: output")
    high = last_crossing(time, signal_out, SLEW_HIGH * vdd, output_edge, f"{what}: output")
    slew = high - low if output_edge == "rise" else low - high
    if slew <= 0:
        fail(f"{what}: output passes {SLEW_HIGH:.0%} and {SLEW_LOW:.0%} of VDD in the wrong order")

    # Take the charge that a rising output leaves on the load from the load's
    # own current. It is most of the supply's charge on a large load, and
    # integrated over the same samples its error cancels, where C VDD^2 would
    # leave that error in the internal energy.
    delivered = -vdd * integral(time, supply)
    stored = vdd * integral(time, wave.column("load")) if output_edge == "rise" else 0.0
    return Point(output_time - input_time, slew,
                 delivered - leakage_energy(time, input_time, vdd, leakage, what) - stored)


def quiet_energy(wave, vdd, input_edge, leakage, what, floating=False):
    """Energy from VDD, less leakage, while an input moves and the output holds its level.

    A floating output, one that is off after the edge, is only checked at the start, because
    charge shared with the cell's inner nodes moves it."""
    time = wave.time
    signal_in, signal_out, supply = wave.column("in"), wave.column("out"), wave.column("supply")

    # check the output holds a rail
    level = signal_out[0]
    rail = 0.0 if level < vdd / 2 else vdd
    if abs(level - rail) > START_MARGIN * vdd:
        fail(f"{what}: output starts at {level:.4g} V, not near a rail")
    if not floating and abs(signal_out[-1] - rail) > END_MARGIN * vdd:
        fail(f"{what}: output ends at {signal_out[-1]:.4g} V, not back at {rail:g} V")

    # take the energy from VDD, less the leakage before and after the input edge
    input_time = last_crossing(time, signal_in, DELAY_SHARE * vdd, input_edge, f"{what}: input")
    delivered = -vdd * integral(time, supply)
    return delivered - leakage_energy(time, input_time, vdd, leakage, what)


# A driver against the pull rests far from its rail, so the output passes
# any voltage threshold while the driver still delivers most of its
# current. The disable ends on the current instead.
DISABLE_SHARE = 0.1


@dataclass(frozen=True)
class Disable:
    delay: float
    slew: float             # the current's fall between the slew thresholds


def disable_delay(wave, vdd, input_edge, settled, what):
    """Disable of a held output on wave, with vectors in and held (the current of the source that
    holds the output), settled being that current before the edge. The delay runs from the input's
    50 % point to the last moment the current falls through DISABLE_SHARE of settled, and the slew
    from its fall through SLEW_HIGH to its fall through SLEW_LOW of settled."""
    if isinstance(settled, bool) or not isinstance(settled, (int, float)) or not math.isfinite(settled) \
            or settled == 0:
        fail(f"{what}: the settled current {settled!r} is no driver current")
    time = wave.time
    share = [current / settled for current in wave.column("held")]

    # check the driver delivers its settled current at the start and lets go by the end
    if abs(share[0] - 1) > START_MARGIN:
        fail(f"{what}: the holding current starts at {share[0]:.3g} of its settled value")
    if abs(share[-1]) >= DISABLE_SHARE:
        fail(f"{what}: the holding current never falls to {DISABLE_SHARE:.0%} of its settled value "
             f"({share[-1]:.3g} of it at the end)")

    # time the input and the current's fall
    input_time = last_crossing(time, wave.column("in"), DELAY_SHARE * vdd, input_edge, f"{what}: input")
    end = last_crossing(time, share, DISABLE_SHARE, "fall", f"{what}: holding current")
    high = last_crossing(time, share, SLEW_HIGH, "fall", f"{what}: holding current")
    low = last_crossing(time, share, SLEW_LOW, "fall", f"{what}: holding current")
    if low <= high:
        fail(f"{what}: the holding current passes {SLEW_HIGH:.0%} and {SLEW_LOW:.0%} of its settled value "
             f"in the wrong order")
    return Disable(end - input_time, low - high)
