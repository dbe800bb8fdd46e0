"""Output frequency of the transistor divider against an XSPICE divide-by-two of the same ring."""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import batch

ROOT = Path(__file__).resolve().parents[1]
DECK = Path(__file__).with_name("divider_reference.sp")
NETLIST = ROOT / "build" / "spice" / "ring_oscillator.spice"
RUNS = ROOT / "build" / "divider_reference"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
CODES = (0, 8, 15)
PARALLEL = 2
TIMEOUT = 300

# the project's count rows use 0.5%
AGREEMENT_PCT = 0.5
HALVING_PCT = 0.5
# The deck prints agreement_pct to eight digits. A larger difference from the value
# recomputed here means that its formula or its print is wrong.
PRINTED_SLACK_PCT = 1e-4

NAMES = ("clk_mhz", "reference_mhz", "ring_mhz", "agreement_pct")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)$")
ANALYSIS = re.compile(r"^Doing analysis at TEMP = (\S+)")
ERROR = re.compile(r"\berror\b", re.IGNORECASE)


class DividerError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    corner: str = "tt"
    celsius: float = 27.0
    vdd: float = 3.3
    code: int = 8

    @property
    def name(self):
        return f"{self.corner}_{self.celsius:g}c_{self.vdd:g}v_code{self.code}"


def _replace(text, pattern, line, what):
    text, count = re.subn(pattern, lambda _: line, text, flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise DividerError(f"{DECK.name}: expected one {what} line, found {count}")
    return text


def deck(point, netlist, template=None):
    """The reference deck for one point, with the netlist included by its absolute path."""
    if point.code not in range(16):
        raise DividerError(f"code {point.code} is not a 4-bit trim code")
    text = DECK.read_text() if template is None else template
    text = _replace(text, r"^\.lib[ \t]+\S*sky130\.lib\.spice[ \t]+\w+[ \t]*$",
                    rf".lib $PDK_ROOT/{MODELS} {point.corner}", "corner .lib")
    text = _replace(text, r"^\.include[ \t]+\S*ring_oscillator\.spice[ \t]*$",
                    f".include {Path(netlist).resolve()}", "netlist .include")
    for name, value in (("vdd", f"{point.vdd:g}"), ("celsius", f"{point.celsius:g}"),
                        ("code", str(point.code))):
        text = _replace(text, rf"^\.param[ \t]+{name}[ \t]*=.*$", f".param {name}={value}",
                        f".param {name}")
    return text


def parse(log, celsius):
    """The four printed values. Any error line, a missing, repeated or unreadable value,
    or an analysis at another temperature raises DividerError."""
    lines = log.splitlines()
    errors = [line.strip() for line in lines if ERROR.search(line)]
    if errors:
        raise DividerError("ngspice reported: " + "; ".join(errors[:5]))
    temperatures = []
    for line in lines:
        found = ANALYSIS.match(line)
        if found:
            try:
                temperature = float(found.group(1))
                if not math.isfinite(temperature):
                    raise ValueError
            except ValueError:
                raise DividerError(f"cannot parse: {line!r}") from None
            temperatures.append(temperature)
    if not temperatures:
        raise DividerError("ngspice ran no analysis")
    if any(abs(t - celsius) > 1e-6 for t in temperatures):
        raise DividerError(f"ngspice ran at TEMP = {sorted(set(temperatures))}, "
                           f"expected {celsius:g}")
    values = {}
    for line in lines:
        head = line.split("=", 1)[0].strip()
        if head not in NAMES:
            continue
        found = VALUE.match(line.strip())
        if not found or not re.fullmatch(NUMBER, found.group(2)):
            raise DividerError(f"cannot parse: {line!r}")
        if head in values:
            raise DividerError(f"{head} printed twice")
        value = float(found.group(2))
        if not math.isfinite(value) or value < 0 or (value == 0 and head != "agreement_pct"):
            raise DividerError(f"{head} is {value}")
        values[head] = value
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise DividerError(f"no value for {', '.join(missing)}")
    return values


def deviations(values):
    """Agreement of the two dividers and departure of the reference from half the ring, in %."""
    clk, reference, ring = values["clk_mhz"], values["reference_mhz"], values["ring_mhz"]
    return 100 * abs(clk / reference - 1), 100 * abs(2 * reference / ring - 1)


def judge(values):
    """The misses of one point, as sentences; empty when the two dividers agree."""
    clk, reference, ring = values["clk_mhz"], values["reference_mhz"], values["ring_mhz"]
    agreement, halving = deviations(values)
    misses = []
    if not abs(values["agreement_pct"] - agreement) <= PRINTED_SLACK_PCT:
        misses.append(f"agreement_pct printed as {values['agreement_pct']:.6g} is "
                      f"{agreement:.6g} from clk_mhz and reference_mhz")
    if not agreement <= AGREEMENT_PCT:
        misses.append(f"clk_mhz {clk:.5g} and reference_mhz {reference:.5g} differ by "
                      f"{agreement:.3g}%, over {AGREEMENT_PCT:g}%")
    if not halving <= HALVING_PCT:
        misses.append(f"reference_mhz {reference:.5g} is not half of ring_mhz {ring:.5g}, "
                      f"off by {halving:.3g}%, over {HALVING_PCT:g}%")
    return misses


def simulate(point, netlist, runs=RUNS):
    """Runs one point in its own folder and returns its parsed values."""
    folder = Path(runs) / point.name
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "divider_reference.sp").write_text(deck(point, netlist))
        log = batch.run(folder, "divider_reference.sp", TIMEOUT)
        return parse(log.read_text(errors="replace"), point.celsius)
    except (batch.NgspiceError, DividerError, OSError) as error:
        raise DividerError(f"{point.name}: {error}") from None


