"""Bias core of the oscillator, its layout and subcircuit from the same rows and cells."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from primitives import guard_ring, mos_capacitor, resistor_ladder, trim_bank
from primitives.magic import Box, Layout, snap
from primitives.mos import VIA_PAD, MosRow, via1
from primitives.rows import JOINER_PITCH, PITCH, TRACK_GAP, VIA2_PAD, Row, RoutingError, _joiner, draw
from primitives.rules import rule
from primitives.spice import Subcircuit
from primitives.units import add_devices, arrange, strip

NAME = "bias_core"
PORTS = ["vdd", "vss", "en", "en_n", "trim0_n", "trim1_n", "trim2_n", "trim3_n", "nbias", "pbias"]
DIRECTIONS = {"vdd": "inout", "vss": "inout", "nbias": "output", "pbias": "output"}
SOURCES = ["vdd", "vss", "pref", "feed"] + [f"group{k}" for k in range(trim_bank.BITS)]
BLOCK_GAP = 1.5         # between blocks of one ring, clear of the n-well and HVI rules
CHANNEL_GAP = 1.0       # from the rings down to the first track of the channel


def _fingers(kind, block, nodes_of, gate, bulk, prefix, gate_side="below"):
    """One strip of block["fingers"] devices, neighbours sharing a node."""
    count = block["fingers"]
    nodes = [nodes_of[k % 2] for k in range(count + 1)]
    return MosRow(kind, block["width"], nodes, [(gate, block["length"])] * count, bulk=bulk,
                  gate_side=gate_side, prefix=prefix)


def pmos_rows(design, diode_net):
    """Bank units and switches, then the ladder switch, then the pbias diode and its pull."""
    stack = trim_bank.rows(**design["bank"], out=diode_net)
    switch = _fingers("p", design["ladder_switch"], ("pref", "ladder_top"), "en_n", "vdd", "L",
                      gate_side="above")
    # beside the trim switches where it has their width
    if switch.width == stack[-1].width:
        stack[-1] = Row(stack[-1].segments + [switch])
    else:
        stack.append(Row([switch]))
    block = design["pbias_diode"]
    diode = strip("p", block["width"], block["length"], arrange([("pbias", block["units"])]),
                  "pbias", "vdd", "D")
    pull = _fingers("p", design["pbias_pull"], ("vdd", "pbias"), "en", "vdd", "Q")
    if diode.width == pull.width:
        stack.append(Row([diode, pull], tap=True))
    else:
        stack += [Row([diode], tap=True), Row([pull], tap=True)]
    return stack


def nmos_rows(design, diode_net):
    """The nbias diode beside the feed that it mirrors, then the feed's en switch."""
    diode, feed = design["nbias_diode"], design["pbias_feed"]
    if (diode["width"], diode["length"]) == (feed["width"], feed["length"]) and diode_net == "nbias":
        mirror = [strip("n", diode["width"], diode["length"],
                        arrange([("nbias", diode["units"]), ("feed", feed["units"])]),
                        "nbias", "vss", "M")]
    else:
        mirror = [strip("n", diode["width"], diode["length"], arrange([(diode_net, diode["units"])]),
                        diode_net, "vss", "M"),
                  strip("n", feed["width"], feed["length"], arrange([("feed", feed["units"])]),
                        "nbias", "vss", "F")]
    rows = [Row(mirror)] if len({s.width for s in mirror}) == 1 else [Row([s]) for s in mirror]
    rows.append(Row([_fingers("n", design["feed_switch"], ("feed", "pbias"), "en", "vss", "E")]))
    return rows


@dataclass
class Block:
    name: str
    layout: Layout
    subckt: Subcircuit = None
    nets: dict = None           # port of the block's own cell -> net of the bias core
    metal: dict = None          # rows.draw's metal of a stack
    x: float = 0.0
    y: float = 0.0

    def box(self):
        return self.layout.bbox().moved(self.x, self.y)


def _stack(name, rows):
    layout = Layout(name)
    return Block(name, layout, metal=draw(layout, rows))


def _capacitor(name, design, net, rail):
    block = dict(design[f"{net}_decoupling"])
    units = block.pop("units")
    if block["well"] != rail:
        raise ValueError(f"bias core: {net} is decoupled to {rail}, so its well must be {rail}")
    # the units are drawn as one capacitor, their fingers side by side in one well
    block["fingers"] *= units
    layout, subckt = mos_capacitor.core(name, **block)
    return Block(name, layout, subckt, {"gate": net, rail: rail})


