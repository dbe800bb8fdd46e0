"""Ratioed current mirror of unit fingers in one strip, with dummies at both ends."""

from .magic import Layout
from .mos import FINGER, LENGTH, check_finger, check_length, check_sizes
from .rows import Row, draw, label_ports
from .spice import Subcircuit
from .units import add_devices, arrange, counts, strip

PARAMETERS = {"kind": str, "width": float, "length": float, "ratios": list}
# ratios bounds each entry, and outputs the number of outputs after the diode
RANGES = {"width": FINGER, "length": LENGTH, "ratios": (1, 8), "outputs": (0, 3)}
OPTIONS = {"kind": ("n", "p")}
RAILS = {"n": "vss", "p": "vdd"}


def core(name, kind="n", width=0.42, length=1.0, ratios=(2, 2)):
    """The mirror without a guard ring; a PMOS mirror has its own n-well tap.

    ratios[0] units form the diode `in`, the others the outputs out1, out2 and on. A single
    count draws the diode alone. The unit pairs are ordered symmetrically about the strip's
    middle.
    """
    if kind not in RAILS:
        raise ValueError(f"mirror kind must be 'n' or 'p', not {kind!r}")
    ratios = counts(ratios, "mirror ratios")
    check_finger(width, "mirror unit")
    check_length(length, "mirror unit")
    check_sizes("current mirror", RANGES, width=width, length=length, outputs=len(ratios) - 1)
    for count in ratios:
        check_sizes("current mirror", RANGES, ratios=count)
    rail = RAILS[kind]
    outputs = [f"out{i}" for i in range(1, len(ratios))]
    slots = arrange(list(zip(["in"] + outputs, ratios)))
    stack = [Row([strip(kind, width, length, slots, "in", rail, "M")], tap=kind == "p")]
    layout = Layout(name)
    metal = draw(layout, stack)
    ports = ["in"] + outputs + [rail]
    label_ports(layout, metal, ports, {"in": "input", **{net: "output" for net in outputs}})
    subckt = Subcircuit(name, ports)
    add_devices(subckt, stack, [rail])
    return layout, subckt
