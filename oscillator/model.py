"""Hand model of the oscillator: bias chain, stage current, frequency and supply current."""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import batch  # noqa: E402
import ladder  # noqa: E402

from oscillator import netlist, schematic  # noqa: E402

STAGES = 5
VDD = 3.3
CELSIUS = 27.0
CODES = (0, 8, 15)
# the centre first, then the supply and temperature extremes
POINTS = ((3.3, 27.0), (3.0, -40.0), (3.0, 125.0), (3.6, -40.0), (3.6, 125.0))
TARGET_MHZ = 20.0
KELVIN = 273.15

# mean C over the 0 to 3.3 V swing against the plate, well at vss (make cv, tt)
SWING_FACTOR = 0.92
# the stretch of the period by the thresholds, in V (architecture, Signal path)
STRETCH_OFFSET = 0.4
# restoring inverter's load and crowbar, flip-flop clock gates, at the ring frequency
FAST_NODES = 12e-15
# the output load, the buffer's own drains and the flip-flop's internal nodes, at f_clk
LOAD = 70e-15
SLOW_NODES = 15e-15


@dataclass(frozen=True)
class Device:
    """Square-law fit of one g5v0d10v5 device length at 27 C, with its temperature terms."""
    vt: float                  # V, magnitude
    k: float                   # A/V2, mu Cox
    vt_slope: float            # V/K
    mobility_exponent: float   # k scales as (T/300 K) to this power


# From `python3 -m oscillator.model fit` at tt: sqrt(I) against V_GS of one 0.42 um diode,
# fitted between 0.3 and 10 uA per square at -40, 27 and 125 C.
DEVICES = {
    ("n", 1.0): Device(0.737, 9.02e-05, -0.0014, -1.71),
    ("n", 2.0): Device(0.742, 8.34e-05, -0.00141, -1.59),
    ("p", 1.0): Device(0.865, 3.69e-05, -0.00195, -1.18),
    ("p", 2.0): Device(0.888, 3.27e-05, -0.00201, -1.2),
    ("p", 4.0): Device(0.891, 3.08e-05, -0.00194, -1.24),
    ("p", 8.0): Device(0.892, 2.93e-05, -0.00176, -1.26),
}


class ModelError(ValueError):
    pass


def device(kind, length, celsius, devices=None):
    devices = DEVICES if devices is None else devices
    key = (kind, float(length))
    if key not in devices:
        raise ModelError(f"no square-law fit for a {kind}-type device of L = {length} um; "
                         "run `python3 -m oscillator.model fit` and add it")
    d = devices[key]
    t = celsius + KELVIN
    return d.vt + d.vt_slope * (celsius - CELSIUS), d.k * (t / (CELSIUS + KELVIN)) ** d.mobility_exponent


def drain_current(kind, width, length, gate_source, celsius):
    """Square-law saturation current (the thesis, equation 2.7)."""
    vt, k = device(kind, length, celsius)
    overdrive = max(gate_source - vt, 0.0)
    return 0.5 * k * width / length * overdrive ** 2


def diode_voltage(kind, width, length, current, celsius):
    """Gate-source voltage of a diode-connected device carrying current."""
    vt, k = device(kind, length, celsius)
    return vt + math.sqrt(2 * current / (k * width / length))


def ladder_kit(header_text):
    try:
        return ladder.kit_values(header_text)
    except ladder.LadderError as error:
        raise ModelError(str(error)) from None


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set")
    folder = Path(root) / "sky130A/libs.tech/combined"
    if not folder.is_dir():
        raise ModelError(f"no {folder}")
    return folder


def tt_header():
    """The typical corner's parameter and model files, as the sign-off header lists them."""
    root = kit_folder()
    files = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
             "continuous/models_resistors.spice"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1"]
    return "\n".join(lines + [f".include {root / f}" for f in files]) + "\n"


def ladder_resistance(design, kit, celsius):
    block = design["ladder"]
    shape = ladder.Geometry(block["width"], block["segment_length"], block["segments"])
    return ladder.hand(kit, shape, celsius)