def _row(blocks, x, y):
    """Blocks left to right from x, their bounding boxes' bottoms at y."""
    for block in blocks:
        box = block.layout.bbox()
        block.x, block.y = snap(x - box.x0), snap(y - box.y0)
        x = snap(x + box.width + BLOCK_GAP)


def _region(layout, kind, blocks, name):
    """Guard ring of one kind around the blocks; returns the ring."""
    region = Layout(name)
    for block in blocks:
        region.place(block.layout, block.x, block.y, block.name)
    inner = region.bbox().grow(guard_ring.MARGIN)
    if kind == "ptap":
        inner = guard_ring._hvi_clear(region, inner)
    try:
        wells = region.bbox(["nwell"])
    except ValueError:
        wells = None
    ring, _ = guard_ring.draw(layout, kind, inner, False, wells)
    if kind == "ntap":
        layout.paint("nwell", inner)
    return ring


@dataclass
class Pin:
    net: str
    layer: str
    boxes: list                 # the net's tracks in a stack, or one port
    joiner: Box = None
    room: tuple = None          # free stretch of a lone track's level, where it may grow

    def end(self, up):
        """The track nearest the channel, and the top or bottom of the metal that reaches it."""
        box = max(self.boxes, key=lambda b: b.y1) if up else min(self.boxes, key=lambda b: b.y0)
        if self.joiner is not None:
            return box, self.joiner.y1 if up else self.joiner.y0
        return box, box.y1 if up else box.y0


def _pins(block):
    """Metal of each net of a block, in the bias core's coordinates."""
    out = []
    if block.metal is not None:
        everything = [(net, b.moved(block.x, block.y)) for net, metal in block.metal.items()
                      for b in metal["tracks"]]
        bound = block.box()
        for net, metal in block.metal.items():
            tracks = [b.moved(block.x, block.y) for b in metal["tracks"]]
            joiner = metal["joiner"].moved(block.x, block.y) if metal["joiner"] else None
            room = None
            if joiner is None:
                track = tracks[0]
                level = [b for other, b in everything if other != net
                         and b.y0 < track.y1 + rule("met2.2") and track.y0 < b.y1 + rule("met2.2")]
                low = max([bound.x0] + [b.x1 + TRACK_GAP for b in level if b.x1 <= track.x0])
                high = min([bound.x1] + [b.x0 - TRACK_GAP for b in level if b.x0 >= track.x1])
                room = (snap(low), snap(high))
            out.append(Pin(net, "metal2", tracks, joiner, room))
    else:
        for port in block.layout.ports:
            out.append(Pin(block.nets[port.name], port.layer, [port.box.moved(block.x, block.y)]))
    return out


def _obstacles(blocks):
    """Metal3 already drawn: each stack's joiners, as (net, box)."""
    out = []
    for block in blocks:
        for net, metal in (block.metal or {}).items():
            if metal["joiner"]:
                out.append((net, metal["joiner"].moved(block.x, block.y)))
    return out


def _clear(x, y0, y1, net, taken):
    for other, box in taken:
        if other == net:
            continue
        xc = (box.x0 + box.x1) / 2
        if abs(xc - x) < JOINER_PITCH - 1e-9 and box.y0 < y1 + rule("met3.2") \
                and y0 < box.y1 + rule("met3.2"):
            return False
    return True


def _spur_x(pin, track, up, taken):
    """x of the metal3 that takes a pin to its channel, clear of other nets' metal3."""
    box, reach = pin.end(up)
    y0, y1 = (reach, track) if up else (track, reach)
    if pin.joiner is not None:
        x = snap((pin.joiner.x0 + pin.joiner.x1) / 2)
        if _clear(x, y0, y1, pin.net, taken):
            return x
        # else from the end track beside the joiner, which then counts as another net's
        taken = taken + [(None, pin.joiner)]
        y0, y1 = (box.y0, track) if up else (track, box.y1)
    margin = VIA2_PAD / 2 if pin.layer == "metal2" else max(VIA2_PAD, VIA_PAD) / 2
    x0, x1 = (box.x0, box.x1) if pin.room is None else pin.room
    x0, x1 = snap(x0 + margin), snap(x1 - margin)
    if x1 < x0:
        x0 = x1 = snap((box.x0 + box.x1) / 2)
    middle = snap((box.x0 + box.x1) / 2)
    steps = int(round((x1 - x0) / 0.05))
    for k in sorted(range(steps + 1), key=lambda k: abs(x0 + k * 0.05 - middle)):
        x = snap(x0 + k * 0.05)
        if _clear(x, min(y0, box.y0), max(y1, box.y1), pin.net, taken):
            return x
    raise RoutingError(f"bias core: no room for the metal3 of {pin.net} from {box}", pin)


