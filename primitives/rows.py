"""Stacked MOS rows wired on one metal2 track a net in each channel, joined across channels on metal3.

Each row sends its gate contacts into the channel on its gate side and its sources and drains
into the channel on the other side. A stub of metal1 runs from every terminal to its net's
track. Where a stub from the row below and one from the row above share a column, the lower
one's track must lie below the upper one's, and the tracks of a channel are ordered to meet
that. A net with tracks in more than one channel gets a vertical metal3 joiner.
"""

from dataclasses import dataclass, field

from .magic import Layout, snap
from .mos import STUB, VIA_PAD, stub, vias
from .rules import rule
from .spice import Subcircuit

PITCH = 0.46                                   # metal2 track pitch
TAP = snap(rule("licon.1") + 2 * rule("licon.7"))
VIA2 = rule("via2.1a")
VIA2_PAD = snap(VIA2 + 2 * 0.045)              # metal2 along the track, via2.4a
VIA2_M3 = snap(0.2 + 2 * 0.065)                # metal3 over via2, met3.4
JOINER_PITCH = snap(VIA2_M3 + rule("met3.2"))
TRACK_GAP = snap(max(VIA2_PAD, VIA_PAD) + rule("met2.2"))   # end to end on one level
REACH = snap(VIA_PAD / 2 + STUB / 2 + rule("met1.2"))   # columns closer than this collide
SEGMENT_GAP = rule("diff/tap.15a")
ROW_GAP = 0.3                                  # poly, diffusion and li of facing rows
WELL_GAP = snap(rule("diff/tap.9") + rule("diff/tap.17"))


class RoutingError(ValueError):
    pass


@dataclass
class Row:
    segments: list                 # MosRow strips from left to right
    tap: bool = False              # n-well tap strip between a PMOS row and its source-drain channel
    x: float = 0.0
    y: float = 0.0
    terminals: dict = field(default_factory=dict)

    def __post_init__(self):
        if not self.segments:
            raise ValueError("a row needs at least one MOS strip")
        kinds = {s.kind for s in self.segments}
        sides = {s.gate_side for s in self.segments}
        if len(kinds) != 1 or len(sides) != 1:
            raise ValueError("the strips of a row share their kind and gate side")
        widths = {s.width for s in self.segments}
        if len(widths) != 1:
            raise ValueError("the strips of a row share their width")
        self.kind, self.gate_side, self.width = kinds.pop(), sides.pop(), widths.pop()
        if self.tap and self.kind != "p":
            raise ValueError("only a PMOS row carries an n-well tap strip")

    @property
    def length(self):
        return snap(sum(s.length for s in self.segments) + SEGMENT_GAP * (len(self.segments) - 1))

    def extent(self, side):
        """How far the row's shapes reach past its diffusion on one side."""
        poly = self.segments[0].gate_reach if side == self.gate_side else rule("poly.8")
        if side != self.gate_side and self.tap:
            return max(poly, snap(rule("diff/tap.3") + TAP))
        return poly

    def devices(self):
        return [d for s in self.segments for d in s.devices()]


def _draw_row(layout, row, x, y):
    """Paint the strips and the tap; returns the gate and source-drain terminals."""
    sd_all, gate_all = [], []
    for strip in row.segments:
        sd, gates = strip.draw(layout, x, y)
        sd_all += sd
        gate_all += gates
        x = snap(x + strip.length + SEGMENT_GAP)
    if row.tap:
        _tap(layout, row, sd_all, y)
    return gate_all, sd_all


def _tap(layout, row, sd, y):
    """N-well tap beside the row, joined by li to the sources and drains on the bulk net.

    The contact runs the whole length of the strip, since Magic's LU.3 wants every P-diffusion
    within 15 um of an n-tap contact, and the bulk columns of long-gate rows stand further
    apart than that.
    """
    bulk = row.segments[0].bulk
    columns = [t for t in sd if t.net == bulk]
    if not columns:
        raise RoutingError(f"row tap: no source or drain on the bulk net {bulk}")
    gap = rule("diff/tap.3")
    if row.gate_side == "above":
        t1 = snap(y - gap)
        t0 = snap(t1 - TAP)
    else:
        t0 = snap(y + row.width + gap)
        t1 = snap(t0 + TAP)
    x0, x1 = row.x, snap(row.x + row.length)
    layout.rect("mvnsd", x0, t0, x1, t1)
    tc, half = snap((t0 + t1) / 2), rule("licon.1") / 2
    layout.rect("mvnsc", snap(x0 + rule("licon.7")), snap(tc - half), snap(x1 - rule("licon.7")),
                snap(tc + half))
    layout.rect("locali", x0, snap(tc - half), x1, snap(tc + half))
    for t in columns:
        lo, hi = (snap(tc - half), y) if row.gate_side == "above" else \
                 (snap(y + row.width), snap(tc + half))
        layout.rect("locali", snap(t.x - half), lo, snap(t.x + half), hi)


