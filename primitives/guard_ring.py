"""Guard ring: a PTAP ring to vss or an NTAP ring to vdd around a box, with an optional deep n-well."""

from dataclasses import dataclass

from .magic import Box, Layout, snap
from .mos import via1
from .rules import rule
from .spice import Subcircuit

CONTACT = rule("licon.1")
TAP_OVERLAP = rule("licon.7")
TAP = snap(CONTACT + 2 * TAP_OVERLAP)           # ring diffusion width
METAL = snap(rule("mcon.1") + 2 * rule("met1.5"))
MARGIN = 0.45       # core to ring: covers diff/tap.20 from a P-diffusion 0.33 inside its n-well
HVI_GROWTH = 0.185  # Magic's GDS output grows the HVI marker this far past MV diffusion and taps
HVI_MERGE = 0.69    # and closes gaps narrower than this
MV_LAYERS = ["mvndiff", "mvpdiff", "mvnsd", "mvpsd"]


@dataclass
class Ring:
    kind: str          # "ptap" or "ntap"
    inner: Box         # box the ring encloses, its diffusion starts here
    outer: Box         # outside of everything the ring draws
    metal: Box         # bottom side of the ring's metal1, where its port sits


def _frame(layout, layer, box, width):
    """Four sides of a rectangular frame of the given width, outside box."""
    o = box.grow(width)
    layout.rect(layer, o.x0, o.y0, o.x1, box.y0)
    layout.rect(layer, o.x0, box.y1, o.x1, o.y1)
    layout.rect(layer, o.x0, box.y0, box.x0, box.y1)
    layout.rect(layer, box.x1, box.y0, o.x1, box.y1)
    return o


def tap_ring(layout, kind, inner):
    """Tap diffusion, contacts, li, mcon and metal1 in a ring whose inside edge is inner."""
    diff, contact = ("mvpsd", "mvpsc") if kind == "ptap" else ("mvnsd", "mvnsc")
    outer = _frame(layout, diff, inner, TAP)
    centre = inner.grow(TAP_OVERLAP)
    _frame(layout, "locali", centre.grow(-rule("li.5")), snap(CONTACT + 2 * rule("li.5")))
    _frame(layout, contact, centre, CONTACT)
    _frame(layout, "mcon", centre, CONTACT)
    metal_in = centre.grow(-(METAL - CONTACT) / 2)
    _frame(layout, "metal1", metal_in, METAL)
    bottom = Box(metal_in.x0 - METAL, metal_in.y0 - METAL, metal_in.x1 + METAL, metal_in.y0)
    return outer, bottom


def draw(layout, kind, inner, dnw=False, wells=None):
    """Draw the ring around inner into layout.

    wells is the box of the n-wells inside, which the deep n-well's own n-well ring keeps
    nwell.8 away from.
    """
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"ring kind must be 'ptap' or 'ntap', not {kind!r}")
    if dnw and kind != "ptap":
        raise ValueError("the deep n-well option encloses a PTAP ring (the isolated p-well tap)")
    outer, metal = tap_ring(layout, kind, inner)
    if kind == "ntap":
        enclosure = rule("diff/tap.19")
        outer = _frame(layout, "nwell", inner.grow(-enclosure), snap(TAP + 2 * enclosure))
    if dnw:
        # n-well ring over the deep n-well edge, with its own NTAP ring to vdd
        inside = rule("nwell.5a, 7")
        well_width = snap(inside + rule("nwell.5a"))
        enclosure = rule("diff/tap.19")
        well_in = outer.grow(snap(rule("diff/tap.20") - enclosure))
        if wells is not None:
            well_in = well_in.union(wells.grow(rule("nwell.8")))
        well_out = _frame(layout, "nwell", well_in, well_width)
        tap_in = well_in.grow(enclosure)
        _, dnw_metal = tap_ring(layout, "ntap", tap_in)
        layout.paint("dnwell", well_out.grow(-rule("nwell.5a")))
        outer = well_out
        return Ring(kind, inner, outer, metal), dnw_metal
    return Ring(kind, inner, outer, metal), None



SPACING = {"metal1": rule("met1.2"), "metal2": rule("met2.2")}


def _overlap(a, b):
    return a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1


def _touch(a, b):
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


