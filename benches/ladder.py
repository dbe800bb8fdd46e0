"""Ladder resistance at -40, 27 and 125 C beside the hand value from the kit's model card."""

import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from primitives import build  # noqa: E402

import batch  # noqa: E402

INSTANCES = ROOT / "primitives" / "instances.toml"
CELL = "resistor_ladder"
TEMPERATURES = (-40, 27, 125)
VOLTAGE = 1.0
TIMEOUT = 300

# sky130_fd_pr__res_high_po in continuous/models_resistors.spice: weff, leff and the head's
# width are the card's own. The head has no coefficient.
HEAD_SHEET = 345.8312
HEAD_WIDTH_EXTRA = 0.1558
LENGTH_EXTRA = 0.247
WIDTH_EXTRA = -0.001
NARROW_SLOPE = 0.0672
NARROW_BELOW = 0.69
POLYCD_WIDTH = 2e6          # sw_polycd (m) widens the body by 2e6 times itself, in um
TNOM = 30.0

RESULT = re.compile(r"^ladder_r\s+(\S+)\s+(\S+)\s*$")
ANALYSIS = re.compile(r"^Doing analysis at TEMP = (\S+)")
ERROR = re.compile(r"\berror\b", re.IGNORECASE)
NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


class LadderError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kit:
    sheet: float        # body, ohm per square
    head_factor: float  # sw_poly_head_res
    polycd: float       # sw_polycd, m
    tc1: float
    tc2: float


@dataclass(frozen=True)
class Geometry:
    width: float
    length: float
    segments: int


def geometry(instances=INSTANCES, cell=CELL):
    """Width, segment length and count of the signed-off ladder instance."""
    try:
        params = build.read_instance(instances, cell, "resistor_ladder")
    except build.InstanceError as error:
        raise LadderError(str(error)) from None
    return Geometry(params["width"], params["segment_length"], params["segments"])