def _centre(t):
    return snap((t.y0 + t.y1) / 2)


def levels(below, above, spans):
    """Level of each net's track in a channel, counted from the bottom, and the number of levels.

    below and above are (net, x) of the terminals whose stubs enter from each side, and spans
    gives each net's (x0, x1). A column shared by two nets puts the lower row's net on a lower
    level, and nets whose spans leave room between them share a level. A cycle cannot be routed.
    """
    nets = sorted({n for n, _ in below} | {n for n, _ in above})
    under = {n: set() for n in nets}
    for nb, xb in below:
        for na, xa in above:
            if nb != na and abs(xb - xa) < REACH - 1e-9:
                under[na].add(nb)
    weight = {n: sum(1 for m, _ in above if m == n) - sum(1 for m, _ in below if m == n)
              for n in nets}
    out, left = {}, set(nets)
    while left:
        ready = [n for n in left if not (under[n] & left)]
        if not ready:
            raise RoutingError(f"stubs cross in a channel among nets {', '.join(sorted(left))}")
        level = len(set(out.values()))
        end = None
        for n in sorted(ready, key=lambda n: (weight[n] > 0, spans[n][0], n)):
            if end is None or spans[n][0] >= end + TRACK_GAP - 1e-9:
                out[n] = level
                end = spans[n][1]
        left -= {n for n in out if out[n] == level}
    return out, len(set(out.values()))


def _row_gap(lower, upper):
    """Distance from the lower row's diffusion top to the upper row's diffusion bottom."""
    gap = snap(lower.extent("above") + ROW_GAP + upper.extent("below"))
    if lower.kind != upper.kind:
        nrow, prow, p_side = (lower, upper, "below") if lower.kind == "n" else (upper, lower, "above")
        p_reach = prow.extent(p_side) if (prow.tap and prow.gate_side != p_side) else 0.0
        gap = max(gap, snap(WELL_GAP + p_reach))
    return gap


def draw(layout, rows):
    """Place the rows bottom to top at x = 0 and wire every net; returns the net's metal."""
    if not rows:
        raise ValueError("no rows to draw")
    kinds = [r.kind for r in rows]
    p_index = [i for i, k in enumerate(kinds) if k == "p"]
    if p_index and p_index != list(range(p_index[0], p_index[-1] + 1)):
        raise ValueError("the PMOS rows must be neighbours, to share one n-well")
    # terminals of each row drawn at the origin, to size the channels
    probe = []
    for row in rows:
        scratch = Layout("probe")
        probe.append(_draw_row(scratch, row, row.x, 0.0))
    # channel i lies below row i
    entering = [([], []) for _ in range(len(rows) + 1)]   # (from below, from above)
    for i, row in enumerate(rows):
        gates, sd = probe[i]
        low, high = (gates, sd) if row.gate_side == "below" else (sd, gates)
        entering[i][1].extend(low)
        entering[i + 1][0].extend(high)
    spans = [{} for _ in entering]
    for i, (below, above) in enumerate(entering):
        for t in below + above:
            x0, x1 = spans[i].get(t.net, (t.x, t.x))
            spans[i][t.net] = (min(x0, t.x), max(x1, t.x))
    joiners = _joiners(spans)
    for net, x in joiners.items():
        for channel in spans:
            if net in channel:
                x0, x1 = channel[net]
                channel[net] = (min(x0, x), max(x1, x))
    placed = [levels([(t.net, t.x) for t in b], [(t.net, t.x) for t in a], spans[i])
              for i, (b, a) in enumerate(entering)]
    # row heights
    for i, row in enumerate(rows):
        if not i:
            row.y = 0.0
            continue
        lower = rows[i - 1]
        base = snap(lower.y + lower.width + _row_gap(lower, row))
        below, above = entering[i]
        lo = lower.y + (max(_centre(t) for t in below) if below else lower.width)
        hi = min(_centre(t) for t in above) if above else 0.0
        row.y = max(base, snap(lo + max(placed[i][1] - 1, 0) * PITCH - hi))
    # paint
    terminals = []
    for row in rows:
        gates, sd = _draw_row(layout, row, row.x, row.y)
        terminals.append((gates, sd))
    entering = [([], []) for _ in range(len(rows) + 1)]
    for i, row in enumerate(rows):
        gates, sd = terminals[i]
        low, high = (gates, sd) if row.gate_side == "below" else (sd, gates)
        entering[i][1].extend(low)
        entering[i + 1][0].extend(high)
    metal = {}
    half = max(VIA2_PAD, VIA_PAD) / 2
    for i, (below, above) in enumerate(entering):
        level, count = placed[i]
        if not count:
            continue
        if below:
            start = max(_centre(t) for t in below)
        else:
            start = snap(min(_centre(t) for t in above) - (count - 1) * PITCH)
        ys = {n: snap(start + k * PITCH) for n, k in level.items()}
        # short stubs grow away from the channel
        for t in below:
            stub(layout, t, ys[t.net], short_end="bottom")
        for t in above:
            stub(layout, t, ys[t.net], short_end="top")
        for net in level:
            vias(layout, [t.x for t in below + above if t.net == net], ys[net])
        for net, (x0, x1) in sorted(spans[i].items()):
            yc = ys[net]
            # as tall as the via pads, so that no pad leaves a notch
            box = layout.rect("metal2", snap(x0 - half), snap(yc - VIA_PAD / 2), snap(x1 + half),
                              snap(yc + VIA_PAD / 2))
            metal.setdefault(net, {"tracks": [], "joiner": None})["tracks"].append(box)
    for net, x in joiners.items():
        ys = [snap((b.y0 + b.y1) / 2) for b in metal[net]["tracks"]]
        metal[net]["joiner"] = _joiner(layout, x, ys)
    _well(layout, rows)
    return metal


