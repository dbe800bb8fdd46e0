"""PMOS MOS capacitor: gate on one plate, source, drain and n-well tied to vdd or vss."""

from .magic import Layout, snap
from .mos import CONTACT, FINGER, LENGTH, MosRow, check_finger, check_length, check_sizes
from .rules import rule
from .spice import Subcircuit

TAP = snap(rule("licon.1") + 2 * rule("licon.7"))
BAR = snap(rule("mcon.1") + 2 * rule("met1.5"))
PARAMETERS = {"width": float, "length": float, "fingers": int, "well": str}
RANGES = {"width": FINGER, "length": LENGTH, "fingers": (1, 8)}
OPTIONS = {"well": ("vdd", "vss")}


def _strap(layout, x0, x1, yc):
    """li bar with an mcon strip and metal1 over it, centred at height yc; returns the metal."""
    h = CONTACT / 2
    layout.rect("locali", x0, snap(yc - h), x1, snap(yc + h))
    layout.rect("mcon", snap(x0 + rule("met1.5")), snap(yc - h), snap(x1 - rule("met1.5")), snap(yc + h))
    return layout.rect("metal1", x0, snap(yc - BAR / 2), x1, snap(yc + BAR / 2))


def core(name, width=0.84, length=1.0, fingers=2, well="vdd"):
    """The capacitor without a guard ring, with its own n-well tap."""
    if well not in ("vdd", "vss"):
        raise ValueError(f"well must be tied to 'vdd' or 'vss', not {well!r}")
    if not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"fingers must be a whole number of at least 1, not {fingers!r}")
    check_finger(width, "MOS capacitor")
    check_length(length, "MOS capacitor")
    check_sizes("MOS capacitor", RANGES, width=width, length=length, fingers=fingers)
    row = MosRow("p", width, [well] * (fingers + 1), [("gate", length)] * fingers, bulk=well,
                 gate_side="above", prefix="C", metal=False)
    layout = Layout(name)
    sd, gates = row.draw(layout, 0.0, 0.0)
    x1 = row.length
    # n-well tap under the row, joined to every source and drain by li
    t1 = snap(-rule("diff/tap.3"))
    t0 = snap(t1 - TAP)
    layout.rect("mvnsd", 0.0, t0, x1, t1)
    tc = snap((t0 + t1) / 2)
    layout.rect("mvnsc", rule("licon.7"), snap(tc - CONTACT / 2), snap(x1 - rule("licon.7")),
                snap(tc + CONTACT / 2))
    for t in sd:
        layout.rect("locali", snap(t.x - CONTACT / 2), tc, snap(t.x + CONTACT / 2), 0.0)
    well_metal = _strap(layout, 0.0, x1, tc)
    # gate strap over the poly contacts
    gc = snap((gates[0].y0 + gates[0].y1) / 2)
    half = snap(CONTACT / 2 + rule("li.5"))
    gate_metal = _strap(layout, snap(gates[0].x - half), snap(gates[-1].x + half), gc)
    enclosure = rule("diff/tap.17")
    layout.rect("nwell", -enclosure, snap(t0 - enclosure), snap(x1 + enclosure),
                snap(width + enclosure))
    layout.port("gate", "metal1", gate_metal)
    layout.port(well, "metal1", well_metal, use="power" if well == "vdd" else "ground")
    subckt = Subcircuit(name, ["gate", well])
    for d in row.devices():
        subckt.device(d.name, d.model, [d.drain, d.gate, d.source, d.bulk], w=d.width, l=d.length)
    return layout, subckt
