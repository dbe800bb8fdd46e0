"""Trim table of ring_oscillator: the best code of every declared corner, from the search bench."""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "oscillator" / "trim_table.spice"
CELL = "ring_oscillator"
BENCH = "search"
VDD = 3.3
CELSIUS = 27
CODES = range(16)
# A search of one corner takes about 20 s. A run that has not ended in this many
# seconds has hung.
TIMEOUT = 3600

FUNCTION = "trim_table_code"
ENTRY = re.compile(r"id == (\d+) \? (\d+) : ")
LINE = re.compile(rf"^\.func {FUNCTION}\(id\) \{{((?:id == \d+ \? \d+ : )*)-1\}}$")
VALUE = re.compile(r"^(code|freq_mhz) = (\S+)$")
CORNER_ID = re.compile(r"^\.param corner_id=(\S+)$", re.MULTILINE)


class TableError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    identity: int
    process: str
    res: str
    cap: str
    config: str


def _load(path, seen=()):
    """A configuration with its included files, as a list of tables, outermost first."""
    path = Path(path)
    if path in seen:
        raise TableError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}") from None
    tables = [data]
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        tables += _load(ROOT / name if not Path(name).is_absolute() else name, seen + (path,))
    return tables


def declared_corners(configs):
    """Every corner of the configurations that hold ring_oscillator, by corner_id, each
    with the first configuration that also has the search bench."""
    corners, searchable = {}, {}
    for config in configs:
        tables = _load(config)
        cells = [name for table in tables for name in table.get("library", {}).get("cells", [])]
        if CELL not in cells:
            continue
        has_bench = any(bench.get("name") == BENCH for table in tables
                        for bench in table.get("bench", []))
        where = str(Path(config).relative_to(ROOT)) if Path(config).is_relative_to(ROOT) \
            else str(config)
        for table in tables:
            for entry in table.get("corner", []):
                name = entry.get("name", "?")
                identity = entry.get("params", {}).get("corner_id")
                if not isinstance(identity, int) or isinstance(identity, bool) or identity < 0:
                    raise TableError(f"{where}: corner {name} has no corner_id that is a "
                                     "whole number")
                corner = Corner(name, identity, entry.get("process", ""),
                                entry.get("res", "typical"), entry.get("cap", "typical"), where)
                known = corners.setdefault(identity, corner)
                if (known.name, known.process, known.res, known.cap) != \
                        (corner.name, corner.process, corner.res, corner.cap):
                    raise TableError(f"corner_id {identity} is {known.name} in {known.config} "
                                     f"and {name} in {where}")
                if has_bench:
                    searchable.setdefault(identity, corner)
    names = {}
    for corner in corners.values():
        if names.setdefault(corner.name, corner.identity) != corner.identity:
            raise TableError(f"corner {corner.name} has corner_id {names[corner.name]} "
                             f"and {corner.identity}")
    if not corners:
        raise TableError(f"no configuration holds {CELL}")
    for identity, corner in corners.items():
        if identity not in searchable:
            raise TableError(f"corner {corner.name} of {corner.config} is in no configuration "
                             f"with the {BENCH} bench")
    return dict(sorted(searchable.items()))


def write(rows, corners):
    """The table's text from {corner_id: code}."""
    missing = sorted(set(corners) - set(rows))
    if missing:
        raise TableError(f"no code for corner_id {', '.join(map(str, missing))}")
    for identity, code in rows.items():
        if code not in CODES:
            raise TableError(f"code {code} of corner_id {identity} is not a 4-bit code")
    lines = ["* Trim table of ring_oscillator. Written by python3 -m oscillator.trim_table; "
             "do not edit.",
             f"* Best code of each corner at {CELSIUS} C and {VDD} V, from the search bench "
             "on the schematic.",
             "* corner_id  corner    code"]
    lines += [f"* {identity:>9}  {corners[identity].name:<8}  {rows[identity]:>4}"
              for identity in sorted(rows)]
    choices = "".join(f"id == {identity} ? {rows[identity]} : " for identity in sorted(rows))
    lines.append(f".func {FUNCTION}(id) {{{choices}-1}}")
    return "\n".join(lines) + "\n"


