"""Random draw of stand-alone instances over the generators' ranges, for a DRC and LVS score."""

import argparse
import random
import sys
from pathlib import Path

from . import build
from .magic import snap

# cores without NMOS, which an NTAP ring can take
NTAP_CORES = {"mos_capacitor", "trim_bank"}


def _value(rng, key, low, high):
    if isinstance(low, float):
        return round(snap(rng.uniform(low, high)), 3)
    if key == "units_per_row":
        return 2 * rng.randint(low // 2, high // 2)
    return rng.randint(low, high)


def draw(rng, cell):
    """Parameters of one instance of a cell, every size uniform over its range."""
    module = dict(zip(build.CELLS, build.GENERATORS))[cell]
    table = {"cell": cell}
    for key, (low, high) in module.RANGES.items():
        if key not in ("ratios", "outputs"):
            table[key] = _value(rng, key, low, high)
    if cell == "current_mirror":
        outputs = rng.randint(*module.RANGES["outputs"])
        table["ratios"] = [rng.randint(*module.RANGES["ratios"]) for _ in range(outputs + 1)]
    for key, values in module.OPTIONS.items():
        table[key] = rng.choice(values)
    pmos_only = cell in NTAP_CORES or (cell == "current_mirror" and table["kind"] == "p")
    table["ring"], table["deep_nwell"] = rng.choice(
        [("ptap", False), ("ptap", True)] + ([("ntap", False)] if pmos_only else []))
    return table


def sample(seed, count):
    """count instances that build, and the draws that their generators refused."""
    rng = random.Random(seed)
    cells = sorted(build.CELLS)
    kept, refused = {}, []
    while len(kept) < count:
        cell = rng.choice(cells)
        table = draw(rng, cell)
        name = f"sample_{len(kept) + len(refused):03d}_{cell}"
        try:
            build.build_instance(name, table)
        except ValueError as error:
            refused.append((name, str(error)))
            continue
        kept[name] = table
    return kept, refused


def _toml(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, list):
        return "[" + ", ".join(str(v) for v in value) + "]"
    if isinstance(value, float):
        return repr(round(value, 3))
    return str(value)


def write(out, seed, count):
    kept, refused = sample(seed, count)
    out.mkdir(parents=True, exist_ok=True)
    lines = [f"# {count} instances drawn with seed {seed}, written by primitives/sample.py"]
    for name, table in kept.items():
        lines += ["", f"[{name}]"] + [f"{k} = {_toml(v)}" for k, v in table.items()]
    (out / "instances.toml").write_text("\n".join(lines) + "\n")
    cells = ", ".join(f'"{name}"' for name in kept)
    (out / "sample.toml").write_text(
        f"# written by primitives/sample.py\n"
        f'include = "signoff/primitives.limits.toml"\n\n'
        f"[library]\ncells = [{cells}]\n"
        f'layout = "{out}/mag/{{cell}}.mag"\nmag_path = ["{out}/mag"]\n'
        f'schematic = "{out}/spice/{{cell}}.spice"\n')
    with (out / "refused.txt").open("w") as f:
        for name, message in refused:
            f.write(f"{message}\n")
    return kept, refused


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--count", type=int, default=40)
    parser.add_argument("--out", default="build/sample")
    args = parser.parse_args(argv)
    if args.count < 1:
        sys.exit("primitives.sample: --count must be at least 1")
    kept, refused = write(Path(args.out), args.seed, args.count)
    print(f"{len(kept)} instances, {len(refused)} draws refused by their generator")


if __name__ == "__main__":
    main()