def _param(text, name, where):
    found = re.findall(rf"^\.param\s+{re.escape(name)}\s*=\s*(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise LadderError(f"{where}: expected one .param {name}, found {len(found)}")
    return found[0].strip()


def _included(header, pattern):
    """The one model file of the header whose name matches pattern."""
    paths = [line.split(None, 1)[1].strip().strip('"') for line in header.splitlines()
             if line.lower().startswith(".include ")]
    paths = [p for p in paths if re.fullmatch(pattern, Path(p).name)]
    if len(paths) != 1:
        raise LadderError(f"the header includes {len(paths)} files named {pattern}, expected one")
    path = Path(paths[0])
    if not path.is_file():
        raise LadderError(f"{path}: no such model file")
    return path


def kit_values(header):
    """Sheet resistance, head factor, poly CD and body coefficients of the header's corner."""
    try:
        corner_factor = float(_param(header, "corner_factor", "header"))
        switch = float(_param(header, "MC_PR_SWITCH", "header"))
    except ValueError as error:
        raise LadderError(f"header: {error}") from None
    if switch != 0:
        raise LadderError("the header switches process variation on, which the hand value lacks")
    values = []
    for pattern, name in ((r"parameters_res_\w+\.spice", "sw_sky130_fd_pr__res_high_po_rs"),
                          (r"parameters_res_\w+\.spice", "sw_poly_head_res"),
                          (r"parameters_fet_\w+\.spice", "sw_polycd")):
        corner = _included(header, pattern)
        found = re.match(rf"\{{\s*{NUMBER}\s*\+\s*corner_factor\s*\*\s*{NUMBER}\s*\}}",
                         _param(corner.read_text(), name, corner))
        if not found:
            raise LadderError(f"{corner}: cannot read {name}")
        values.append(float(found.group(1)) + corner_factor * float(found.group(2)))
    models = _included(header, r"models_resistors\.spice")
    text = models.read_text()
    coefficients = []
    for name in ("tc1sky130_fd_pr__res_generic_pobody", "tc2sky130_fd_pr__res_generic_pobody"):
        try:
            coefficients.append(float(_param(text, name, models)))
        except ValueError:
            raise LadderError(f"{models}: cannot read {name}") from None
    return Kit(*values, *coefficients)


def hand(kit, shape, celsius):
    """Ladder resistance in ohms from the model card's equations, the head taken as flat."""
    w = shape.width
    # The card also adds 2 * sw_polycd, in m, to the width in um. It is kept as written.
    weff = (w + WIDTH_EXTRA + POLYCD_WIDTH * kit.polycd - NARROW_SLOPE * max(NARROW_BELOW - w, 0.0)
            + 2 * kit.polycd)
    head = HEAD_SHEET * kit.head_factor / (weff + HEAD_WIDTH_EXTRA)
    dt = celsius - TNOM
    body = kit.sheet * (shape.length + LENGTH_EXTRA) / weff * (1 + kit.tc1 * dt + kit.tc2 * dt * dt)
    return shape.segments * (head + body)


def deck(header, netlist, cell=CELL):
    lines = [
        "* ladder resistance over temperature",
        f".include {header}",
        f".include {netlist}",
        f"vtop top 0 {VOLTAGE}",
        f"xladder top 0 0 {cell}",
        ".control",
        "set num_threads=1",
        f"foreach celsius {' '.join(str(t) for t in TEMPERATURES)}",
        "  reset",
        "  * reset re-applies the deck's options, so the temperature is set after it",
        "  option temp=$celsius",
        "  op",
        f"  let r = {VOLTAGE}/(-i(vtop))",
        '  echo "ladder_r $celsius $&r"',
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(text, folder):
    """Runs a deck with ngspice in folder and returns its log."""
    folder = Path(folder)
    (folder / "ladder.sp").write_text(text)
    try:
        log = batch.run(folder, "ladder.sp", TIMEOUT)
    except batch.NgspiceError as error:
        raise LadderError(str(error)) from None
    return log.read_text()


def parse(log):
    """Resistance in ohms by temperature. Each result must follow an analysis at its own
    temperature, so a lost option temp or a failed op cannot pass as a flat resistor."""
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if errors:
        raise LadderError("ngspice reported: " + "; ".join(errors[:5]))
    values, analysed = {}, None
    for line in log.splitlines():
        found = ANALYSIS.match(line)
        if found:
            try:
                analysed = float(found.group(1))
            except ValueError:
                raise LadderError(f"cannot parse: {line!r}") from None
            continue
        if not line.startswith("ladder_r"):
            continue
        found = RESULT.match(line)
        try:
            if not found:
                raise ValueError
            celsius, resistance = (float(v) for v in found.groups())
        except ValueError:
            raise LadderError(f"cannot parse: {line!r}") from None
        if analysed is None or not abs(analysed - celsius) <= 1e-6:
            raise LadderError(f"result for {celsius:g} C follows an analysis at {analysed} C")
        if celsius in values:
            raise LadderError(f"two results for {celsius:g} C")
        if not 0 < resistance < float("inf"):
            raise LadderError(f"resistance at {celsius:g} C is {resistance}")
        values[celsius] = resistance
        analysed = None
    missing = [t for t in TEMPERATURES if t not in values]
    extra = [t for t in values if t not in TEMPERATURES]
    if missing or extra:
        raise LadderError(f"results missing for {missing} C" if missing else
                          f"results for unexpected temperatures {extra} C")
    return values


def figures(values, expected):
    """R at 27 C, the worst departure from the hand value and R(125 C)/R(-40 C)."""
    # A flat resistor departs by about 5.7% at 125 C and gives a ratio of 1.00, where
    # high_po gives about 1.09.
    departures = [abs(values[t] / expected[t] - 1) for t in TEMPERATURES]
    return {
        "r27_kohm": values[27] / 1e3,
        "departure_pct": 100 * max(departures),
        "ratio": values[125] / values[-40],
    }


def report(values, expected, found):
    lines = [f"{'T (C)':>6}{'ngspice (kOhm)':>16}{'hand (kOhm)':>13}{'departure (%)':>15}"]
    for t in TEMPERATURES:
        lines.append(f"{t:>6}{values[t] / 1e3:>16.2f}{expected[t] / 1e3:>13.2f}"
                     f"{100 * (values[t] / expected[t] - 1):>+15.3f}")
    lines += [f"{name} = {value:.6g}" for name, value in found.items()]
    return "\n".join(lines) + "\n"


def main():
    try:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        unset = [name for name in names if not os.environ.get(name)]
        if unset:
            raise LadderError(f"{', '.join(unset)} not set; run through signoff")
        header, netlist, folder = (Path(os.environ[name]) for name in names)
        for path in (header, netlist):
            if not path.is_file():
                raise LadderError(f"{path}: no such file")
        kit = kit_values(header.read_text())
        shape = geometry()
        values = parse(simulate(deck(header, netlist), folder))
        expected = {t: hand(kit, shape, t) for t in TEMPERATURES}
        text = report(values, expected, figures(values, expected))
    except (LadderError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"ladder: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
