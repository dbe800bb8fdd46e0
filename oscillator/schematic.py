"""Schematic netlist of ring_oscillator, assembled from the primitives' subcircuits."""

import argparse
import sys
import tomllib
from pathlib import Path

from oscillator import bias_core
from primitives import build, flip_flop, inverter, mos_capacitor, starved_inverter
from primitives.spice import Subcircuit

NAME = "ring_oscillator"
PORTS = ["vdd", "vss", "en", "trim0", "trim1", "trim2", "trim3", "clk"]
DESIGN = Path(__file__).with_name("design.toml")
STAGES = 5

# keys of each block in design.toml, with their kinds
BLOCKS = {
    "ladder": {"width": float, "segment_length": float, "segments": int},
    "bank": {"width": float, "length": float, "base": int, "reference": int,
             "switch_width": float, "switch_length": float, "units_per_row": int},
    "ladder_switch": {"width": float, "length": float, "fingers": int},
    "nbias_diode": {"width": float, "length": float, "units": int},
    "pbias_feed": {"width": float, "length": float, "units": int},
    "pbias_diode": {"width": float, "length": float, "units": int},
    "feed_switch": {"width": float, "length": float, "fingers": int},
    "pbias_pull": {"width": float, "length": float, "fingers": int},
    "stage": {"wn": float, "wp": float, "length": float, "starve_n": float, "starve_p": float},
    "stage_capacitor": {"width": float, "length": float, "fingers": int, "well": str},
    "nbias_decoupling": {"width": float, "length": float, "fingers": int, "well": str,
                         "units": int},
    "pbias_decoupling": {"width": float, "length": float, "fingers": int, "well": str,
                         "units": int},
    "restoring": {"wn": float, "wp": float, "length": float, "fingers": int},
    "flip_flop": {"wn": float, "wp": float, "length": float, "keeper_length": float},
    "buffer": {"wn": float, "wp": float, "length": float, "fingers": int},
    "logic_inverter": {"wn": float, "wp": float, "length": float, "fingers": int},
}


class DesignError(ValueError):
    pass


def check(table):
    """The design's blocks with their values checked; a missing or unknown key is an error."""
    missing = sorted(set(BLOCKS) - set(table))
    extra = sorted(set(table) - set(BLOCKS))
    if missing or extra:
        raise DesignError(f"design: blocks missing {missing}" if missing else
                          f"design: unknown blocks {extra}")
    design = {}
    for block, kinds in BLOCKS.items():
        values = table[block]
        if not isinstance(values, dict):
            raise DesignError(f"design: [{block}] is not a table")
        missing = sorted(set(kinds) - set(values))
        extra = sorted(set(values) - set(kinds))
        if missing or extra:
            raise DesignError(f"design: [{block}] lacks {missing}" if missing else
                              f"design: [{block}] has unknown keys {extra}")
        try:
            design[block] = {key: build.checked(f"design: [{block}]", key, kind, values)
                             for key, kind in kinds.items()}
        except build.InstanceError as error:
            raise DesignError(str(error)) from None
    return design


def read(path=DESIGN):
    try:
        return check(tomllib.loads(Path(path).read_text()))
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DesignError(f"design: {error}") from None


def subcircuit(design, pll=False, name=NAME):
    """The oscillator as one subcircuit.

    With pll set, the nbias diode and the bank's output sit on their own net, so that a charge
    pump can drive nbias alone (the PLL release's metal option).
    """
    d = design
    top = Subcircuit(name, PORTS)

    def child(suffix, module, **params):
        return module.core(f"{name}_{suffix}", **params)[1]

    # enable and trim inputs
    logic = child("logic_inverter", inverter, **d["logic_inverter"])
    top.instance("enable_inverter", logic, ["en", "en_n", "vdd", "vss"])
    for k in range(4):
        top.instance(f"trim_inverter{k}", logic, [f"trim{k}", f"trim{k}_n", "vdd", "vss"])

    # reference, ladder, bank, the nbias and pbias diodes and their decoupling
    try:
        core = bias_core.core(f"{name}_bias_core", d, pll=pll)[1]
    except ValueError as error:
        raise DesignError(str(error)) from None
    top.instance("bias_core", core, ["vdd", "vss", "en", "en_n"] + [f"trim{k}_n" for k in range(4)]
                 + ["nbias", "pbias"])

    # ring; S5 is held at vdd while en is low
    stage = child("stage", starved_inverter, **d["stage"], enable_pull=False)
    last = child("stage_pull", starved_inverter, **d["stage"], enable_pull=True)
    load = child("stage_capacitor", mos_capacitor, **d["stage_capacitor"])
    well = d["stage_capacitor"]["well"]
    for k in range(1, STAGES + 1):
        before, out = f"s{(k - 2) % STAGES + 1}", f"s{k}"
        if k < STAGES:
            top.instance(f"stage{k}", stage, [before, out, "pbias", "nbias", "vdd", "vss"])
        else:
            top.instance(f"stage{k}", last, [before, out, "pbias", "nbias", "en", "vdd", "vss"])
        top.instance(f"stage_capacitor{k}", load, [out, well])

    # output path
    restoring = child("restoring", inverter, **d["restoring"])
    top.instance("restoring", restoring, [f"s{STAGES}", "restored", "vdd", "vss"])
    divider = child("flip_flop", flip_flop, **d["flip_flop"])
    top.instance("divider", divider, ["qb", "restored", "en_n", "q", "qb", "vdd", "vss"])
    buffer = child("buffer", inverter, **d["buffer"])
    top.instance("buffer", buffer, ["q", "clk", "vdd", "vss"])
    return top


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build")
    parser.add_argument("--design", default=str(DESIGN))
    parser.add_argument("--pll", action="store_true", help="nbias diode on its own net")
    parser.add_argument("--name", default=None, help="file name of the netlist, without .spice")
    args = parser.parse_args(argv)
    try:
        top = subcircuit(read(args.design), pll=args.pll)
    except ValueError as error:
        sys.exit(f"oscillator.schematic: {error}")
    out = Path(args.out) / "spice"
    out.mkdir(parents=True, exist_ok=True)
    name = args.name or NAME + ("_pll" if args.pll else "")
    (out / f"{name}.spice").write_text(
        f"* {name}, written by oscillator/schematic.py from {args.design}\n"
        + top.text())


if __name__ == "__main__":
    main()
