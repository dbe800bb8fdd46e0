"""DC bench of the bias core, with the hand model's current beside it."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import batch  # noqa: E402

from oscillator import model, schematic  # noqa: E402

CELL = "bias_core"
CODES = range(16)
MODEL_CODES = (0, 8, 15)
CENTRE = 8
BITS = 4
DISABLED_CODES = (0, 15)
TIMEOUT = 600
# the short across the ladder switch, a switch that the sweep closes at one point
SHORT_ON = 1e-3
SHORT_OFF = 1e15

RESULT = re.compile(r"^result (\w+) (\d+) (\S+)$")
ERROR = re.compile(r"\berror\b", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    code: int
    enabled: bool = True
    shorted: bool = False


# One DC sweep steps through every point, each solved from the one before. An operating
# point of the extracted netlist from scratch takes 2 to 40 s, a step of the sweep well
# under one. The short comes before the disabled points, because a closed short with en
# low would feed the ladder from pref.
POINTS = ([Point(code) for code in CODES] + [Point(CENTRE, shorted=True)]
          + [Point(code, enabled=False) for code in DISABLED_CODES])


def trim_levels(code, vdd):
    """Levels of trim0_n to trim3_n for code; a set bit pulls its input low."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 15:
        raise BenchError(f"code must be a whole number from 0 to 15, not {code!r}")
    return [0.0 if code >> bit & 1 else vdd for bit in range(BITS)]


def levels(vdd, points=POINTS):
    """{source: [level at each point]} of the bench's controlled sources."""
    out = {f"trim{bit}_n": [] for bit in range(BITS)}
    out.update({"en": [], "en_n": [], "short_control": []})
    for point in points:
        for bit, level in enumerate(trim_levels(point.code, vdd)):
            out[f"trim{bit}_n"].append(level)
        out["en"].append(vdd if point.enabled else 0.0)
        out["en_n"].append(0.0 if point.enabled else vdd)
        out["short_control"].append(1.0 if point.shorted else 0.0)
    return out


def selector(values):
    """A B source's expression that gives values[k] at v(step) = k."""
    text = f"{values[-1]:g}"
    for index in range(len(values) - 2, -1, -1):
        text = f"(v(step) < {index + 0.5:g} ? {values[index]:g} : {text})"
    return text


def index(point, points=POINTS):
    return points.index(point)


def deck(header, netlist, design, vdd, cell=CELL):
    diode = design["nbias_diode"]
    lines = [
        "* bias core at dc",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        "vstep step 0 0",
    ]
    lines += [f"b{net} {net} 0 v = {selector(values)}" for net, values in levels(vdd).items()]
    lines += [
        f"xdut vdd 0 en en_n trim0_n trim1_n trim2_n trim3_n nbias pbias {cell}",
        "",
        "* nbias probe, the diode's size with its drain held at v(nbias)",
        "eprobe probe_supply 0 nbias 0 1",
        "vprobe probe_supply probe 0",
    ]
    lines += [f"xprobe{unit} probe nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 "
              f"W={diode['width']} L={diode['length']}" for unit in range(diode["units"])]
    lines += [
        "",
        "* short across the ladder switch",
        "sshort xdut.pref short short_control 0 short_switch",
        "vshort short xdut.ladder_top 0",
        f".model short_switch sw vt=0.5 vh=0 ron={SHORT_ON:g} roff={SHORT_OFF:g}",
        "",
        ".control",
        "set num_threads=1",
        "* KLU solves the extracted netlist's 35,000 resistors two to eight times faster than",
        "* ngspice's default solver, with the same figures to six digits.",
        "option klu",
        f"dc vstep 0 {len(POINTS) - 1} 1",
    ]

    def result(name, point, expression):
        return [f"let value = {expression}[{index(point)}]",
                f'echo "result {name} {point.code} $&value"']

    for code in CODES:
        lines += result("nbias", Point(code), "i(vprobe)")
    lines.append("let drop = v(xdut.pref) - v(xdut.ladder_top)")
    lines += result("drop", Point(CENTRE), "drop")
    lines += result("nbias_shorted", Point(CENTRE, shorted=True), "i(vprobe)")
    for code in DISABLED_CODES:
        lines += result("idd_off", Point(code, enabled=False), "-i(vdd)")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(log):
    """{name: {code: value}} of the deck's results. A name or code that is missing, repeated or
    not finite fails, and so does any error that ngspice reported."""
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if errors:
        raise BenchError("ngspice reported: " + "; ".join(errors[:5]))
    values = {}
    for line in log.splitlines():
        if not line.startswith("result"):
            continue
        found = RESULT.match(line.strip())
        try:
            if not found:
                raise ValueError
            name, code, value = found.group(1), int(found.group(2)), float(found.group(3))
        except ValueError:
            raise BenchError(f"cannot parse: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} at code {code} is {value}")
        if code in values.setdefault(name, {}):
            raise BenchError(f"two values of {name} at code {code}")
        values[name][code] = value
    expected = {"nbias": set(CODES), "drop": {CENTRE}, "idd_off": set(DISABLED_CODES),
                "nbias_shorted": {CENTRE}}
    for name, codes in expected.items():
        found = set(values.get(name, {}))
        if found != codes:
            raise BenchError(f"{name} at codes {sorted(found)}, expected {sorted(codes)}")
    extra = set(values) - set(expected)
    if extra:
        raise BenchError(f"unexpected results {sorted(extra)}")
    if not all(values["nbias"][code] > 0 for code in CODES):
        raise BenchError("the nbias current is not positive at every code")
    return values


