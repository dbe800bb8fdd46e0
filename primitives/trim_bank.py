"""Binary-weighted PMOS mirror bank with a series PMOS switch on each group."""

from .magic import Layout
from .mos import FINGER, LENGTH, MosRow, check_finger, check_length, check_sizes
from .rows import Row, RoutingError, draw, label_ports
from .spice import Subcircuit
from .units import add_devices, arrange, fold, strip

BITS = 4
PORTS = ["pref", "out"] + [f"trim{k}_n" for k in range(BITS)] + ["vdd"]
PARAMETERS = {"width": float, "length": float, "base": int, "reference": int,
              "switch_width": float, "switch_length": float, "units_per_row": int}
# A switch longer than 2 um can widen the switch row so far past a narrow unit array that
# its diffusion stands over 15 um from the units' n-tap (LU.3).
RANGES = {"width": FINGER, "length": LENGTH, "base": (1, 64), "reference": (1, 64),
          "switch_width": FINGER, "switch_length": (LENGTH[0], 2.0), "units_per_row": (2, 16)}
OPTIONS = {}


def _whole(value, least, what):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise ValueError(f"trim bank: {what} must be a whole number of at least {least}, "
                         f"not {value!r}")


def rows(width=0.42, length=4.0, base=16, reference=16, switch_width=0.84, switch_length=0.5,
         units_per_row=4, out="out"):
    """Unit rows with the reference diode among them, then the switch row, bottom to top.

    The switches conduct while their gates are low, so the trim inputs are active-low and out
    carries (base + code) units of the reference current, trim3_n being the MSB. The units are
    folded into rows in a point-symmetric order.
    """
    _whole(base, 1, "the base units")
    _whole(reference, 1, "the reference units")
    _whole(units_per_row, 2, "the units per row")
    if units_per_row % 2:
        raise ValueError(f"trim bank: units per row must be even, not {units_per_row}, "
                         "since neighbouring units share a drain")
    check_finger(width, "trim bank unit")
    check_length(length, "trim bank unit")
    check_finger(switch_width, "trim bank switch")
    check_length(switch_length, "trim bank switch")
    check_sizes("trim bank", RANGES, width=width, length=length, base=base, reference=reference,
                switch_width=switch_width, switch_length=switch_length,
                units_per_row=units_per_row)
    groups = [("pref", reference), (out, base)] + [(f"group{k}", 2 ** k) for k in range(BITS)]
    folded = fold(arrange(groups), units_per_row // 2, "vdd")
    stack = [Row([strip("p", width, length, slots, "pref", "vdd", f"U{r}_")], tap=True)
             for r, slots in enumerate(folded)]
    # switches share their drains on out, gates above
    switches = [MosRow("p", switch_width, [f"group{k}", out, f"group{k + 1}"],
                       [(f"trim{k}_n", switch_length), (f"trim{k + 1}_n", switch_length)],
                       bulk="vdd", gate_side="above", prefix=f"S{k}_")
                for k in range(0, BITS, 2)]
    stack.append(Row(switches))
    return stack


def core(name, width=0.42, length=4.0, base=16, reference=16, switch_width=0.84,
         switch_length=0.5, units_per_row=4):
    """The bank without a guard ring; each row of units has its own n-well tap."""
    stack = rows(width, length, base, reference, switch_width, switch_length, units_per_row)
    layout = Layout(name)
    try:
        metal = draw(layout, stack)
    except RoutingError as error:
        # under about 0.57 um a gate column reaches the source-drain column of the row below
        raise RoutingError(f"trim bank: {error}; a longer unit or another units_per_row "
                           "routes") from error
    label_ports(layout, metal, PORTS, dict.fromkeys(PORTS, "input") | {"out": "output", "vdd": "inout"})
    subckt = Subcircuit(name, PORTS)
    add_devices(subckt, stack, ["vdd"] + [f"group{k}" for k in range(BITS)])
    return layout, subckt
