"""Writes the Magic Tcl and SPICE of every stand-alone primitive instance into build/."""

import argparse
import sys
from pathlib import Path

from . import guard_ring, mos_capacitor, starved_inverter
from .guard_ring import enclose


def _in_ring(name, core, kind="ptap", dnw=False):
    layout, subckt = core
    return enclose(name, layout, subckt, kind, dnw)


# stand-alone instances, each inside its own guard ring
INSTANCES = {
    "starved_inverter": lambda: _in_ring(
        "starved_inverter", starved_inverter.core("starved_inverter_core")),
    "starved_inverter_dnw": lambda: _in_ring(
        "starved_inverter_dnw", starved_inverter.core("starved_inverter_core"), dnw=True),
    "mos_capacitor_vdd": lambda: _in_ring(
        "mos_capacitor_vdd", mos_capacitor.core("mos_capacitor_vdd_core", well="vdd"), kind="ntap"),
    "mos_capacitor_vss": lambda: _in_ring(
        "mos_capacitor_vss", mos_capacitor.core("mos_capacitor_vss_core", well="vss")),
}


def cells_in_order(layout, seen):
    for cell, *_ in layout.subcells:
        yield from cells_in_order(cell, seen)
    if layout.name not in seen:
        seen.add(layout.name)
        yield layout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    out = Path(args.out)
    (out / "mag").mkdir(parents=True, exist_ok=True)
    (out / "spice").mkdir(parents=True, exist_ok=True)
    script = ["drc off", "snap internal"]
    seen = set()
    for name, make in INSTANCES.items():
        layout, subckt = make()
        if layout.name != name or subckt.name != name:
            sys.exit(f"instance {name} was built as {layout.name} / {subckt.name}")
        (out / "spice" / f"{name}.spice").write_text(f"* {name}, written by primitives/build.py\n"
                                                    + subckt.text())
        for cell in cells_in_order(layout, seen):
            (out / "mag" / f"{cell.name}.tcl").write_text(cell.tcl())
            script.append(f"source {cell.name}.tcl")
    script.append("quit -noprompt")
    (out / "mag" / "build.tcl").write_text("\n".join(script) + "\n")


if __name__ == "__main__":
    main()
