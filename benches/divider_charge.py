"""The flip-flop bench's charge figures beside a sum of C·V·f over the extracted cell's nets."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from oscillator import model, netlist  # noqa: E402

CELL = "flip_flop"
LOAD = "inverter_buffer"
VDD = 3.3
CELSIUS = 27.0
INPUT_HZ = 40e6

# nets of the flip-flop that its own supply charges, and how often each does so in one
# input period; d is joined to qb as in the divider
CLOCKED = {"xcore_clkb": 1.0}
DIVIDED = ("xcore_master_in", "xcore_master", "xcore_master_back", "xcore_master_series",
           "xcore_slave_in", "xcore_slave_series", "q", "qb")
JOINS = (("d", "qb"),)
CLOCK_PIN = "clk"
# nets that the flip-flop's supply does not switch
STILL = ("vdd", "vss", "clear")

# The sum leaves out the crowbar current of the clock inverter and of the latches, so the
# bench is expected above it. A factor of 2 either way falls outside.
AGREEMENT = (0.75, 1.45)

NAMES = ("supply_ua", "clock_fc", "charge_fc")
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
ANALYSIS = re.compile(r"^Doing analysis at TEMP = (\S+)")


class ChargeError(ValueError):
    pass


@dataclass(frozen=True)
class Net:
    name: str
    rate: float             # switchings of each direction in one input period
    capacitance: netlist.NodeCapacitance

    @property
    def label(self):
        return " and ".join([self.name, *(a for a, b in JOINS if b == self.name)])

    def current(self, vdd, input_hz):
        return self.capacitance.total * vdd * input_hz * self.rate


def _capacitance(flat, cards, node, vdd):
    found = netlist.node_capacitances(flat, cards, vdd, 1.0, nodes=(node,), opposite=())
    return found[0]


def cell_nets(extracted, cards, vdd=VDD):
    """Each switching net of the flip-flop, the buffer's input on q, and the clock pin."""
    extracted = Path(extracted)
    subcircuits = netlist.read(extracted / f"{CELL}.spice")
    flat = netlist.flatten(subcircuits, CELL)
    for a, b in JOINS:
        if a not in flat.nets or b not in flat.nets:
            raise ChargeError(f"{CELL}: no net {a if a not in flat.nets else b} to join")
        flat.resistors.append((f"join_{a}_{b}", a, b))
    listed = {*CLOCKED, *DIVIDED, *(a for a, _ in JOINS), CLOCK_PIN, *STILL}
    unlisted = sorted(flat.nets - listed)
    if unlisted:
        raise ChargeError(f"{CELL}: nets {', '.join(unlisted)} are in no list of the sum")
    nets = []
    for name, rate in [*CLOCKED.items(), *((n, 0.5) for n in DIVIDED)]:
        if name not in flat.nets:
            raise ChargeError(f"{CELL}: no net {name} in {extracted / (CELL + '.spice')}")
        nets.append(Net(name, rate, _capacitance(flat, cards, name, vdd)))
    load = netlist.flatten(netlist.read(extracted / f"{LOAD}.spice"), LOAD)
    nets.append(Net(f"{LOAD}.in", 0.5, _capacitance(load, cards, "in", vdd)))
    if CLOCK_PIN not in flat.nets:
        raise ChargeError(f"{CELL}: no net {CLOCK_PIN}")
    clock = Net(CLOCK_PIN, 1.0, _capacitance(flat, cards, CLOCK_PIN, vdd))
    return nets, clock


def hand_sum(nets, clock, vdd=VDD, input_hz=INPUT_HZ):
    """Supply current in uA, the clock pin's charge of one output period in fC, and the
    charge of one output period through both."""
    supply = sum(n.current(vdd, input_hz) for n in nets)
    clock_fc = 2 * clock.capacitance.total * vdd * 1e15
    return {"supply_ua": supply * 1e6, "clock_fc": clock_fc,
            "charge_fc": supply / (input_hz / 2) * 1e15 + clock_fc}


def read_log(path, celsius=CELSIUS):
    """The figures in NAMES of one bench run's ngspice log."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ChargeError(f"cannot read {path}: {error.strerror}") from None
    temperatures = {float(m.group(1)) for m in map(ANALYSIS.match, lines) if m}
    if not temperatures:
        raise ChargeError(f"{path}: no analysis temperature")
    if temperatures != {celsius}:
        raise ChargeError(f"{path}: analysis at {sorted(temperatures)} C, not {celsius:g} C")
    found = {}
    for line in lines:
        match = VALUE.match(line.strip())
        if not match or match.group(1) not in NAMES:
            continue
        name = match.group(1)
        if name in found:
            raise ChargeError(f"{path}: {name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ChargeError(f"{path}: cannot read {line.strip()!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise ChargeError(f"{path}: {name} = {value:g} is not a positive figure")
        found[name] = value
    missing = [n for n in NAMES if n not in found]
    if missing:
        raise ChargeError(f"{path}: no {', '.join(missing)}")
    return found


def judge(simulated, hand):
    """The bench over the sum for each figure, and the misses outside AGREEMENT."""
    low, high = AGREEMENT
    ratios, misses = {}, []
    for name in NAMES:
        if hand[name] <= 0:
            raise ChargeError(f"hand sum of {name} is {hand[name]:g}")
        ratio = simulated[name] / hand[name]
        ratios[name] = ratio
        if not low <= ratio <= high:
            misses.append(f"{name}: bench {simulated[name]:.4g} over hand sum {hand[name]:.4g} "
                          f"is {ratio:.3f}, outside {low} to {high}")
    return ratios, misses


def table(nets, clock, vdd=VDD, input_hz=INPUT_HZ):
    rows = ["| Net | Switches at (MHz) | Gates and overlaps (fF) | Junctions (fF) | "
            "Wiring (fF) | Total (fF) | C·V·f (µA) |",
            "|---|---|---|---|---|---|---|"]
    for n in [*nets, clock]:
        c = n.capacitance
        current = "" if n is clock else f"{n.current(vdd, input_hz) * 1e6:.3f}"
        rows.append(f"| {n.label} | {n.rate * input_hz / 1e6:g} | "
                    f"{(c.gates + c.overlaps) * 1e15:.2f} | {c.junctions * 1e15:.2f} | "
                    f"{c.wiring * 1e15:.2f} | {c.total * 1e15:.2f} | {current} |")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="folder with flip_flop.spice and inverter_buffer.spice")
    parser.add_argument("log", help="ngspice log of the flip-flop bench at tt, 27 C, 3.3 V")
    args = parser.parse_args(argv)
    try:
        cards = netlist.cards(model.kit_folder())
        nets, clock = cell_nets(args.extracted, cards)
        hand = hand_sum(nets, clock)
        simulated = read_log(args.log)
        ratios, misses = judge(simulated, hand)
    except (ChargeError, netlist.NetlistError, model.ModelError) as error:
        print(f"divider_charge: {error}", file=sys.stderr)
        return 1
    print(table(nets, clock))
    print()
    print("| Figure | Bench | Hand sum | Bench over sum |")
    print("|---|---|---|---|")
    for name, words in (("supply_ua", "flip-flop supply (µA)"),
                        ("clock_fc", "clock pin charge a period (fC)"),
                        ("charge_fc", "charge a period through both (fC)")):
        print(f"| {words} | {simulated[name]:.4g} | {hand[name]:.4g} | {ratios[name]:.3f} |")
    for miss in misses:
        print(f"miss: {miss}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
