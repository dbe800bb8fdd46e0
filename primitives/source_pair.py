"""Matched up and down current sources for the charge pump: a PMOS source and an NMOS sink."""

from .magic import Layout
from .mos import FINGER, LENGTH, MosRow, check_finger, check_length, check_sizes
from .rows import Row, draw, label_ports, subcircuit

PORTS = ["up", "down", "pbias", "nbias", "vdd", "vss"]
PARAMETERS = {"width": float, "length": float, "units": int}
RANGES = {"width": FINGER, "length": LENGTH, "units": (1, 8)}
OPTIONS = {}


def nodes(rail, drain, units):
    """Sources and drains of one strip, a dummy finger at each end.

    The dummies' outer nodes are on the rail. With an odd number of units the right dummy
    sits between the drain and the rail, switched off by its gate on the rail.
    """
    active = [(rail, drain)[i % 2] for i in range(units + 1)]
    return [rail] + active + [rail]


def strip(kind, width, length, units, prefix):
    rail, drain, bias = ("vss", "down", "nbias") if kind == "n" else ("vdd", "up", "pbias")
    gates = [(rail, length)] + [(bias, length)] * units + [(rail, length)]
    return MosRow(kind, width, nodes(rail, drain, units), gates, bulk=rail,
                  gate_side="below" if kind == "n" else "above", prefix=prefix)


def rows(width, length, units, prefix=""):
    """NMOS sink row below, PMOS source row above it with its n-well tap."""
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise ValueError(f"units must be a whole number of at least 1, not {units!r}")
    check_finger(width, "source pair")
    check_length(length, "source pair")
    check_sizes("source pair", RANGES, width=width, length=length, units=units)
    nrow = strip("n", width, length, units, prefix + "N")
    prow = strip("p", width, length, units, prefix + "P")
    return [Row([nrow]), Row([prow], tap=True)]


def core(name, width=0.84, length=1.0, units=2):
    """The pair without a guard ring; the n-well has its own tap."""
    stack = rows(width, length, units)
    layout = Layout(name)
    metal = draw(layout, stack)
    label_ports(layout, metal, PORTS, {"pbias": "input", "nbias": "input", "up": "output", "down": "output"})
    subckt = subcircuit(name, PORTS, stack)
    return layout, subckt
