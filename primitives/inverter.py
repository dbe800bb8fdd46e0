"""Static inverter for the restoring stage and the clock buffer."""

from .magic import Layout
from .mos import FINGER, LENGTH, MosRow, check_finger, check_length, check_sizes
from .rows import Row, draw, label_ports, subcircuit

PORTS = ["in", "out", "vdd", "vss"]
PARAMETERS = {"wn": float, "wp": float, "length": float, "fingers": int}
RANGES = {"wn": FINGER, "wp": FINGER, "length": LENGTH, "fingers": (1, 8)}
OPTIONS = {}


def rows(wn, wp, length, fingers, prefix=""):
    """NMOS and PMOS rows of the inverter, fingers sharing their sources."""
    if not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"fingers must be a whole number of at least 1, not {fingers!r}")
    check_finger(wn, "inverter NMOS")
    check_finger(wp, "inverter PMOS")
    check_length(length, "inverter")
    check_sizes("inverter", RANGES, wn=wn, wp=wp, length=length, fingers=fingers)
    n_nodes = [("vss", "out")[i % 2] for i in range(fingers + 1)]
    p_nodes = [("vdd", "out")[i % 2] for i in range(fingers + 1)]
    gates = [("in", length)] * fingers
    nrow = MosRow("n", wn, n_nodes, gates, bulk="vss", gate_side="below", prefix=prefix + "N")
    prow = MosRow("p", wp, p_nodes, gates, bulk="vdd", gate_side="above", prefix=prefix + "P")
    return [Row([nrow]), Row([prow], tap=True)]


def core(name, wn=0.42, wp=0.84, length=0.5, fingers=1):
    """The inverter without a guard ring; the n-well has its own tap."""
    stack = rows(wn, wp, length, fingers)
    layout = Layout(name)
    metal = draw(layout, stack)
    label_ports(layout, metal, PORTS, {"in": "input", "out": "output"})
    subckt = subcircuit(name, PORTS, stack)
    return layout, subckt
