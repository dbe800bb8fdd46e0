"""Report of the Monte Carlo search and trim runs that `make mc` leaves under build/mc."""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

SAMPLE = re.compile(r"_sample_(\d+)$")
VALUE = re.compile(r"^(\w+) = (\S+)$")
TARGET = (19.0, 21.0)
STEP = (0.5, 8.0)
CENTRE = 8


class ReportError(RuntimeError):
    pass


def printed(log):
    """{name: [values]} of the 'name = number' lines of one run's log."""
    values = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = VALUE.match(line.strip())
        if match:
            try:
                values.setdefault(match.group(1), []).append(float(match.group(2)))
            except ValueError:
                raise ReportError(f"{log}: cannot parse {line.strip()!r}") from None
    return values


def samples(folder, bench):
    """{sample: printed values} of every mismatch run of bench."""
    runs = {}
    for log in sorted((Path(folder) / "spec" / bench).glob("*/run.log")):
        match = SAMPLE.search(log.parent.name)
        if match:
            runs[int(match.group(1))] = printed(log)
    if not runs:
        raise ReportError(f"no mismatch run of {bench} under {folder}/spec/{bench}")
    return runs


def one(values, name, sample, bench):
    found = values.get(name, [])
    if len(found) != 1:
        raise ReportError(f"{bench} sample {sample}: {len(found)} values of {name}")
    return found[0]


def spread(values):
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values) if len(values) > 1 else 0.0
    return mean, sigma, min(values), max(values)


def report(folder, expected):
    search, trim = samples(folder, "search"), samples(folder, "trim")
    lines = []
    for bench, runs in (("search", search), ("trim", trim)):
        if len(runs) != expected:
            raise ReportError(f"{bench}: {len(runs)} mismatch runs, expected {expected}")
    trimmed = {s: one(v, "freq_mhz", s, "search") for s, v in search.items()}
    codes = {s: int(one(v, "code", s, "search")) for s, v in search.items()}
    centre, steps = {}, {}
    for sample, values in trim.items():
        freqs, found = values.get("freq_mhz", []), values.get("step_pct", [])
        if len(freqs) != 16 or len(found) != 15:
            raise ReportError(f"trim sample {sample}: {len(freqs)} frequencies and "
                              f"{len(found)} steps")
        centre[sample] = freqs[CENTRE]
        steps[sample] = found
    if len(steps) < 2:
        raise ReportError(f"{len(steps)} sample; the spread of a step needs two at least")
    all_steps = [step for found in steps.values() for step in found]
    if not all(math.isfinite(x) for x in list(trimmed.values()) + all_steps):
        raise ReportError("a value is not finite")
    low, high = TARGET
    outside = sorted(s for s, f in trimmed.items() if not low <= f <= high)
    flat = sorted(s for s, found in steps.items() if min(found) < STEP[0])
    wide = sorted(s for s, found in steps.items() if max(found) > STEP[1])

    lines.append(f"{expected} mismatch samples at tt, 27 C and 3.3 V, on the schematic.")
    lines.append("")
    lines.append("| Figure | Mean | Sigma | Least | Greatest |")
    lines.append("|---|---|---|---|---|")
    for name, values, unit in (("Code 8 frequency, before trim", centre.values(), "MHz"),
                               ("Frequency after the search", trimmed.values(), "MHz"),
                               ("Trim step, all 15 of each sample", all_steps, "%")):
        mean, sigma, least, greatest = spread(list(values))
        lines.append(f"| {name} ({unit}) | {mean:.3f} | {sigma:.3f} | {least:.3f} | "
                     f"{greatest:.3f} |")
    lines.append("")
    histogram = {code: sum(1 for c in codes.values() if c == code) for code in range(16)}
    lines.append("| Code chosen | " + " | ".join(str(c) for c in range(16)) + " |")
    lines.append("|---" * 17 + "|")
    lines.append("| Samples | " + " | ".join(str(histogram[c]) for c in range(16)) + " |")
    lines.append("")
    lines.append("| Limit | Samples that miss |")
    lines.append("|---|---|")
    lines.append(f"| Frequency after the search, {low:g} to {high:g} MHz | "
                 f"{len(outside)} {_which(outside)}|")
    lines.append(f"| Every step at least {STEP[0]:g}% | {len(flat)} {_which(flat)}|")
    lines.append(f"| Every step at most {STEP[1]:g}% | {len(wide)} {_which(wide)}|")
    worst = sorted(range(15), key=lambda k: statistics.stdev(s[k] for s in steps.values()))
    lines.append("")
    lines.append(f"The step with the widest spread is code {worst[-1]} to {worst[-1] + 1}.")
    return "\n".join(lines) + "\n"


def _which(found):
    return f"(samples {', '.join(map(str, found[:10]))}{' and more' if len(found) > 10 else ''}) " \
        if found else ""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the --out folder of signoff sim")
    parser.add_argument("--samples", type=int, required=True, help="samples expected")
    parser.add_argument("--commit", required=True, help="the commit that the runs were made at")
    args = parser.parse_args(argv)
    try:
        text = report(args.folder, args.samples)
    except (ReportError, OSError) as error:
        print(f"mc_report: {error}", file=sys.stderr)
        return 1
    print(f"# Monte Carlo of the search and trim benches\n\nWritten by benches/mc_report.py "
          f"from `make mc` at commit {args.commit}.\n\n{text}", end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
