"""Current-starved inverter: starving PMOS, inverter pair and starving NMOS, two fingers each.

The enable pull is a PMOS from out to vdd, on while en is low, for the stage that must sit at a
rail when the ring is stopped (review R2-3).
"""

from .magic import Layout
from .mos import FINGER, LENGTH, MosRow, check_finger, check_length, check_sizes
from .rows import Row, draw, label_ports, subcircuit

PORTS = ["in", "out", "pbias", "nbias", "vdd", "vss"]
PARAMETERS = {"wn": float, "wp": float, "length": float, "starve_n": float, "starve_p": float,
              "enable_pull": bool}
RANGES = {"wn": FINGER, "wp": FINGER, "length": LENGTH, "starve_n": LENGTH, "starve_p": LENGTH}
OPTIONS = {"enable_pull": (False, True)}


def core(name, wn=0.42, wp=0.42, length=0.5, starve_n=1.0, starve_p=1.0, enable_pull=False):
    """The stage without a guard ring. Every device has two fingers; the NMOS bulk is the substrate."""
    check_finger(wn, "starving NMOS")
    check_finger(wp, "starving PMOS")
    for key, value in (("length", length), ("starve_n", starve_n), ("starve_p", starve_p)):
        check_length(value, f"starved inverter {key}")
    check_sizes("starved inverter", RANGES, wn=wn, wp=wp, length=length, starve_n=starve_n,
                starve_p=starve_p)
    if enable_pull:
        # series NMOS on en, so that the starving NMOS cannot fight the pull (review R3-2)
        n_nodes = ["vss", "nmid", "nen", "out", "nen", "nmid", "vss"]
        n_gates = [("nbias", starve_n), ("en", length), ("in", length), ("in", length),
                   ("en", length), ("nbias", starve_n)]
        pull_nodes, pull_gates = ["out"], [("en", length)]
    else:
        n_nodes = ["vss", "nmid", "out", "nmid", "vss"]
        n_gates = [("nbias", starve_n), ("in", length), ("in", length), ("nbias", starve_n)]
        pull_nodes, pull_gates = [], []
    nrow = MosRow("n", wn, n_nodes, n_gates, bulk="vss", gate_side="below", prefix="N")
    prow = MosRow("p", wp, ["vdd", "pmid", "out", "pmid", "vdd"] + pull_nodes,
                  [("pbias", starve_p), ("in", length), ("in", length), ("pbias", starve_p)]
                  + pull_gates,
                  bulk="vdd", gate_side="above", prefix="P")
    stack = [Row([nrow]), Row([prow], tap=True)]
    layout = Layout(name)
    metal = draw(layout, stack)
    ports = PORTS[:4] + (["en"] if enable_pull else []) + PORTS[4:]
    label_ports(layout, metal, ports, {"in": "input", "out": "output"})
    subckt = subcircuit(name, ports, stack)
    return layout, subckt