def reference_current(design, kit, vdd, celsius):
    """I_ref = (VDD - V_SG,ref) / R, solved by bisection; the en switch is taken as a short."""
    bank = design["bank"]
    width = bank["width"] * bank["reference"]
    resistance = ladder_resistance(design, kit, celsius)
    low, high = 0.0, vdd / resistance
    for _ in range(100):
        current = (low + high) / 2
        drop = diode_voltage("p", width, bank["length"], current, celsius)
        if vdd - drop > current * resistance:
            low = current
        else:
            high = current
    return (low + high) / 2


def _mirror(kind, source, copy, current, celsius):
    """Current of copy (width, length) at the gate voltage that source (width, length) takes."""
    gate = diode_voltage(kind, source[0], source[1], current, celsius)
    return drain_current(kind, copy[0], copy[1], gate, celsius)


@dataclass(frozen=True)
class Currents:
    reference: float
    bank: float
    feed: float
    stage_n: float
    stage_p: float

    @property
    def stage(self):
        """The current that gives the same period as the two edges' own currents."""
        return 2 / (1 / self.stage_n + 1 / self.stage_p)

    @property
    def bias(self):
        return self.reference + self.bank + self.feed


def currents(design, kit, vdd, celsius, code):
    if not 0 <= code <= 15 or int(code) != code:
        raise ModelError(f"code must be a whole number from 0 to 15, not {code!r}")
    d = design
    reference = reference_current(d, kit, vdd, celsius)
    bank = reference * (d["bank"]["base"] + code) / d["bank"]["reference"]
    ndiode = (d["nbias_diode"]["width"] * d["nbias_diode"]["units"], d["nbias_diode"]["length"])
    feed = (d["pbias_feed"]["width"] * d["pbias_feed"]["units"], d["pbias_feed"]["length"])
    pdiode = (d["pbias_diode"]["width"] * d["pbias_diode"]["units"], d["pbias_diode"]["length"])
    stage = d["stage"]
    starve_n = (2 * stage["wn"], stage["starve_n"])
    starve_p = (2 * stage["wp"], stage["starve_p"])
    feed_current = _mirror("n", ndiode, feed, bank, celsius)
    return Currents(reference, bank, feed_current, _mirror("n", ndiode, starve_n, bank, celsius),
                    _mirror("p", pdiode, starve_p, feed_current, celsius))


def stage_nodes(path, vdd, cards=None):
    """Capacitance of each stage node of the netlist at the supply, from the tt cards."""
    cards = netlist.cards(kit_folder()) if cards is None else cards
    try:
        return netlist.stage_capacitances(path, cards, vdd, SWING_FACTOR)
    except netlist.NetlistError as error:
        raise ModelError(str(error)) from None


def threshold_sum(design, celsius):
    stage = design["stage"]
    return (device("n", stage["starve_n"], celsius)[0] + device("p", stage["starve_p"], celsius)[0])


def ring_frequency(current, capacitance, vdd, stages=STAGES):
    """f = I / (N C V) (the 16 nm study, Introduction; the thesis, equation 4.7)."""
    return current / (stages * capacitance * vdd)


def ring_frequency_stretched(current, capacitance, vdd, thresholds, stages=STAGES):
    """f = 1 / T with T = N C (2 VDD - sum VT - 0.4 V) / I."""
    return current / (stages * capacitance * (2 * vdd - thresholds - STRETCH_OFFSET))


def output_frequency(ring):
    """The divider halves the ring frequency."""
    return ring / 2


@dataclass(frozen=True)
class Prediction:
    code: int
    currents: Currents
    capacitance: float
    clk_first_order: float
    clk_stretched: float
    supply: float


def predict(design, kit, capacitance, vdd=VDD, celsius=CELSIUS, code=8):
    i = currents(design, kit, vdd, celsius, code)
    thresholds = threshold_sum(design, celsius)
    first = output_frequency(ring_frequency(i.stage, capacitance, vdd))
    ring = ring_frequency_stretched(i.stage, capacitance, vdd, thresholds)
    stretched = output_frequency(ring)
    # crowbar of the starved stages (architecture, Budgets), then the output path
    swing = max(3 * vdd - 2 * thresholds - 2 * STRETCH_OFFSET, vdd)
    ring_supply = STAGES * capacitance * ring * swing
    output = vdd * (FAST_NODES * ring + (LOAD + SLOW_NODES) * stretched)
    return Prediction(code, i, capacitance, first, stretched, i.bias + ring_supply + output)