def _route(layout, ys, taken, order):
    """Metal3 from every pin to its net's track; returns the x of each net's metal3."""
    spans = {}
    for pin, up in order:
        net = pin.net
        x = _spur_x(pin, ys[net], up, taken)
        box, reach = pin.end(up)
        track = ys[net]
        if pin.joiner is not None and x == snap((pin.joiner.x0 + pin.joiner.x1) / 2):
            # the stack's own joiner carries on to the track
            pad = _joiner(layout, x, [track])
            spur = layout.rect("metal3", pad.x0, min(pad.y0, pin.joiner.y0), pad.x1,
                               max(pad.y1, pin.joiner.y1))
        else:
            y_pin = snap((box.y0 + box.y1) / 2)
            if pin.room is not None and not box.x0 + VIA2_PAD / 2 <= x <= box.x1 - VIA2_PAD / 2:
                # the lone track grows along its level to the metal3
                layout.rect("metal2", snap(min(box.x0, x - VIA2_PAD / 2)), box.y0,
                            snap(max(box.x1, x + VIA2_PAD / 2)), box.y1)
            if pin.layer == "metal1":
                via1(layout, x, y_pin)
            elif pin.layer != "metal2":
                raise RoutingError(f"bias core: a pin of {net} is on {pin.layer}", pin)
            spur = _joiner(layout, x, [track, y_pin])
        taken.append((net, spur))
        spans.setdefault(net, []).append(x)
    return spans


def _nets(pins, ports):
    shared = {}
    for pin in pins:
        shared.setdefault(pin.net, []).append(pin)
    nets = [n for n in shared if len(shared[n]) > 1 or n in ports]
    missing = sorted(set(ports) - set(nets))
    if missing:
        raise RoutingError(f"bias core: no metal for the ports {', '.join(missing)}")
    return sorted(nets, key=lambda n: (n not in ports, ports.index(n) if n in ports else 0, n))


def _channel(layout, below, above, base, ports):
    """Tracks of metal2 from base upwards, one a net, between the blocks below and above, and
    the metal3 that takes every pin to its net's track; the ports sit at the tracks' left ends.
    below and above are (pins, blocks) of each side."""
    pins = [(p, True) for p in below[0]] + [(p, False) for p in above[0]]
    nets = _nets([p for p, _ in pins], ports)
    ys = {net: snap(base + k * PITCH) for k, net in enumerate(nets)}
    pins = [(p, up) for p, up in pins if p.net in ys]
    # Joiners have no choice of x, so they go first, and a pin that finds no room is
    # routed earlier on the next trial.
    order = sorted(pins, key=lambda item: (item[0].joiner is None,
                                           abs(ys[item[0].net] - item[0].end(item[1])[1])))
    for _ in range(4 * len(order)):
        try:
            _route(Layout("trial"), ys, _obstacles(below[1] + above[1]), order)
            break
        except RoutingError as error:
            stuck = error.args[1] if len(error.args) > 1 else None
            index = next((i for i, (p, _) in enumerate(order) if p is stuck), 0)
            if not index:
                raise RoutingError(error.args[0]) from None
            order.insert(0, order.pop(index))
    else:
        raise RoutingError("bias core: the pins found no order in which all are routed")
    spans = _route(layout, ys, _obstacles(below[1] + above[1]), order)
    return nets, ys, spans


def channel_height(count):
    return snap(2 * CHANNEL_GAP + (count - 1) * PITCH)


def _top_side(ring):
    """The ring's metal1 along its top side."""
    y = snap(ring.inner.y1 + guard_ring.TAP_OVERLAP - (guard_ring.METAL - guard_ring.CONTACT) / 2)
    return Box(ring.metal.x0, y, ring.metal.x1, snap(y + guard_ring.METAL))


