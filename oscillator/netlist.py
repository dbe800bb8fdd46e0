"""Stage-node capacitance of a ring_oscillator netlist, and the ring with extracted cells."""

import argparse
import ast
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

TOP = "ring_oscillator"
STAGE_NODES = ("s1", "s2", "s3", "s4", "s5")
SUPPLIES = ("vdd", "vss")
# the restoring inverter's output, which swings against s5
OPPOSITE = ("restored",)
EPSILON0 = 8.8541878128e-12

# the kit's high-voltage devices and the models that their subcircuits wrap
MODELS = {"sky130_fd_pr__nfet_g5v0d10v5": "nhv_model",
          "sky130_fd_pr__pfet_g5v0d10v5": "phv_model"}
DEVICE_PARAMETERS = ("w", "l", "ad", "as", "pd", "ps", "nf", "m", "mult")

# schematic subcircuit and the stand-alone extracted cell that replaces it
EXTRACTED_CELLS = {"ring_oscillator_stage": "starved_inverter",
                   "ring_oscillator_stage_pull": "starved_inverter_pull",
                   "ring_oscillator_stage_capacitor": "mos_capacitor_vss"}

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}


class NetlistError(ValueError):
    pass


# SPICE text

def statements(text, source):
    """Lines with their continuations joined, comments and blank lines dropped, each with
    the line number where it starts."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{source}:{number}: continuation without a line: {raw!r}")
            joined[-1][1] += " " + line[1:].strip()
            continue
        joined.append([number, line])
    return [(number, line) for number, line in joined]


def value(text, where):
    """A number with an optional SPICE scale suffix; anything else fails."""
    match = NUMBER.match(text)
    rest = text[match.end():].lower() if match else None
    if match is None or (rest and rest not in SUFFIXES):
        raise NetlistError(f"{where}: cannot read the value {text!r}")
    number = float(match.group()) * (SUFFIXES[rest] if rest else 1.0)
    if not math.isfinite(number):
        raise NetlistError(f"{where}: cannot read the value {text!r}")
    return number


@dataclass
class Element:
    name: str
    nets: list
    model: str = ""
    value: float = 0.0
    parameters: dict = field(default_factory=dict)


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)


def element(line, where):
    tokens = re.sub(r"\s*=\s*", "=", line.lower()).split()
    name, kind = tokens[0], tokens[0][0]
    if kind in "cr":
        if len(tokens) != 4 or any("=" in t for t in tokens):
            raise NetlistError(f"{where}: expected two nets and a plain value in {line!r}")
        return Element(name, tokens[1:3], value=value(tokens[3], where))
    if kind in "xm":
        positional = [t for t in tokens[1:] if "=" not in t]
        named = tokens[1 + len(positional):]
        if len(positional) < 2 or any("=" not in t for t in named):
            raise NetlistError(f"{where}: cannot read {line!r}")
        parameters = {}
        for token in named:
            key, text = token.split("=", 1)
            if key in DEVICE_PARAMETERS:
                parameters[key] = value(text, f"{where}: {key}")
        return Element(name, positional[:-1], model=positional[-1], parameters=parameters)
    raise NetlistError(f"{where}: the reader takes only X, M, C and R elements: {line!r}")


def parse(text, source="netlist"):
    subcircuits = {}
    current = None
    for number, line in statements(text, source):
        where = f"{source}:{number}"
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            tokens = lowered.split()
            if current is not None or len(tokens) < 2:
                raise NetlistError(f"{where}: cannot read {line!r}")
            ports = [t for t in tokens[2:] if "=" not in t]
            current = Subcircuit(tokens[1], ports)
            if current.name in subcircuits:
                raise NetlistError(f"{where}: subcircuit {current.name} defined twice")
        elif lowered.startswith(".ends"):
            tokens = lowered.split()
            if current is None or (len(tokens) > 1 and tokens[1] != current.name):
                raise NetlistError(f"{where}: {line!r} closes no open subcircuit")
            subcircuits[current.name] = current
            current = None
        elif lowered.startswith(".end"):
            if lowered != ".end":
                raise NetlistError(f"{where}: cannot read {line!r}")
        elif lowered.startswith("."):
            raise NetlistError(f"{where}: the reader does not follow {line.split()[0]!r}")
        else:
            item = element(line, where)
            if current is not None:
                current.elements.append(item)
    if current is not None:
        raise NetlistError(f"{source}: subcircuit {current.name} is never closed")
    return subcircuits


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    return parse(text, str(path))


# flattening

@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float
    ad: float
    as_: float
    pd: float
    ps: float
    multiplier: float


@dataclass
class Flat:
    nets: set
    devices: list
    capacitors: list        # (name, a, b, farads)
    resistors: list         # (name, a, b)
    others: list            # (name, model, nets)


def flatten(subcircuits, top=TOP):
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    flat = Flat(set(), [], [], [], [])

    def expand(subcircuit, mapping, prefix, depth):
        if depth > 50:
            raise NetlistError(f"{subcircuit.name}: subcircuits nest deeper than 50")

        def net(name):
            if name in mapping:
                return mapping[name]
            if name in ("0", "gnd"):
                return "0"
            return prefix + name

        for e in subcircuit.elements:
            nets = [net(n) for n in e.nets]
            flat.nets.update(nets)
            path = prefix + e.name
            kind = e.name[0]
            if kind == "c":
                flat.capacitors.append((path, nets[0], nets[1], e.value))
            elif kind == "r":
                flat.resistors.append((path, nets[0], nets[1]))
            elif e.model in subcircuits:
                inner = subcircuits[e.model]
                if len(inner.ports) != len(e.nets):
                    raise NetlistError(f"{path}: {len(e.nets)} nets for {inner.name}, which has "
                                       f"{len(inner.ports)} ports")
                expand(inner, dict(zip(inner.ports, nets)), path + ".", depth + 1)
            elif e.model in MODELS:
                if len(nets) != 4:
                    raise NetlistError(f"{path}: a {e.model} takes four nets, not {len(nets)}")
                p = e.parameters
                for key in ("w", "l"):
                    if key not in p:
                        raise NetlistError(f"{path}: no {key.upper()}")
                if p.get("nf", 1.0) != 1.0:
                    raise NetlistError(f"{path}: nf={p['nf']:g}; the reader takes one finger a "
                                       "device")
                flat.devices.append(Device(path, MODELS[e.model], *nets, p["w"], p["l"],
                                           p.get("ad", 0.0), p.get("as", 0.0),
                                           p.get("pd", 0.0), p.get("ps", 0.0),
                                           p.get("mult", 1.0) * p.get("m", 1.0)))
            else:
                flat.others.append((path, e.model, nets))

    ports = subcircuits[top].ports
    expand(subcircuits[top], dict(zip(ports, ports)), "", 0)
    flat.nets.update(ports)
    return flat


def joined(flat):
    """Net to the name of its group, nets joined by plain resistors sharing one group."""
    parent = {n: n for n in flat.nets}

    def find(n):
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    for _, a, b in flat.resistors:
        ra, rb = find(a), find(b)
        if ra != rb:
            parent[max(ra, rb)] = min(ra, rb)
    return {n: find(n) for n in flat.nets}


# the kit's junction and oxide coefficients

COEFFICIENTS = ("cjs", "mjs", "pbs", "cjsws", "mjsws", "pbsws", "cjswgs", "mjswgs", "pbswgs",
                "cgso", "cgdo", "cgsl", "cgdl", "dlc", "toxe", "epsrox", "permod")
# the drain takes the source's coefficients when the card gives none of its own
DRAIN_COEFFICIENTS = ("cjd", "mjd", "pbd", "cjswd", "mjswd", "pbswd", "cjswgd", "mjswgd",
                      "pbswgd")


@dataclass(frozen=True)
class Card:
    """Junction coefficients (F/m2, F/m, V), overlaps (F/m) and oxide of one device model at
    the corner."""
    cj: float
    mj: float
    pb: float
    cjsw: float
    mjsw: float
    pbsw: float
    cjswg: float
    mjswg: float
    pbswg: float
    cgso: float
    cgdo: float
    cgsl: float
    cgdl: float
    dlc: float
    toxe: float
    epsrox: float
    permod: int

    @property
    def cox(self):
        """Gate capacitance per um2."""
        return self.epsrox * EPSILON0 / self.toxe * 1e-12

    def channel(self, width, length):
        """Gate to channel over the capacitance length, L less the two DLC."""
        return self.cox * width * max(length - 2 * self.dlc * 1e6, 0.0)

    def overlap(self, width, side):
        """Gate overlap of one edge, with its lightly doped part counted in full."""
        per_metre = self.cgso + self.cgsl if side == "source" else self.cgdo + self.cgdl
        return per_metre * width * 1e-6


def assignments(text):
    """name = value pairs of one .param or .model statement, a value running to the next
    name = at the outer level."""
    starts = []
    depth = 0
    for index, char in enumerate(text):
        if char in "{(":
            depth += 1
        elif char in "})":
            depth -= 1
        elif depth == 0 and char == "=" and text[index + 1:index + 2] != "=":
            match = re.search(r"(\w+)\s*$", text[:index])
            if match:
                starts.append((match.start(), match.group(1), index + 1))
    pairs = {}
    for k, (start, name, begin) in enumerate(starts):
        end = starts[k + 1][0] if k + 1 < len(starts) else len(text)
        pairs[name.lower()] = text[begin:end].strip()
    return pairs


class Parameters:
    """The corner's .param definitions, evaluated on demand."""

    def __init__(self, definitions, source):
        self.definitions = definitions
        self.source = source
        self.values = {}

    def __getitem__(self, name):
        name = name.lower()
        if name not in self.values:
            if name not in self.definitions:
                raise NetlistError(f"{self.source}: no parameter {name}")
            self.values[name] = None
            self.values[name] = evaluate(self.definitions[name], self, name)
        if self.values[name] is None:
            raise NetlistError(f"{self.source}: parameter {name} refers to itself")
        return self.values[name]


