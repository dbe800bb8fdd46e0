"""Multi-finger g5v0d10v5 MOS row with its contacts, shared by every cell that draws transistors."""

from dataclasses import dataclass

from .magic import GridError, on_grid, snap, snap_up
from .rules import rule

MODELS = {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5"}
MIN_FINGER = 0.42   # narrowest width the g5v0d10v5 models bin


class SizeError(ValueError):
    pass


def check_finger(width, where):
    if width < MIN_FINGER - 1e-9:
        raise SizeError(f"{where}: finger of {width} um is under the {MIN_FINGER} um that the "
                        "g5v0d10v5 models bin")


def check_length(length, where):
    if length < rule("poly.13") - 1e-9:
        raise SizeError(f"{where}: gate length {length} um is under poly.13 ({rule('poly.13')} um)")


# finger widths and lengths that every MOS generator draws, in um
FINGER = (MIN_FINGER, 5.0)
LENGTH = (0.5, 8.0)


def check_sizes(where, ranges, **values):
    """Each size against the range that its generator draws and signs off.

    A range of floats is in um, whose values must lie on the 5 nm grid since a width drawn
    snapped would not match its netlist. A range of whole numbers counts fingers or units.
    """
    for key, value in values.items():
        low, high = ranges[key]
        unit = " um" if isinstance(low, float) else ""
        if value < low - 1e-9:
            raise SizeError(f"{where}: {key} of {value}{unit} is under the smallest drawn, "
                            f"{low}{unit}")
        if value > high + 1e-9:
            raise SizeError(f"{where}: {key} of {value}{unit} is over the largest drawn and "
                            f"signed off, {high}{unit}")
        if unit:
            try:
                on_grid(value)
            except GridError:
                raise SizeError(f"{where}: {key} of {value} um is off the 5 nm grid") from None


# geometry derived from the rules
CONTACT = rule("licon.1")
CONTACT_TO_GATE = 0.06                     # licon.11 0.055 and licon.5c 0.06
SOURCE_DRAIN = snap(CONTACT + 2 * CONTACT_TO_GATE)
GATE_CONTACT_GAP = rule("licon.9")          # poly contact to diffusion, P side rule for both
STUB = rule("via.1a")                       # metal1 stub width, wide enough for via1
VIA_PAD = snap(STUB + 2 * 0.03)             # KLayout via.5a and m2.5 want 0.085 on two adjacent edges
MCON_OVERLAP = rule("met1.5")
LI_OVERLAP = rule("li.5")


@dataclass
class Terminal:
    net: str
    x: float        # column centre
    y0: float       # extent of the mcon landing
    y1: float


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float


class MosRow:
    """Diffusion strip with a gate between each pair of neighbouring nodes.

    nodes are the source and drain nets from left to right, gates are (net, length)
    pairs, one fewer than nodes. The poly contacts sit on gate_side ("below" or "above").
    """

    def __init__(self, kind, width, nodes, gates, bulk, gate_side="below", prefix="M",
                 metal=True):
        if kind not in MODELS:
            raise ValueError(f"MOS kind must be 'n' or 'p', not {kind!r}")
        if len(gates) != len(nodes) - 1 or not gates:
            raise ValueError("a row needs one gate between each pair of nodes")
        if gate_side not in ("below", "above"):
            raise ValueError(f"gate_side must be 'below' or 'above', not {gate_side!r}")
        check_finger(width, f"{kind}MOS row")
        for net, length in gates:
            check_length(length, f"gate {net}")
        self.kind, self.width, self.nodes, self.gates = kind, width, nodes, gates
        self.bulk, self.gate_side, self.prefix = bulk, gate_side, prefix
        self.metal = metal      # mcon on every terminal, for metal1 stubs

    @property
    def length(self):
        return snap(SOURCE_DRAIN * len(self.nodes) + sum(l for _, l in self.gates))

    @property
    def gate_reach(self):
        """How far the poly runs past the diffusion on the contact side."""
        return snap(GATE_CONTACT_GAP + CONTACT + rule("licon.8"))

    def devices(self):
        out = []
        for i, (net, length) in enumerate(self.gates):
            left, right = self.nodes[i], self.nodes[i + 1]
            out.append(Device(f"{self.prefix}{i}", MODELS[self.kind], right, net, left,
                              self.bulk, self.width, length))
        return out

    def draw(self, layout, x0, y0):
        """Paint the row with its lower left diffusion corner at (x0, y0); return the terminals."""
        w = self.width
        diff, contact = ("mvndiff", "mvndc") if self.kind == "n" else ("mvpdiff", "mvpdc")
        layout.rect(diff, x0, y0, snap(x0 + self.length), snap(y0 + w))
        overhang = rule("poly.8")
        sd, gates = [], []
        x = x0
        for i, node in enumerate(self.nodes):
            cx = snap(x + SOURCE_DRAIN / 2)
            c0, c1 = snap(cx - CONTACT / 2), snap(cx + CONTACT / 2)
            layout.rect("locali", c0, snap(y0 + CONTACT_TO_GATE - LI_OVERLAP), c1,
                        snap(y0 + w - CONTACT_TO_GATE + LI_OVERLAP))
            layout.rect(contact, c0, snap(y0 + CONTACT_TO_GATE), c1, snap(y0 + w - CONTACT_TO_GATE))
            ym = snap(y0 + w / 2)
            m0, m1 = snap(ym - CONTACT / 2), snap(ym + CONTACT / 2)
            if self.metal:
                layout.rect("mcon", c0, m0, c1, m1)
            sd.append(Terminal(node, cx, m0, m1))
            x = snap(x + SOURCE_DRAIN)
            if i == len(self.gates):
                break
            net, length = self.gates[i]
            gx0, gx1 = x, snap(x + length)
            gx = snap((gx0 + gx1) / 2)
            if self.gate_side == "below":
                p1 = snap(y0 - GATE_CONTACT_GAP)
                p0 = snap(p1 - CONTACT)
                layout.rect("poly", gx0, snap(p0 - rule("licon.8")), gx1, snap(y0 + w + overhang))
            else:
                p0 = snap(y0 + w + GATE_CONTACT_GAP)
                p1 = snap(p0 + CONTACT)
                layout.rect("poly", gx0, snap(y0 - overhang), gx1, snap(p1 + rule("licon.8")))
            k0, k1 = snap(gx - CONTACT / 2), snap(gx + CONTACT / 2)
            pad = max(0.01, snap_up((rule("li.6") / (CONTACT + 2 * LI_OVERLAP) - CONTACT) / 2))
            layout.rect("locali", snap(k0 - LI_OVERLAP), snap(p0 - pad), snap(k1 + LI_OVERLAP),
                        snap(p1 + pad))
            layout.rect("pc", k0, p0, k1, p1)
            if self.metal:
                layout.rect("mcon", k0, p0, k1, p1)
            gates.append(Terminal(net, gx, p0, p1))
            x = gx1
        return sd, gates


def stub(layout, terminal, y, short_end="top"):
    """Metal1 from a terminal's mcon to height y, where the via1 of its track is centred.

    A stub under the minimum length is lengthened at short_end ("top" or "bottom"). The via
    is drawn by vias(), which merges the pads of one net's columns on a track.
    """
    half = STUB / 2
    x0, x1 = snap(terminal.x - half), snap(terminal.x + half)
    lo = min(snap(terminal.y0 - MCON_OVERLAP), snap(y - half))
    hi = max(snap(terminal.y1 + MCON_OVERLAP), snap(y + half))
    if hi - lo < 0.35:
        if short_end == "top":
            hi = snap(lo + 0.35)
        else:
            lo = snap(hi - 0.35)
    layout.rect("metal1", x0, lo, x1, hi)


# columns of one net closer than this share one via and one pad on each metal
MERGE = snap(VIA_PAD + max(rule("met1.2"), rule("met2.2")))


def groups(xs):
    """Columns of one net on one track, gathered into runs whose neighbours are under MERGE apart."""
    out = []
    for x in sorted(set(xs)):
        if out and x - out[-1][-1] < MERGE - 1e-9:
            out[-1].append(x)
        else:
            out.append([x])
    return out


def vias(layout, xs, y):
    """via1 at every column of one net on a track at height y, one merged via for each run.

    Two separate vias under MERGE apart break via.2 or leave a metal notch under met1.2 and
    met2.2. Magic cuts a merged via into an array of via1 squares when it writes GDS.
    """
    for run in groups(xs):
        via1(layout, run[0], y, run[-1])


def via1(layout, x, y, x_end=None):
    """via1 with metal1 and metal2 pads that enclose it on all sides, from x to x_end."""
    x_end = x if x_end is None else x_end
    half, pad = STUB / 2, VIA_PAD / 2
    for layer in ("metal1", "metal2"):
        layout.rect(layer, snap(x - pad), snap(y - pad), snap(x_end + pad), snap(y + pad))
    layout.rect("via1", snap(x - half), snap(y - half), snap(x_end + half), snap(y + half))
