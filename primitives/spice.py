"""SPICE subcircuit writer for the primitives' schematics."""

from dataclasses import dataclass, field

KIT_DEVICES = {
    "sky130_fd_pr__nfet_g5v0d10v5": 4,
    "sky130_fd_pr__pfet_g5v0d10v5": 4,
    "sky130_fd_pr__res_high_po": 3,
}


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list = field(default_factory=list)
    children: list = field(default_factory=list)
    devices: list = field(default_factory=list)

    def device(self, name, model, nodes, **params):
        if model not in KIT_DEVICES:
            raise ValueError(f"{model} is not a kit device the primitives use")
        if len(nodes) != KIT_DEVICES[model]:
            raise ValueError(f"{name}: {model} takes {KIT_DEVICES[model]} nodes")
        if "m" in params or "mult" in params:
            raise ValueError(f"{name}: repeat the instance instead of m=")
        text = " ".join(f"{k.upper()}={_num(v)}" if k in ("w", "l") else f"{k}={_num(v)}"
                        for k, v in params.items())
        self.lines.append(f"X{name} {' '.join(nodes)} {model} {text}")
        self.devices.append((name, model, tuple(nodes), dict(params)))

    def instance(self, name, child, nodes):
        if len(nodes) != len(child.ports):
            raise ValueError(f"{name}: {child.name} has {len(child.ports)} ports, got {len(nodes)}")
        self.lines.append(f"X{name} {' '.join(nodes)} {child.name}")
        if child not in self.children:
            self.children.append(child)

    def text(self, seen=None):
        """The subcircuit after those it instantiates, each written once."""
        seen = set() if seen is None else seen
        out = []
        for child in self.children:
            if child.name not in seen:
                out.append(child.text(seen))
        seen.add(self.name)
        out.append(f".subckt {self.name} {' '.join(self.ports)}")
        out += self.lines
        out.append(f".ends {self.name}")
        return "\n".join(out) + "\n"


def _num(v):
    if isinstance(v, float):
        return f"{v:.6g}"
    return str(v)
