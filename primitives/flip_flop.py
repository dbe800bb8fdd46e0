"""Transmission-gate master-slave D flip-flop with an active-high clear.

The master is transparent while clk is low and the slave takes its output on the rising edge.
Each latch is a NOR with clear, a feedback inverter and a transmission gate, so clear forces
q low and qb high whatever the clock does.
"""

from .magic import Layout
from .mos import FINGER, LENGTH, MosRow, check_finger, check_length, check_sizes
from .rows import Row, draw, label_ports, subcircuit

PORTS = ["d", "clk", "clear", "q", "qb", "vdd", "vss"]
PARAMETERS = {"wn": float, "wp": float, "length": float, "keeper_length": float}
RANGES = {"wn": FINGER, "wp": FINGER, "length": LENGTH, "keeper_length": LENGTH}
OPTIONS = {}
DIRECTIONS = {"d": "input", "clk": "input", "clear": "input", "q": "output", "qb": "output"}

# Strips as (nodes, gate nets), each a diffusion shared by its neighbours. The master, the
# clock inverter and the slave stand left to right, each NMOS gate below its PMOS partner,
# with the four transmission gates beside the clock inverter so that clk and clkb, which
# switch at the ring's rate, stay short. vss comes first because the guard ring ties it
# from the left.
NMOS = [
    (["vss", "master", "vss", "master_back", "master_in", "d"],
     ["master_in", "clear", "master", "clk", "clkb"]),
    (["clkb", "vss"], ["clk"]),
    (["master", "slave_in", "qb", "vss", "q", "vss"],
     ["clk", "clkb", "q", "clear", "slave_in"]),
]
PMOS = [
    (["master", "master_series", "vdd", "master_back", "master_in", "d"],
     ["master_in", "clear", "master", "clkb", "clk"]),
    (["clkb", "vdd"], ["clk"]),
    (["master", "slave_in", "qb", "vdd", "slave_series", "q"],
     ["clkb", "clk", "q", "clear", "slave_in"]),
]

# Gates of the two keepers, the master's feedback inverter and the qb inverter that holds the
# slave. A transmission gate overwrites a keeper's node at every clock edge, and under a slow
# edge both gates of a latch conduct for a while, so a longer keeper draws less through the
# fight.
KEEPERS = ("master", "q")


def core(name, wn=0.42, wp=0.42, length=0.5, keeper_length=1.0):
    """The flip-flop without a guard ring; the n-well has its own tap."""
    check_finger(wn, "flip-flop NMOS")
    check_finger(wp, "flip-flop PMOS")
    check_length(length, "flip-flop")
    check_length(keeper_length, "flip-flop keepers")
    check_sizes("flip-flop", RANGES, wn=wn, wp=wp, length=length, keeper_length=keeper_length)

    def lengths(gates):
        return [(g, keeper_length if g in KEEPERS else length) for g in gates]

    nrow = Row([MosRow("n", wn, nodes, lengths(gates), bulk="vss",
                       gate_side="below", prefix=f"N{i}_") for i, (nodes, gates) in enumerate(NMOS)])
    prow = Row([MosRow("p", wp, nodes, lengths(gates), bulk="vdd",
                       gate_side="above", prefix=f"P{i}_") for i, (nodes, gates) in enumerate(PMOS)],
               tap=True)
    layout = Layout(name)
    metal = draw(layout, [nrow, prow])
    label_ports(layout, metal, PORTS, DIRECTIONS)
    subckt = subcircuit(name, PORTS, [nrow, prow])
    return layout, subckt