def size(kit, design=None, node_capacitance=None, target_mhz=TARGET_MHZ, vdd=VDD, celsius=CELSIUS,
         reference=1.75e-6, capacitance=8e-15, step=0.043, width=0.35, segment_length=49.5,
         ratio=4):
    """Sizes from the targets: ladder segments for the reference current, base units for the
    trim step at the centre code, the stage current that the capacitance needs, and, with a
    design and its netlist's stage capacitance, the diode length and reference units for a
    mirror ratio of stage to diode."""
    shape = ladder.Geometry(width, segment_length, 1)
    segment = ladder.hand(kit, shape, celsius)
    drop = 1.2      # V_SG of the reference diode, first guess
    segments = max(1, round((vdd - drop) / reference / segment))
    base = math.ceil(1 / step - 8)
    ring = 2 * target_mhz * 1e6
    first = ring * STAGES * capacitance * vdd
    stretched = ring * STAGES * capacitance * (2 * vdd - 1.6 - STRETCH_OFFSET)
    sizes = {"segments": segments, "ladder_kohm": segments * segment / 1e3, "base": base,
             "reach": (base + 15) / base, "stage_ua_first_order": first * 1e6,
             "stage_ua_stretched": stretched * 1e6}
    if design is None:
        return sizes
    if node_capacitance is None:
        raise ModelError("sizes from a design need the stage capacitance of its netlist")
    # a diode of one finger, ratio times weaker than the two-finger starving NMOS
    stage, bank = design["stage"], design["bank"]
    diode_length = ratio * stage["starve_n"] * design["nbias_diode"]["width"] / (2 * stage["wn"])
    need = ring * STAGES * node_capacitance * vdd
    units = (base + 8) * reference * ratio / need
    unit_current = reference / units
    vt, k = device("p", bank["length"], celsius)
    overdrive = math.sqrt(2 * unit_current / (k * bank["width"] / bank["length"]))
    sizes.update({"stage_capacitance_ff": node_capacitance * 1e15,
                  "stage_ua_at_that_c": need * 1e6, "diode_length_um": diode_length,
                  "reference_units": units, "unit_overdrive_v": overdrive})
    return sizes


# ngspice beside the model

# the gate bench's own deck, with the models, netlist and operating point that signoff
# would otherwise supply
GATE = ROOT / "benches" / "gate.sp"
CODE_LINE = re.compile(r"^\.param code=\S+$", re.MULTILINE)
RESULT = re.compile(r"^(freq_mhz|idd_ua)\s*=\s*(\S+)\s*$")
TIMEOUT = 600


def deck(netlist, code, vdd=VDD, celsius=CELSIUS, text=None):
    text = GATE.read_text() if text is None else text
    title, body = text.split("\n", 1)
    body, count = CODE_LINE.subn(f".param code={code}", body)
    if count != 1:
        raise ModelError(f"{GATE}: expected one .param code line, found {count}")
    head = [title, f".lib {kit_folder() / 'sky130.lib.spice'} tt",
            f".include {Path(netlist).resolve()}", f".param vdd={vdd}", f".temp {celsius}"]
    return "\n".join(head) + "\n" + body


def parse(log):
    """Output frequency in MHz and supply current in uA from one run's log."""
    values = {}
    for line in log.splitlines():
        if not line.startswith(("freq_mhz", "idd_ua")):
            continue
        match = RESULT.match(line)
        try:
            if not match:
                raise ValueError
            value = float(match.group(2))
        except ValueError:
            raise ModelError(f"cannot parse: {line!r}") from None
        if match.group(1) in values:
            raise ModelError(f"two values of {match.group(1)}")
        if not 0 < value < float("inf"):
            raise ModelError(f"not a positive value: {line!r}")
        values[match.group(1)] = value
    missing = [name for name in ("freq_mhz", "idd_ua") if name not in values]
    if missing:
        raise ModelError(f"no value of {', '.join(missing)}")
    return values["freq_mhz"], values["idd_ua"]