def evaluate(text, parameters, what):
    """A kit expression of numbers, parameters, + - * / ** and GAUSS or AGAUSS, whose
    spread the nominal corner switches off, so each stands for its mean."""
    expression = text.replace("{", "(").replace("}", ")").strip().strip("'")
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise NetlistError(f"cannot read {what} = {text!r}") from None
    operators = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
                 ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b,
                 ast.Pow: lambda a, b: a ** b}

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return parameters[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in operators:
            return operators[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -walk(node.operand) if isinstance(node.op, ast.USub) else walk(node.operand)
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id.lower() in ("gauss", "agauss") and node.args):
            return walk(node.args[0])
        raise NetlistError(f"cannot evaluate {what} = {text!r}")

    try:
        return walk(tree)
    except ZeroDivisionError:
        raise NetlistError(f"cannot evaluate {what} = {text!r}") from None


def kit_statements(path, keyword):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    return [line for _, line in statements(text, str(path)) if line.lower().startswith(keyword)]


def corner_parameters(folder, corner="tt"):
    """The corner's section of sky130.lib.spice, its fet parameters and the global functions."""
    folder = Path(folder)
    library = folder / "sky130.lib.spice"
    try:
        text = library.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {library}: {error.strerror}") from None
    section = re.search(rf"^\.lib\s+{corner}\s*$(.*?)^\.endl", text, re.MULTILINE | re.DOTALL)
    if not section:
        raise NetlistError(f"{library}: no section {corner}")
    definitions = {}
    lines = [line for _, line in statements(section.group(1), str(library))
             if line.lower().startswith(".param")]
    for path in (folder / f"continuous/parameters_fet_{corner}.spice",
                 folder / "continuous/models_global.spice"):
        lines += kit_statements(path, ".param")
    for line in lines:
        definitions.update(assignments(line[len(".param"):]))
    return Parameters(definitions, str(folder))


def cards(folder, corner="tt"):
    """Card of each model in MODELS, from every bin of it in models_fet.spice, which must agree."""
    parameters = corner_parameters(folder, corner)
    path = Path(folder) / "continuous/models_fet.spice"
    bins = {}
    for line in kit_statements(path, ".model"):
        name = line.split()[1].lower()
        base = name.split(".")[0]
        if base in MODELS.values():
            bins.setdefault(base, []).append((name, assignments(line.split(None, 3)[3])))
    result = {}
    for model in MODELS.values():
        if model not in bins:
            raise NetlistError(f"{path}: no model {model}")
        found = {}
        for name, pairs in bins[model]:
            drain = [k for k in DRAIN_COEFFICIENTS if k in pairs]
            if drain:
                raise NetlistError(f"{path}: {name} gives {', '.join(drain)}, and the reader "
                                   "takes the drain's junction from the source's coefficients")
            for key in COEFFICIENTS:
                if key not in pairs:
                    raise NetlistError(f"{path}: {name} has no {key}")
                number = evaluate(pairs[key], parameters, f"{name} {key}")
                if key in found and not math.isclose(found[key], number, rel_tol=1e-9):
                    raise NetlistError(f"{path}: {key} of {model} differs between bins "
                                       f"({found[key]:g} and {number:g})")
                found[key] = number
        if found["permod"] not in (0.0, 1.0):
            raise NetlistError(f"{path}: permod={found['permod']:g} of {model}")
        result[model] = Card(*(found[k] for k in COEFFICIENTS[:-1]), int(found["permod"]))
    return result


# stage-node capacitance

def charge_average(zero_bias, grading, built_in, swing):
    """Charge-equivalent capacitance of a junction whose reverse bias runs from 0 to swing."""
    if zero_bias == 0.0:
        return 0.0
    if grading == 1.0:
        return zero_bias * built_in * math.log(1 + swing / built_in) / swing
    return (zero_bias * built_in / (1 - grading)
            * ((1 + swing / built_in) ** (1 - grading) - 1) / swing)


def terminal_junction(card, width, area, perimeter, swing):
    """A drain or source of the BSIM4 card: area, isolation sidewall and gate-edge sidewall.
    With permod=1 the perimeter includes the gate edge, so W comes off it, and the gate edge
    is there even when the netlist gives no area or perimeter."""
    sidewall = max(perimeter - width, 0.0) if card.permod == 1 else perimeter
    return (charge_average(card.cj * area * 1e-12, card.mj, card.pb, swing)
            + charge_average(card.cjsw * sidewall * 1e-6, card.mjsw, card.pbsw, swing)
            + charge_average(card.cjswg * width * 1e-6, card.mjswg, card.pbswg, swing))


@dataclass(frozen=True)
class NodeCapacitance:
    node: str
    gates: float
    overlaps: float
    mos_capacitor: float
    junctions: float
    wiring: float
    terminals: int          # drains and sources on the node with a junction
    drawn: int              # of those, the ones with area or perimeter in the netlist

    @property
    def total(self):
        return self.gates + self.overlaps + self.mos_capacitor + self.junctions + self.wiring


def node_capacitances(flat, kit_cards, vdd, swing_factor, nodes=STAGE_NODES,
                      supplies=SUPPLIES, opposite=OPPOSITE):
    """Each stage node's capacitance over a full swing. An overlap whose far end is another
    stage node or one of the opposite nets counts twice, since that end swings the other
    way while the node swings."""
    group = joined(flat)
    missing = [n for n in (*nodes, *opposite) if n not in group]
    if missing:
        raise NetlistError(f"no stage node {', '.join(missing)} in the netlist")
    rails = {group[s] for s in supplies if s in group}
    swinging = {group[n] for n in (*nodes, *opposite)}
    result = []
    for node in nodes:
        here = group[node]
        if here in rails:
            raise NetlistError(f"stage node {node} is joined to a supply")

        def miller(net):
            return 2.0 if net in swinging and net != here else 1.0

        gates = overlaps = mos = junctions = wiring = 0.0
        terminals = drawn = 0
        for d in flat.devices:
            g, dr, s, b = (group[d.gate], group[d.drain], group[d.source], group[d.body])
            card = kit_cards[d.model]
            if g == here and dr == s == b and dr != here:
                mos += swing_factor * card.cox * d.width * d.length * d.multiplier
                continue
            if dr == s == b == here and g != here:
                raise NetlistError(f"{d.name} has its channel on {node}, and the reader counts "
                                   "a MOS capacitor only by its gate")
            edges = ((dr, "drain"), (s, "source"))
            if g == here:
                gates += card.channel(d.width, d.length) * d.multiplier
                for terminal, side in edges:
                    if terminal != here:
                        overlaps += (miller(terminal) * card.overlap(d.width, side)
                                     * d.multiplier)
            else:
                for terminal, side in edges:
                    if terminal == here:
                        overlaps += miller(g) * card.overlap(d.width, side) * d.multiplier
            for terminal, area, perimeter in ((dr, d.ad, d.pd), (s, d.as_, d.ps)):
                if terminal != here or b == here:
                    continue
                if b not in rails:
                    raise NetlistError(f"{d.name} on {node} has its body on {d.body}, "
                                       "not on a supply")
                terminals += 1
                drawn += area > 0 or perimeter > 0
                junctions += d.multiplier * terminal_junction(card, d.width, area, perimeter,
                                                              vdd)
        for name, a, b, farads in flat.capacitors:
            ends = (group[a], group[b])
            if ends.count(here) == 1:
                wiring += miller(ends[1] if ends[0] == here else ends[0]) * farads
        for name, model, nets in flat.others:
            if any(group[n] == here for n in nets):
                raise NetlistError(f"{name} on {node} is neither a subcircuit of the netlist "
                                   f"nor a device the reader knows ({model})")
        result.append(NodeCapacitance(node, gates, overlaps, mos, junctions, wiring,
                                      terminals, drawn))
    return result


def stage_capacitances(path, kit_cards, vdd, swing_factor):
    return node_capacitances(flatten(read(path)), kit_cards, vdd, swing_factor)


def mean_capacitance(nodes):
    """The period is the sum of the stage delays, so the stage takes the nodes' mean."""
    return sum(n.total for n in nodes) / len(nodes)


# the ring with extracted cells

def blocks(text):
    """Subcircuit name to its (first, last) line index in text."""
    found = {}
    start = None
    lines = text.splitlines()
    for index, line in enumerate(lines):
        tokens = line.lower().split()
        if tokens[:1] == [".subckt"] and len(tokens) > 1:
            start = (tokens[1], index)
        elif tokens[:1] == [".ends"] and start is not None:
            found[start[0]] = (start[1], index)
            start = None
    return found


def sizes(subcircuits, name):
    flat = flatten(subcircuits, name)
    return sorted((d.model, d.width, d.length, d.multiplier) for d in flat.devices)


def with_extracted_cells(schematic_path, extracted_folder, cells=None):
    """The schematic with each cell's subcircuit replaced by the extracted one of the same
    ports and device sizes, renamed to the schematic's name."""
    cells = EXTRACTED_CELLS if cells is None else cells
    schematic_path = Path(schematic_path)
    text = schematic_path.read_text()
    schematic = parse(text, str(schematic_path))
    lines = text.splitlines()
    replaced = {}
    for name, cell in cells.items():
        if name not in schematic:
            raise NetlistError(f"{schematic_path}: no subcircuit {name}")
        path = Path(extracted_folder) / f"{cell}.spice"
        extracted = read(path)
        if cell not in extracted:
            raise NetlistError(f"{path}: no subcircuit {cell}")
        if extracted[cell].ports != schematic[name].ports:
            raise NetlistError(f"{path}: ports of {cell} ({' '.join(extracted[cell].ports)}) "
                               f"differ from {name} ({' '.join(schematic[name].ports)})")
        if sizes(extracted, cell) != sizes(schematic, name):
            raise NetlistError(f"{path}: the devices of {cell} differ in size from {name}")
        extracted_text = path.read_text()
        own = blocks(extracted_text)
        body = []
        for inner, (first, last) in own.items():
            block = extracted_text.splitlines()[first:last + 1]
            if inner == cell:
                block[0] = re.sub(rf"(?i)^(\s*\.subckt\s+){re.escape(cell)}\b",
                                  rf"\g<1>{name}", block[0])
                block[-1] = f".ends {name}"
            elif inner in schematic:
                raise NetlistError(f"{path}: subcircuit {inner} is also in the schematic")
            body += block
        replaced[name] = body
    where = {first: name for name, (first, _) in blocks(text).items() if name in replaced}
    skip = {i for name, (first, last) in blocks(text).items() if name in replaced
            for i in range(first, last + 1)}
    out = [f"* ring_oscillator with the extracted {', '.join(cells.values())}, written by "
           "oscillator/netlist.py"]
    for index, line in enumerate(lines):
        if index in where:
            out += replaced[where[index]]
        elif index not in skip and not (index == 0 and line.startswith("*")):
            out.append(line)
    result = "\n".join(out) + "\n"
    parse(result, "the ring with extracted cells")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic")
    parser.add_argument("extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        text = with_extracted_cells(args.schematic, args.extracted)
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(text)
    except (NetlistError, OSError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
