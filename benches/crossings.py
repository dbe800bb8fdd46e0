"""Zero-crossing count of the output clock against each .meas frequency of a run."""

import argparse
import math
import os
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import raw  # noqa: E402

WINDOWS = "crossings.txt"
WAVES = "crossings.raw"
CLOCK = "v(clk)"
SUPPLY = "v(vdd)"
# A window edge is a crossing that .meas interpolated itself. A quarter of the clock's
# period takes that crossing in however the two interpolations round, and no neighbour.
EDGE_SHARE = 0.25


class CountError(RuntimeError):
    pass


def read_windows(path):
    """(plot, t_first, t_last, freq_mhz) for each line of the deck's window file."""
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
            if len(parts) != 5 or parts[0] != "window":
                raise ValueError
            plot, t_first, t_last, freq = int(parts[1]), *map(float, parts[2:])
        except ValueError:
            raise CountError(f"{path}:{number}: cannot parse {line.strip()!r}") from None
        if plot < 1 or not all(map(math.isfinite, (t_first, t_last, freq))):
            raise CountError(f"{path}:{number}: bad values in {line.strip()!r}")
        if not (0 <= t_first < t_last) or freq <= 0:
            raise CountError(f"{path}:{number}: window {t_first:g} to {t_last:g} s "
                             f"at {freq:g} MHz is not a measured window")
        windows.append((plot, t_first, t_last, freq))
    if not windows:
        raise CountError(f"{path}: no window")
    return windows


def rising_crossings(time, values, level):
    """Times at which values rise through level, interpolated between the points."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if before < level <= after:
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def count_error_pct(plot, t_first, t_last, freq_mhz):
    """Absolute disagreement in % of the crossing count in the window with freq_mhz."""
    time, clock = plot.vector("time"), plot.vector(CLOCK)
    supply = plot.vector(SUPPLY)
    if len(time) < 2:
        raise CountError(f"plot {plot.name!r} has {len(time)} points")
    if t_first < time[0] or t_last > time[-1]:
        raise CountError(f"window {t_first:g} to {t_last:g} s lies outside the plot "
                         f"({time[0]:g} to {time[-1]:g} s)")
    crossings = rising_crossings(time, clock, statistics.median(supply) / 2)
    if len(crossings) < 2:
        raise CountError(f"the clock rises through VDD/2 {len(crossings)} times in the plot")
    spacing = statistics.median(b - a for a, b in zip(crossings, crossings[1:]))
    edge = EDGE_SHARE * spacing
    inside = [t for t in crossings if t_first - edge <= t <= t_last + edge]
    if len(inside) < 2:
        raise CountError(f"{len(inside)} rising crossings in the window {t_first:g} to "
                         f"{t_last:g} s")
    counted_mhz = (len(inside) - 1) / (inside[-1] - inside[0]) * 1e-6
    return 100 * abs(counted_mhz - freq_mhz) / freq_mhz


def count_errors(folder):
    """count_error_pct of every window that the run in folder wrote, in order."""
    folder = Path(folder)
    windows = read_windows(folder / WINDOWS)
    try:
        plots = raw.read(folder / WAVES)
    except raw.RawError as error:
        raise CountError(str(error)) from None
    used = {plot for plot, *_ in windows}
    if max(used) > len(plots):
        raise CountError(f"a window names plot {max(used)}, and {WAVES} has {len(plots)}")
    if len(used) != len(plots):
        raise CountError(f"{WAVES} has {len(plots)} plots, and windows name {len(used)}")
    try:
        return [count_error_pct(plots[plot - 1], *window) for plot, *window in windows]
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