def report(results, failures):
    lines = [f"{'point':<22}{'clk (MHz)':>11}{'reference (MHz)':>17}{'ring (MHz)':>12}"
             f"{'agreement (%)':>15}{'half ring (%)':>15}"]
    for point, values in results:
        halving = deviations(values)[1]
        lines.append(f"{point.name:<22}{values['clk_mhz']:>11.4f}{values['reference_mhz']:>17.4f}"
                     f"{values['ring_mhz']:>12.4f}{values['agreement_pct']:>15.4f}{halving:>15.4f}")
    misses = [f"{point.name}: {text}" for point, values in results for text in judge(values)]
    misses += [str(error) for error in failures]
    lines += [f"miss: {text}" for text in misses]
    return "\n".join(lines) + "\n", misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temperature", type=float, default=27.0, help="C")
    parser.add_argument("--vdd", type=float, default=3.3, help="V")
    parser.add_argument("--code", type=int, nargs="+", default=list(CODES))
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--folder", type=Path, default=RUNS, help="folder of the runs")
    args = parser.parse_args(argv)
    points = [Point(args.corner, args.temperature, args.vdd, code) for code in args.code]
    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise DividerError("PDK_ROOT is not set")
        if not (Path(pdk_root) / MODELS).is_file():
            raise DividerError(f"no {MODELS} under PDK_ROOT={pdk_root}")
        if not args.netlist.is_file():
            raise DividerError(f"{args.netlist}: no such netlist; "
                               "run python3 -m oscillator.schematic --out build first")
        for point in points:
            deck(point, args.netlist)
    except (DividerError, OSError) as error:
        print(f"divider_reference: {error}", file=sys.stderr)
        return 1
    results, failures = [], []
    with ThreadPoolExecutor(PARALLEL) as pool:
        runs = [pool.submit(simulate, point, args.netlist, args.folder) for point in points]
        for point, run in zip(points, runs):
            try:
                results.append((point, run.result()))
            except DividerError as error:
                failures.append(error)
    text, misses = report(results, failures)
    print(text, end="")
    if misses:
        print(f"divider_reference: {len(misses)} misses", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