def read(path=TABLE):
    """{corner_id: code} from the table's .func line, which is what the benches use."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    found = [line for line in text.splitlines() if line.startswith(".func")]
    if len(found) != 1:
        raise TableError(f"{path}: expected one .func line, found {len(found)}")
    match = LINE.match(found[0])
    if not match:
        raise TableError(f"{path}: cannot parse {found[0]!r}")
    rows = {}
    for identity, code in ENTRY.findall(match.group(1)):
        if int(identity) in rows:
            raise TableError(f"{path}: corner_id {identity} appears twice")
        if int(code) not in CODES:
            raise TableError(f"{path}: code {code} of corner_id {identity} is not a 4-bit code")
        rows[int(identity)] = int(code)
    if not rows:
        raise TableError(f"{path}: no row")
    return rows


def code_of(rows, identity):
    """The code of one corner; a corner without a row fails, as it does in the benches."""
    if identity not in rows:
        raise TableError(f"corner_id {identity} has no row in the trim table")
    return rows[identity]


def parse_run(folder):
    """(corner_id, code, freq_mhz) of one search run left by signoff sim."""
    folder = Path(folder)
    try:
        deck = (folder / "run.sp").read_text()
        log = (folder / "run.log").read_text(errors="replace")
    except OSError as error:
        raise TableError(f"{folder}: {error.strerror}: {error.filename}") from None
    identities = CORNER_ID.findall(deck)
    if not identities or len(set(identities)) != 1:
        raise TableError(f"{folder}/run.sp: expected one corner_id, found {identities}")
    values = {}
    for line in log.splitlines():
        match = VALUE.match(line.strip())
        if match:
            if match.group(1) in values:
                raise TableError(f"{folder}/run.log: {match.group(1)} printed twice")
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise TableError(f"{folder}/run.log: cannot parse {line.strip()!r}") from None
    if set(values) != {"code", "freq_mhz"}:
        raise TableError(f"{folder}/run.log: no code and freq_mhz from the search")
    if not all(math.isfinite(value) for value in values.values()):
        raise TableError(f"{folder}/run.log: code or freq_mhz is not finite")
    code = values["code"]
    if code != int(code) or int(code) not in CODES:
        raise TableError(f"{folder}/run.log: code {code:g} is not a 4-bit code")
    try:
        identity = float(identities[0])
    except ValueError:
        raise TableError(f"{folder}/run.sp: corner_id {identities[0]!r}") from None
    return int(identity), int(code), values["freq_mhz"]


def search(corners, folder, cores):
    """Runs the search bench at each corner's nominal point and returns {corner_id: run}."""
    results = {}
    by_config = {}
    for corner in corners.values():
        by_config.setdefault(corner.config, []).append(corner)
    for config, group in by_config.items():
        out = Path(folder) / Path(config).stem
        command = ["signoff", "sim", config, BENCH, "--schematic", "--samples", "0",
                   "--corner", ",".join(corner.name for corner in group),
                   "--at", f"vdd={VDD}", "--at", f"temp={CELSIUS}",
                   "-j", str(cores), "--out", str(out)]
        try:
            done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                  timeout=TIMEOUT)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise TableError(f"{' '.join(command)}: {error}") from None
        if done.returncode != 0:
            raise TableError(f"{' '.join(command)} exited with {done.returncode}:\n"
                             f"{done.stdout[-2000:]}{done.stderr[-2000:]}")
        found = collect(out, {corner.identity for corner in group})
        for identity in found:
            if identity in results:
                raise TableError(f"corner_id {identity} was searched in two configurations")
        results.update(found)
    return results


def collect(out, expected):
    """{corner_id: (code, freq_mhz)} of the search runs under out, one for each expected id."""
    results = {}
    for run in sorted((Path(out) / "spec" / BENCH).glob("*/run.sp")):
        identity, code, freq = parse_run(run.parent)
        if identity not in expected:
            raise TableError(f"a search run in {out} is for corner_id {identity}, "
                             f"which was not asked for")
        if identity in results:
            raise TableError(f"two search runs for corner_id {identity} in {out}")
        results[identity] = (code, freq)
    missing = sorted(expected - set(results))
    if missing:
        raise TableError(f"no search run for corner_id {', '.join(map(str, missing))} in {out}")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, required=True, help="table to write")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "trim_table",
                        help="folder of the search runs")
    parser.add_argument("-j", "--cores", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    try:
        corners = declared_corners(sorted(p for p in (ROOT / "signoff").glob("*.toml")
                                          if not p.name.endswith(".limits.toml")))
        results = search(corners, args.folder, args.cores)
        text = write({identity: code for identity, (code, _) in results.items()}, corners)
    except TableError as error:
        print(f"trim_table: {error}", file=sys.stderr)
        return 1
    for identity, (code, freq) in sorted(results.items()):
        print(f"{corners[identity].name:<6} corner_id {identity}: code {code:>2}, {freq:.3f} MHz")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