def simulate(netlist, code, folder, vdd=VDD, celsius=CELSIUS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "check.sp").write_text(deck(netlist, code, vdd, celsius))
    try:
        log = batch.run(folder, "check.sp", TIMEOUT)
    except batch.NgspiceError as error:
        raise ModelError(str(error)) from None
    return parse(log.read_text())


def columns(rows):
    widths = [max(len(r[i]) for r in rows) for i in range(len(rows[0]))]
    return "\n".join("  ".join(c.rjust(w) for c, w in zip(r, widths)) for r in rows) + "\n"


def percent(model, reference):
    return f"{100 * (model / reference - 1):+.1f}"


def node_table(nodes):
    rows = [("Node", "gates", "overlaps", "MOS capacitor", "junctions", "wiring", "total")]
    for n in nodes:
        rows.append((n.node, *(f"{x * 1e15:.2f}" for x in (n.gates, n.overlaps, n.mos_capacitor,
                                                              n.junctions, n.wiring, n.total))))
    rows.append(("mean", "", "", "", "", "", f"{netlist.mean_capacitance(nodes) * 1e15:.2f}"))
    return columns(rows)


def junction_note(nodes):
    terminals = sum(n.terminals for n in nodes)
    drawn = sum(n.drawn for n in nodes)
    if drawn == 0:
        return (f"No drain or source on the stage nodes has an area or perimeter ({terminals} "
                "terminals), so the junctions are the gate-edge sidewalls (cjswg W) alone.\n")
    return f"{drawn} of {terminals} drains and sources on the stage nodes have area or perimeter.\n"


def table(predictions, simulated):
    rows = [("VDD", "T (C)", "Code", "I_stage (uA)", "C (fF)", "f first order", "f stretched",
             "f ngspice", "first (%)", "stretched (%)", "I_dd model", "I_dd ngspice", "I_dd (%)")]
    for (vdd, celsius, code), p in predictions.items():
        mhz, ua = simulated[(vdd, celsius, code)]
        first, stretched = p.clk_first_order / 1e6, p.clk_stretched / 1e6
        rows.append((f"{vdd:g}", f"{celsius:g}", str(code), f"{p.currents.stage * 1e6:.2f}",
                     f"{p.capacitance * 1e15:.2f}", f"{first:.2f}", f"{stretched:.2f}",
                     f"{mhz:.2f}", percent(first, mhz), percent(stretched, mhz),
                     f"{p.supply * 1e6:.1f}", f"{ua:.1f}", percent(p.supply * 1e6, ua)))
    return columns(rows)


def drift_table(predictions, simulated, code=8):
    centre = (*POINTS[0], code)
    rows = [("VDD", "T (C)", "first order (%)", "stretched (%)", "ngspice (%)")]
    for vdd, celsius in POINTS[1:]:
        point = (vdd, celsius, code)
        rows.append((f"{vdd:g}", f"{celsius:g}",
                     percent(predictions[point].clk_first_order,
                             predictions[centre].clk_first_order),
                     percent(predictions[point].clk_stretched, predictions[centre].clk_stretched),
                     percent(simulated[point][0], simulated[centre][0])))
    return columns(rows)


# square-law fit

FIT_DECK = """* square-law fit of one diode
.lib {models} tt
Vd d 0 0
X1 d d 0 0 sky130_fd_pr__{kind}fet_g5v0d10v5 W=0.42 L={length}
.control
set num_threads=1
foreach celsius -40 27 125
  reset
  option temp=$celsius
  dc Vd {start} {stop} 0.005
  wrdata fit_$celsius abs(i(vd))
end
.endc
.end
"""
FIT_PER_SQUARE = (0.3e-6, 10e-6)


def fit_line(voltages, currents, width, length):
    """Threshold and mu Cox from sqrt(I) against |V_GS| inside the fit window."""
    square = width / length
    points = [(v, math.sqrt(i)) for v, i in zip(voltages, currents)
              if FIT_PER_SQUARE[0] * square < i < FIT_PER_SQUARE[1] * square]
    if len(points) < 5:
        raise ModelError(f"only {len(points)} points inside the fit window")
    n = len(points)
    mean_v = sum(v for v, _ in points) / n
    mean_s = sum(s for _, s in points) / n
    slope = (sum((v - mean_v) * (s - mean_s) for v, s in points)
             / sum((v - mean_v) ** 2 for v, _ in points))
    vt = mean_v - mean_s / slope
    return vt, 2 * slope ** 2 / square


