"""Current-starved inverter: starving PMOS, inverter pair and starving NMOS, two fingers each.

The enable pull is a PMOS from out to vdd, on while en is low, for the stage that must sit at a
rail when the ring is stopped (review R2-3).
"""

from .magic import Layout, snap
from .mos import STUB, MosRow, check_finger, stub, track, via1
from .rules import rule
from .spice import Subcircuit

PITCH = 0.46                         # metal2 track pitch: via pad plus met2.2 and a little margin
TAP = snap(rule("licon.1") + 2 * rule("licon.7"))
PORTS = ["in", "out", "pbias", "nbias", "vdd", "vss"]
PARAMETERS = {"wn": float, "wp": float, "length": float, "starve_n": float, "starve_p": float,
              "enable_pull": bool}


def core(name, wn=0.42, wp=0.42, length=0.5, starve_n=1.0, starve_p=1.0, enable_pull=False):
    """The stage without a guard ring. Every device has two fingers; the NMOS bulk is the substrate."""
    check_finger(wn, "starving NMOS")
    check_finger(wp, "starving PMOS")
    pull_nodes, pull_gates = (["out"], [("en", length)]) if enable_pull else ([], [])
    nrow = MosRow("n", wn, ["vss", "nmid", "out", "nmid", "vss"],
                  [("nbias", starve_n), ("in", length), ("in", length), ("nbias", starve_n)],
                  bulk="vss", gate_side="below", prefix="N")
    prow = MosRow("p", wp, ["vdd", "pmid", "out", "pmid", "vdd"] + pull_nodes,
                  [("pbias", starve_p), ("in", length), ("in", length), ("pbias", starve_p)]
                  + pull_gates,
                  bulk="vdd", gate_side="above", prefix="P")
    layout = Layout(name)
    nsd, ngate = nrow.draw(layout, 0.0, 0.0)
    # n-well tap and PMOS row above the NMOS row
    well_edge = snap(wn + rule("diff/tap.9"))
    t0 = snap(well_edge + rule("diff/tap.19"))
    t1 = snap(t0 + TAP)
    py = snap(t1 + rule("diff/tap.3"))
    psd, pgate = prow.draw(layout, 0.0, py)
    length_x = max(nrow.length, prow.length)
    layout.rect("mvnsd", 0.0, t0, prow.length, t1)
    tc = snap((t0 + t1) / 2)
    half = rule("licon.1") / 2
    for t in psd:
        if t.net == "vdd":
            layout.rect("mvnsc", snap(t.x - half), snap(tc - half), snap(t.x + half), snap(tc + half))
            layout.rect("locali", snap(t.x - half), snap(tc - half - rule("li.5")), snap(t.x + half), py)
    enclosure = rule("diff/tap.17")
    layout.rect("nwell", -enclosure, snap(well_edge), snap(prow.length + enclosure),
                snap(py + wp + enclosure))
    # source and drain tracks between the rows, gate tracks outside them
    nmid = snap(wn / 2)
    sd_tracks = {n: snap(nmid + i * PITCH) for i, n in enumerate(["nmid", "vss", "out", "vdd", "pmid"])}
    ng = snap((ngate[0].y0 + ngate[0].y1) / 2)
    pg = snap((pgate[0].y0 + pgate[0].y1) / 2)
    gate_tracks = {"nbias": ng, "in_n": snap(ng - PITCH), "pbias": pg, "in_p": snap(pg + PITCH)}
    if enable_pull:
        gate_tracks["en"] = snap(pg + 2 * PITCH)
    ports = PORTS[:4] + (["en"] if enable_pull else []) + PORTS[4:]
    for t in nsd + psd:
        stub(layout, t, sd_tracks[t.net])
    for t in ngate:
        stub(layout, t, gate_tracks["in_n" if t.net == "in" else t.net])
    for t in pgate:
        stub(layout, t, gate_tracks["in_p" if t.net == "in" else t.net])
    # input joined from the NMOS to the PMOS gate track at the left
    jx = snap(-rule("met1.2") - STUB - 0.2)
    y_lo, y_hi = gate_tracks["in_n"], gate_tracks["in_p"]
    layout.rect("metal1", jx, snap(y_lo - STUB / 2), snap(jx + STUB), snap(y_hi + STUB / 2))
    for y in (y_lo, y_hi):
        via1(layout, snap(jx + STUB / 2), y)
    x0, x1 = snap(jx - 0.1), snap(length_x + 0.1)
    boxes = {}
    for net, y in list(sd_tracks.items()) + list(gate_tracks.items()):
        boxes[net] = track(layout, y, x0, x1)
    for net in ports:
        key = "in_n" if net == "in" else net
        use = {"vdd": "power", "vss": "ground"}.get(net, "signal")
        direction = {"in": "input", "out": "output"}.get(net, "inout")
        layout.port(net, "metal2", boxes[key], use, direction)
    subckt = Subcircuit(name, ports)
    for row in (nrow, prow):
        for d in row.devices():
            subckt.device(d.name, d.model, [d.drain, d.gate, d.source, d.bulk], w=d.width, l=d.length)
    return layout, subckt

