"""Zero-crossing count of the output clock against each .meas frequency of a run, and the
placement of each .meas window inside its code's segment."""

import argparse
import bisect
import math
import os
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import raw  # noqa: E402

WINDOWS = "crossings.txt"
WAVES = "crossings.raw"
CLOCK = "v(clk)"
SUPPLY = "v(vdd)"
PINS = ("v(trim0)", "v(trim1)", "v(trim2)", "v(trim3)")
# A window starts at the third rising edge of its code's segment, after two whole periods
# at the new code, as every bench measures.
SETTLING_RISES = 2
# A window edge is a crossing that .meas interpolated itself. A quarter of the clock's
# period takes that crossing in however the two interpolations round, and no neighbour.
EDGE_SHARE = 0.25


class CountError(RuntimeError):
    pass


@dataclass(frozen=True)
class Window:
    plot: int
    t_first: float
    t_last: float
    freq_mhz: float
    code: int


def read_windows(path):
    """The windows of the deck's window file, one a line: plot, t_first, t_last, freq_mhz
    and the code that the deck meant to measure."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CountError(f"cannot read {path}: {error.strerror}") from None
    windows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        parts = line.split()
        try:
            if len(parts) != 6 or parts[0] != "window":
                raise ValueError
            plot, t_first, t_last, freq, code = (int(parts[1]), *map(float, parts[2:5]),
                                                 float(parts[5]))
        except ValueError:
            raise CountError(f"{path}:{number}: cannot parse {line.strip()!r}") from None
        if plot < 1 or not all(map(math.isfinite, (t_first, t_last, freq))):
            raise CountError(f"{path}:{number}: bad values in {line.strip()!r}")
        if not (0 <= t_first < t_last) or freq <= 0:
            raise CountError(f"{path}:{number}: window {t_first:g} to {t_last:g} s "
                             f"at {freq:g} MHz is not a measured window")
        if code not in range(16):
            raise CountError(f"{path}:{number}: code {parts[5]} is not one of 0 to 15")
        windows.append(Window(plot, t_first, t_last, freq, int(code)))
    if not windows:
        raise CountError(f"{path}: no window")
    return windows


def crossings_through(time, values, level):
    """(time, rising) of each pass of values through level, interpolated between the
    points."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if (before < level) != (after < level):
            share = (level - before) / (after - before)
            found.append((time[index - 1] + share * (time[index] - time[index - 1]),
                          after >= level))
    return found


def rising_crossings(time, values, level):
    """Times at which values rise through level."""
    return [t for t, rising in crossings_through(time, values, level) if rising]


def segments(plot, level):
    """(start, end, code) of each stretch of the plot over which no trim pin crosses level.
    The first starts with the plot and the last ends at the stop."""
    time = plot.vector("time")
    pins = [plot.vector(name) for name in PINS]
    changes = sorted({t for pin in pins for t, _ in crossings_through(time, pin, level)})
    bounds = [time[0], *changes, time[-1]]
    found = []
    for start, end in zip(bounds, bounds[1:]):
        if end <= start:
            continue
        middle = (start + end) / 2
        index = min(bisect.bisect_right(time, middle) - 1, len(time) - 2)
        share = (middle - time[index]) / (time[index + 1] - time[index])
        code = 0
        for bit, pin in enumerate(pins):
            value = pin[index] + share * (pin[index + 1] - pin[index])
            code += (value >= level) << bit
        found.append((start, end, code))
    return found


def check_placement(window, stretches, crossings, edge):
    """Fail unless the window lies inside one segment of its own code and starts on the
    segment's rising edge number SETTLING_RISES + 1."""
    where = f"window {window.t_first:g} to {window.t_last:g} s of code {window.code}"
    holding = [s for s in stretches if s[0] <= window.t_first < s[1]]
    if not holding:
        raise CountError(f"{where} starts in no code's segment")
    start, end, code = holding[0]
    if code != window.code:
        raise CountError(f"{where} lies in the segment of code {code} ({start:g} to {end:g} s)")
    if window.t_last > end:
        raise CountError(f"{where} runs past the end of its segment at {end:g} s")
    before = [t for t in crossings if start < t < window.t_first - edge]
    if len(before) != SETTLING_RISES:
        raise CountError(f"{where} starts {len(before)} rising edges into its segment "
                         f"({start:g} s), not after the {SETTLING_RISES} that settle it")


@dataclass(frozen=True)
class Edges:
    start: float
    stop: float
    rises: list
    tolerance: float
    stretches: list


def edges(plot):
    """The clock's rising crossings of VDD/2 in the plot and the trim pins' segments."""
    time, clock = plot.vector("time"), plot.vector(CLOCK)
    supply = plot.vector(SUPPLY)
    if len(time) < 2:
        raise CountError(f"plot {plot.name!r} has {len(time)} points")
    level = statistics.median(supply) / 2
    rises = rising_crossings(time, clock, level)
    if len(rises) < 2:
        raise CountError(f"the clock rises through VDD/2 {len(rises)} times in the plot")
    spacing = statistics.median(b - a for a, b in zip(rises, rises[1:]))
    return Edges(time[0], time[-1], rises, EDGE_SHARE * spacing, segments(plot, level))


def count_error_pct(plot, window, found=None):
    """Absolute disagreement in % of the crossing count in the window with its .meas
    frequency, once the window's placement has been checked."""
    found = edges(plot) if found is None else found
    t_first, t_last = window.t_first, window.t_last
    if t_first < found.start or t_last > found.stop:
        raise CountError(f"window {t_first:g} to {t_last:g} s lies outside the plot "
                         f"({found.start:g} to {found.stop:g} s)")
    check_placement(window, found.stretches, found.rises, found.tolerance)
    edge = found.tolerance
    inside = [t for t in found.rises if t_first - edge <= t <= t_last + edge]
    if len(inside) < 2:
        raise CountError(f"{len(inside)} rising crossings in the window {t_first:g} to "
                         f"{t_last:g} s")
    counted_mhz = (len(inside) - 1) / (inside[-1] - inside[0]) * 1e-6
    return 100 * abs(counted_mhz - window.freq_mhz) / window.freq_mhz


def count_errors(folder):
    """count_error_pct of every window that the run in folder wrote, in order."""
    folder = Path(folder)
    windows = read_windows(folder / WINDOWS)
    try:
        plots = raw.read(folder / WAVES)
    except raw.RawError as error:
        raise CountError(str(error)) from None
    used = {window.plot for window in windows}
    if max(used) > len(plots):
        raise CountError(f"a window names plot {max(used)}, and {WAVES} has {len(plots)}")
    if len(used) != len(plots):
        raise CountError(f"{WAVES} has {len(plots)} plots, and windows name {len(used)}")
    try:
        found = {number: edges(plots[number - 1]) for number in sorted(used)}
        return [count_error_pct(plots[w.plot - 1], w, found[w.plot]) for w in windows]
    except raw.RawError as error:
        raise CountError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", type=Path,
                        help="the run's folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("crossings: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        errors = count_errors(folder)
    except CountError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    for value in errors:
        print(f"count_error_pct = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
