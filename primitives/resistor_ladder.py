"""Resistor ladder: res_high_po segments side by side, joined at alternate ends by li."""

import math

from .guard_ring import MARGIN
from .magic import Box, Layout, on_grid, snap
from .mos import SizeError, check_sizes
from .rules import rule
from .spice import Subcircuit

MODEL = "sky130_fd_pr__res_high_po"
PORTS = ["top", "bottom", "vss"]
PARAMETERS = {"width": float, "segment_length": float, "segments": int}

# the widths at which the kit draws and characterises high_po (its _0p35 to _5p73 cells)
KIT_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
# Magic extracts l as the drawn body plus 0.16 um, so the body is drawn that much
# shorter than the model's l.
EXTRACTED_EXTRA = 0.16
# The body is itself held to P+ poly.1a across the resistor. The kit's own cells allow
# l = 0.50, whose 0.34 um body Magic flags.
MIN_LENGTH = snap(rule("P+ poly.1a") + EXTRACTED_EXTRA)
RANGES = {"segment_length": (MIN_LENGTH, 100.0), "segments": (1, 48)}
OPTIONS = {"width": KIT_WIDTHS}

END = rule("licon.1c + li.5")
SPACING = rule("poly.2")
CONTACT = rule("mcon.1")
BAR = snap(CONTACT + 2 * rule("met1.5"))
# The ring's diffusion sits MARGIN outside the core's bounding box, short of poly.9 from
# the resistor, so the outermost li and metal1 reach this far past the resistor.
KEEP = snap(rule("poly.9") - MARGIN)


def check(width, segment_length, segments):
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < 1:
        raise SizeError(f"segments must be a whole number of at least 1, not {segments!r}")
    for key, value in (("width", width), ("segment_length", segment_length)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizeError(f"{key} must be a number of um, not {value!r}")
        on_grid(value)
    if width < rule("P+ poly.1a") - 1e-9:
        raise SizeError(f"width {width} um is under P+ poly.1a ({rule('P+ poly.1a')} um)")
    if not any(abs(width - w) < 1e-9 for w in KIT_WIDTHS):
        raise SizeError(f"width {width} um is not one of the kit's high_po widths {KIT_WIDTHS}")
    if segment_length < MIN_LENGTH - 1e-9:
        raise SizeError(f"segment length {segment_length} um is under {MIN_LENGTH} um, a body "
                        f"of P+ poly.1a ({rule('P+ poly.1a')} um)")
    check_sizes("resistor ladder", RANGES, segment_length=segment_length, segments=segments)


def _strap(layout, contact):
    """mcon strip and metal1 bar along a resistor contact; returns the metal1."""
    xc = snap((contact.x0 + contact.x1) / 2)
    inset = rule("li.5")
    cut = Box(snap(xc - CONTACT / 2), snap(contact.y0 + inset), snap(xc + CONTACT / 2),
              snap(contact.y1 - inset))
    layout.paint("mcon", cut)
    return Box(snap(cut.x0 - rule("met1.4")), snap(cut.y0 - rule("met1.5")),
               snap(cut.x1 + rule("met1.4")), snap(cut.y1 + rule("met1.5")))


def core(name, width=0.35, segment_length=49.5, segments=20):
    """The ladder without a guard ring. Segment 0's lower end is bottom; the body is the substrate."""
    check(width, segment_length, segments)
    body = snap(segment_length - EXTRACTED_EXTRA)
    pitch = snap(width + SPACING)
    upper = snap(END + body)
    height = snap(upper + END)
    layout = Layout(name)
    lower_ends, upper_ends = [], []
    for i in range(segments):
        x0 = snap(i * pitch)
        x1 = snap(x0 + width)
        lower_ends.append(layout.rect("xpc", x0, 0.0, x1, END))
        layout.rect("xhrpoly", x0, END, x1, upper)
        upper_ends.append(layout.rect("xpc", x0, upper, x1, height))

    # joins at alternate ends
    for i in range(segments - 1):
        ends, reach = (upper_ends, KEEP) if i % 2 == 0 else (lower_ends, -KEEP)
        a, b = ends[i], ends[i + 1]
        layout.paint("locali", Box(a.x0, min(a.y0, snap(a.y0 + reach)), b.x1,
                                   max(a.y1, snap(a.y1 + reach))))

    # terminals
    last = segments - 1
    top_end = upper_ends[last] if last % 2 == 0 else lower_ends[last]
    terminals = {"bottom": lower_ends[0], "top": top_end}
    bars = {}
    for port, contact in terminals.items():
        reach = KEEP if contact.y0 > 0 else -KEEP
        layout.paint("locali", Box(contact.x0, min(contact.y0, snap(contact.y0 + reach)),
                                   contact.x1, max(contact.y1, snap(contact.y1 + reach))))
        bars[port] = _strap(layout, contact)
    for port in ("top", "bottom"):
        layout.port(port, "metal1", bars[port])

    # substrate tie, carried by the ring
    right = snap(last * pitch + width + KEEP)
    y1 = snap(min(b.y0 for b in bars.values()) - rule("met1.2"))
    layout.port("vss", "metal1", Box(-KEEP, snap(y1 - BAR), right, y1), use="ground")

    subckt = Subcircuit(name, list(PORTS))
    nodes = ["bottom"] + [f"join{i}" for i in range(1, segments)] + ["top"]
    for i in range(segments):
        subckt.device(f"R{i}", MODEL, [nodes[i], nodes[i + 1], "vss"], w=width, l=segment_length)
    return layout, subckt