def _tie(layout, core_layout, net, b, ring_metal_x, layer):
    """Run a core port's own layer sideways onto a ring side's metal1, with a via1 from metal2.

    The run crosses the core at the port's height, so any other shape of that layer beside
    the port's track would be shorted to the ring. Such a core is refused before the run is
    drawn.
    """
    if layer not in SPACING:
        raise ValueError(f"{core_layout.name}: the {net} port is on {layer}, and the ring ties "
                         f"only {' or '.join(SPACING)}")
    x0, x1 = (ring_metal_x[0], b.x1) if ring_metal_x[0] < b.x0 else (b.x0, ring_metal_x[1])
    clearance = Box(x0, b.y0, x1, b.y1).grow(SPACING[layer])
    for other in core_layout.shapes_of(layer):
        if _overlap(other, clearance) and not _touch(other, b):
            raise ValueError(f"{core_layout.name}: the {net} tie to the ring runs on {layer} at "
                             f"y {b.y0:g} to {b.y1:g} um and would cross the {layer} at "
                             f"x {other.x0:g} to {other.x1:g} um; the {net} track must be the "
                             "first on its level from the ring's side")
    layout.rect(layer, x0, b.y0, x1, b.y1)
    if layer == "metal2":
        yc = snap((b.y0 + b.y1) / 2)
        via1(layout, snap((ring_metal_x[0] + ring_metal_x[1]) / 2), yc)


def _hvi_clear(core_layout, inner):
    """Ring box whose HVI merges with the core's on every side or clears it on every side.

    Magic's GDS grows HVI past thick-oxide diffusion and closes gaps under 0.69 um. Where the
    ring's HVI merged with the core's on one side and not on the next, the corner left a
    sliver that KLayout's hvi.2a flags, so then every side is moved out to hvi.5.
    """
    try:
        diffusion = core_layout.bbox(MV_LAYERS).grow(HVI_GROWTH)
    except ValueError:
        return inner        # no thick-oxide device, as in the resistor ladder
    try:
        core = diffusion.union(core_layout.bbox(["nwell"]))
    except ValueError:
        core = diffusion
    ring = inner.grow(-HVI_GROWTH)
    gaps = [core.x0 - ring.x0, core.y0 - ring.y0, ring.x1 - core.x1, ring.y1 - core.y1]
    if all(g < HVI_MERGE for g in gaps):
        return inner
    return inner.union(core.grow(snap(rule("hvi.5") + HVI_GROWTH + 0.01)))


def enclose(name, core_layout, core_subckt, kind="ptap", dnw=False):
    """Stand-alone instance: the core placed inside its own guard ring, ports in the top cell."""
    if kind == "ntap" and core_layout.shapes_of("mvndiff"):
        raise ValueError(f"{name}: an NTAP ring fills its inside with n-well, so it takes a core "
                         "without NMOS devices; this one needs a PTAP ring")
    # the n-wells inside an NTAP ring or over a deep n-well join the ring's vdd
    wells = {nodes[3] for _, model, nodes, _ in core_subckt.devices if "pfet" in model}
    if (kind == "ntap" or dnw) and wells - {"vdd"}:
        raise ValueError(f"{name}: the core's n-well is on {', '.join(sorted(wells - {'vdd'}))}, "
                         "which the ring would join to vdd")
    layout = Layout(name)
    layout.place(core_layout, 0.0, 0.0, "core")
    inner = core_layout.bbox().grow(MARGIN)
    if kind == "ptap":
        inner = _hvi_clear(core_layout, inner)
    try:
        wells = core_layout.bbox(["nwell"])
    except ValueError:
        wells = None
    ring, dnw_metal = draw(layout, kind, inner, dnw, wells)
    if kind == "ntap":
        layout.paint("nwell", inner)
    ring_net = "vss" if kind == "ptap" else "vdd"
    left = (ring.metal.x0, snap(ring.metal.x0 + METAL))
    ports = list(core_subckt.ports)
    for p in core_layout.ports:
        if p.name == ring_net:
            _tie(layout, core_layout, p.name, p.box, left, p.layer)
        if dnw_metal is not None and p.name == "vdd":
            if p.layer != "metal2":
                raise ValueError(f"{name}: the deep n-well ring ties vdd across the p-well ring "
                                 f"on metal2, and this core's vdd is on {p.layer}")
            _tie(layout, core_layout, p.name, p.box, (snap(dnw_metal.x1 - METAL), dnw_metal.x1),
                 p.layer)
        layout.port(p.name, p.layer, p.box, p.use, p.direction)
    if ring_net not in ports:
        layout.port(ring_net, "metal1", ring.metal, use="ground" if ring_net == "vss" else "power")
        ports.append(ring_net)
    if dnw_metal is not None and "vdd" not in ports:
        layout.port("vdd", "metal1", dnw_metal, use="power")
        ports.append("vdd")
    subckt = Subcircuit(name, ports)
    subckt.instance("core", core_subckt, list(core_subckt.ports))
    return layout, subckt