def _joiners(spans):
    """x of the metal3 joiner of each net with tracks in more than one channel."""
    found = {}
    for channel in spans:
        for net, (x0, x1) in channel.items():
            found.setdefault(net, []).append((x0 + x1) / 2)
    wanted = sorted((sum(xs) / len(xs), net) for net, xs in found.items() if len(xs) > 1)
    out, last = {}, None
    for x, net in wanted:
        x = snap(x)
        if last is not None and x < last + JOINER_PITCH:
            x = snap(last + JOINER_PITCH)
        out[net] = x
        last = x
    return out


def _joiner(layout, x, ys):
    half, m3 = VIA2 / 2, VIA2_M3 / 2
    for yc in ys:
        layout.rect("metal2", snap(x - VIA2_PAD / 2), snap(yc - half), snap(x + VIA2_PAD / 2),
                    snap(yc + half))
        layout.rect("via2", snap(x - half), snap(yc - half), snap(x + half), snap(yc + half))
    return layout.rect("metal3", snap(x - m3), snap(min(ys) - m3), snap(x + m3), snap(max(ys) + m3))


def _well(layout, rows):
    """One n-well over the PMOS rows and their taps."""
    prows = [r for r in rows if r.kind == "p"]
    if not prows:
        return
    enclosure = rule("diff/tap.17")
    x0 = min(r.x for r in prows)
    x1 = max(r.x + r.length for r in prows)
    lows, highs = [], []
    for r in prows:
        below = r.extent("below") if (r.tap and r.gate_side == "above") else 0.0
        above = r.extent("above") if (r.tap and r.gate_side == "below") else 0.0
        lows.append(r.y - below)
        highs.append(r.y + r.width + above)
    layout.rect("nwell", snap(x0 - enclosure), snap(min(lows) - enclosure),
                snap(x1 + enclosure), snap(max(highs) + enclosure))


def label_ports(layout, metal, names, directions):
    """Port on each net's first metal2 track; supplies by name, others as given or inout."""
    for net in names:
        use = {"vdd": "power", "vss": "ground"}.get(net, "signal")
        layout.port(net, "metal2", metal[net]["tracks"][0], use, directions.get(net, "inout"))


def subcircuit(name, ports, stack):
    """Every device of the rows, drain, gate, source and bulk as drawn."""
    subckt = Subcircuit(name, ports)
    for row in stack:
        for d in row.devices():
            subckt.device(d.name, d.model, [d.drain, d.gate, d.source, d.bulk], w=d.width, l=d.length)
    return subckt