def core(name, design, pll=False):
    """Layout and subcircuit of the bias core.

    With pll set, the nbias diode and the bank's output sit on their own net, nbias_diode, so
    that a charge pump can drive nbias alone (the PLL release's metal option).
    """
    diode_net = "nbias_diode" if pll else "nbias"
    prows, nrows = pmos_rows(design, diode_net), nmos_rows(design, diode_net)
    pmos, nmos = _stack(f"{name}_pmos", prows), _stack(f"{name}_nmos", nrows)
    ladder_layout, ladder = resistor_ladder.core(f"{name}_ladder", **design["ladder"])
    ladder_block = Block(f"{name}_ladder", ladder_layout, ladder,
                         {"top": "ladder_top", "bottom": "vss", "vss": "vss"})
    ncap = _capacitor(f"{name}_nbias_decoupling", design, "nbias", "vss")
    pcap = _capacitor(f"{name}_pbias_decoupling", design, "pbias", "vdd")

    layout = Layout(name)
    # PTAP ring below: the ladder, and beside it the NMOS devices and both capacitors
    _row([ladder_block], 0.0, 0.0)
    column = [nmos, ncap, pcap]
    x = snap(ladder_block.box().x1 + BLOCK_GAP)
    y, wells = 0.0, False
    for block in column:
        box = block.layout.bbox()
        # the capacitors' n-wells sit at vss and vdd
        has_well = bool(block.layout.shapes_of("nwell"))
        if wells and has_well:
            y = snap(y - BLOCK_GAP + max(BLOCK_GAP, rule("nwell.8")))
        block.x, block.y = snap(x - box.x0), snap(y - box.y0)
        y, wells = snap(y + box.height + BLOCK_GAP), has_well
    lower = [ladder_block] + column
    ptap = _region(layout, "ptap", lower, f"{name}_ptap")
    lower_pins = [p for b in lower for p in _pins(b)] + [Pin("vss", "metal1", [_top_side(ptap)])]

    # NTAP ring above the channel: the PMOS stack
    upper = [pmos]
    count = len(_nets(lower_pins + _pins(pmos), PORTS))
    base = snap(ptap.outer.y1 + CHANNEL_GAP)
    enclosure = snap(guard_ring.MARGIN + guard_ring.TAP + rule("diff/tap.19"))
    _row(upper, snap(ptap.outer.x0 + enclosure), snap(base + channel_height(count) + enclosure))
    ntap = _region(layout, "ntap", upper, f"{name}_ntap")
    upper_pins = _pins(pmos) + [Pin("vdd", "metal1", [ntap.metal])]

    for block in lower + upper:
        layout.place(block.layout, block.x, block.y, block.name)
    nets, ys, spans = _channel(layout, (lower_pins, lower), (upper_pins, upper), base, PORTS)
    left = min(ptap.outer.x0, ntap.outer.x0)
    half = max(VIA2_PAD, VIA_PAD) / 2
    for net in nets:
        x0 = left if net in PORTS else snap(min(spans[net]) - half)
        box = layout.rect("metal2", x0, snap(ys[net] - VIA_PAD / 2), snap(max(spans[net]) + half),
                          snap(ys[net] + VIA_PAD / 2))
        if net in PORTS:
            use = {"vdd": "power", "vss": "ground"}.get(net, "signal")
            layout.port(net, "metal2", Box(box.x0, box.y0, snap(box.x0 + 0.5), box.y1), use,
                        DIRECTIONS.get(net, "input"))

    subckt = Subcircuit(name, PORTS)
    add_devices(subckt, prows + nrows, SOURCES)
    subckt.instance("ladder", ladder, ["ladder_top", "vss", "vss"])
    subckt.instance("nbias_decoupling", ncap.subckt, ["nbias", "vss"])
    subckt.instance("pbias_decoupling", pcap.subckt, ["pbias", "vdd"])
    return layout, subckt


def main(argv=None):
    from oscillator import schematic
    from primitives.build import cells_in_order

    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build")
    parser.add_argument("--design", default=str(schematic.DESIGN))
    args = parser.parse_args(argv)
    try:
        layout, subckt = core(NAME, schematic.read(args.design))
    except ValueError as error:
        sys.exit(f"oscillator.bias_core: {error}")
    out = Path(args.out)
    (out / "mag").mkdir(parents=True, exist_ok=True)
    (out / "spice").mkdir(parents=True, exist_ok=True)
    (out / "spice" / f"{NAME}.spice").write_text(
        f"* {NAME}, written by oscillator/bias_core.py from {args.design}\n" + subckt.text())
    script = ["drc off", "snap internal"]
    for cell in cells_in_order(layout, set()):
        (out / "mag" / f"{cell.name}.tcl").write_text(cell.tcl())
        script.append(f"source {cell.name}.tcl")
    script.append("quit -noprompt")
    (out / "mag" / f"{NAME}.build.tcl").write_text("\n".join(script) + "\n")


if __name__ == "__main__":
    main()