def fit(folder, lengths):
    models = kit_folder() / "sky130.lib.spice"
    results = {}
    for kind, length in lengths:
        run = Path(folder) / f"{kind}{length:g}"
        run.mkdir(parents=True, exist_ok=True)
        start, stop = (0, 3.3) if kind == "n" else (-3.3, 0)
        (run / "fit.sp").write_text(FIT_DECK.format(models=models, kind=kind, length=length,
                                                    start=start, stop=stop))
        try:
            batch.run(run, "fit.sp", TIMEOUT)
        except batch.NgspiceError as error:
            raise ModelError(str(error)) from None
        points = {}
        for celsius in (-40, 27, 125):
            rows = [line.split() for line in (run / f"fit_{celsius}").read_text().splitlines()]
            voltages = [abs(float(r[0])) for r in rows]
            points[celsius] = fit_line(voltages, [float(r[1]) for r in rows], 0.42, length)
        (vt, k), cold, hot = points[27], points[-40], points[125]
        slope = (hot[0] - cold[0]) / 165
        exponent = math.log(hot[1] / cold[1]) / math.log((125 + KELVIN) / (-40 + KELVIN))
        results[(kind, length)] = Device(round(vt, 3), float(f"{k:.3g}"), round(slope, 5),
                                         round(exponent, 2))
    return results


def design_lengths(design):
    stage = design["stage"]
    return sorted({("n", stage["starve_n"]), ("p", stage["starve_p"]),
                   ("n", design["nbias_diode"]["length"]), ("n", design["pbias_feed"]["length"]),
                   ("p", design["pbias_diode"]["length"]), ("p", design["bank"]["length"])})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", nargs="?", default="check", choices=("check", "fit", "size"))
    parser.add_argument("--design", default=str(schematic.DESIGN))
    parser.add_argument("--netlist", default="build/spice/ring_oscillator.spice")
    parser.add_argument("--out", default="build/model")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)
    try:
        design = schematic.read(args.design)
        kit = ladder_kit(tt_header())
        if args.action == "fit":
            for key, d in fit(args.out, design_lengths(design)).items():
                print(f"    {key!r}: Device({d.vt}, {d.k:.3g}, {d.vt_slope}, "
                      f"{d.mobility_exponent}),".replace("'", '"'))
            return 0
        cards = netlist.cards(kit_folder())
        supplies = sorted({vdd for vdd, _ in POINTS})
        nodes = {vdd: stage_nodes(args.netlist, vdd, cards) for vdd in supplies}
        if args.action == "size":
            stage = netlist.mean_capacitance(nodes[VDD])
            for key, value in size(kit, design, stage).items():
                print(f"{key:22s} {value:.4g}")
            return 0
        predictions = {}
        for vdd, celsius in POINTS:
            capacitance = netlist.mean_capacitance(nodes[vdd])
            for code in CODES:
                predictions[(vdd, celsius, code)] = predict(design, kit, capacitance, vdd,
                                                            celsius, code)
        folder = Path(args.out) / Path(args.netlist).stem
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            runs = {point: pool.submit(simulate, args.netlist, point[2],
                                       folder / f"vdd{point[0]:g}_t{point[1]:g}_code{point[2]}",
                                       point[0], point[1])
                    for point in predictions}
            simulated = {point: run.result() for point, run in runs.items()}
        print(f"{args.netlist}, tt, stage nodes at {VDD:g} V in fF")
        print(node_table(nodes[VDD]), end="")
        print(junction_note(nodes[VDD]), end="")
        print("\nmodel beside ngspice, output in MHz, supply in uA, disagreement against ngspice")
        print(table(predictions, simulated), end="")
        print(f"\ndrift of code 8 from {VDD:g} V, {CELSIUS:g} C")
        print(drift_table(predictions, simulated), end="")
    except (ModelError, netlist.NetlistError, schematic.DesignError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