def figures(values, hand):
    """Named figures in their printed units, each a list of values. hand holds the hand
    model's current in A at each of MODEL_CODES."""
    current = values["nbias"]
    centre = current[CENTRE]
    found = {f"nbias_code{code}_ua": [current[code] * 1e6] for code in CODES}
    for code in MODEL_CODES:
        if not hand.get(code, 0) > 0:
            raise BenchError(f"no positive hand value at code {code}")
        found[f"model_code{code}_ua"] = [hand[code] * 1e6]
        found[f"error_code{code}_pct"] = [100 * (current[code] / hand[code] - 1)]
    found["model_error_pct"] = [found[f"error_code{code}_pct"][0] for code in MODEL_CODES]
    found["step_pct"] = [100 * (current[code + 1] - current[code]) / centre for code in CODES[:-1]]
    found["switch_drop_mv"] = [values["drop"][CENTRE] * 1e3]
    found["switch_short_pct"] = [100 * (values["nbias_shorted"][CENTRE] / centre - 1)]
    found["idd_off_na"] = [values["idd_off"][code] * 1e9 for code in DISABLED_CODES]
    return found


def report(found):
    return "".join(f"{name} = {value:.6g}\n" for name, values in found.items() for value in values)


def hand_currents(design, header_text, vdd, celsius):
    kit = model.ladder_kit(header_text)
    return {code: model.currents(design, kit, vdd, celsius, code).bank for code in MODEL_CODES}


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    unset = [name for name in names if not os.environ.get(name)]
    if unset:
        raise BenchError(f"{', '.join(unset)} not set; run through signoff")
    header, netlist, folder = (Path(os.environ[name]) for name in names[:3])
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    try:
        vdd, celsius = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None
    return header, netlist, folder, vdd, celsius


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--design", default=str(schematic.DESIGN))
    args = parser.parse_args(argv)
    try:
        header, netlist, folder, vdd, celsius = environment()
        design = schematic.read(args.design)
        text = deck(header, netlist, design, vdd)
        (folder / "bias_core.sp").write_text(text)
        log = batch.run(folder, "bias_core.sp", TIMEOUT)
        values = parse(log.read_text())
        hand = hand_currents(design, header.read_text(), vdd, celsius)
        print(report(figures(values, hand)), end="")
    except (BenchError, batch.NgspiceError, model.ModelError, schematic.DesignError, OSError) as error:
        print(f"bias_core: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
