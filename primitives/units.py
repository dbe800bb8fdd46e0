"""Matched unit fingers: drain slots in a symmetric order, folded into dummy-ended strips."""

from .mos import MosRow


def counts(values, where):
    """Check a list of unit counts, each a whole number of at least 1."""
    if isinstance(values, (str, bytes)) or not hasattr(values, "__iter__"):
        raise ValueError(f"{where}: unit counts must be a list of whole numbers, not {values!r}")
    values = list(values)
    if not values:
        raise ValueError(f"{where}: the list of unit counts is empty")
    for v in values:
        if isinstance(v, bool) or not isinstance(v, int):
            raise ValueError(f"{where}: unit count {v!r} is not a whole number")
        if v < 1:
            raise ValueError(f"{where}: unit count {v} must be at least 1")
    return values


def arrange(nets):
    """Drain slots of (net, units) pairs, mirror-symmetric about the middle of the sequence.

    A slot is (net, fingers): two fingers share a drain, and an odd count leaves one slot of a
    single finger. Each net's slots are split evenly between the two halves and spread along
    them; a net with an odd number of slots puts one in the middle.
    """
    left, right, middle = [], [], []
    for index, (net, units) in enumerate(nets):
        pairs, odd = divmod(units, 2)
        slots = [(net, 2)] * pairs + [(net, 1)] * odd
        if len(slots) % 2:
            middle.append(slots.pop())
        side = len(slots) // 2
        for j in range(side):
            key = ((j + 0.5) / side, index)
            right.append((key, slots[2 * j]))
            left.append((key, slots[2 * j + 1]))
    right = [s for _, s in sorted(right)]
    left = [s for _, s in sorted(left)]
    return left[::-1] + middle + right


def fold(slots, per_row, rail):
    """Cut the sequence into rows of per_row slots, padding both ends with dummy slots.

    Filling row after row keeps slot i and its mirror point-symmetric about the array's centre.
    """
    pad = (-len(slots)) % per_row
    dummy = (rail, 2)
    full = [dummy] * (pad // 2) + list(slots) + [dummy] * (pad - pad // 2)
    return [full[i:i + per_row] for i in range(0, len(full), per_row)]


def strip(kind, width, length, slots, gate, rail, prefix, gate_side="below"):
    """One diffusion: a dummy at each end, then the slots with a shared source between each.

    A single-finger slot is completed by a dummy whose gate is on the rail, so that every unit
    sees the same diffusion on both sides.
    """
    nodes, gates = [rail, rail], [(rail, length)]
    for net, fingers in slots:
        nodes += [net, rail]
        first = rail if net == rail else gate
        second = gate if fingers == 2 and net != rail else rail
        gates += [(first, length), (second, length)]
    nodes.append(rail)
    gates.append((rail, length))
    return MosRow(kind, width, nodes, gates, bulk=rail, gate_side=gate_side, prefix=prefix)


def add_devices(subckt, rows, sources):
    """Write the rows' devices, turned so that the net earlier in sources is the source."""
    rank = {net: i for i, net in enumerate(sources)}
    for row in rows:
        for d in row.devices():
            drain, source = d.drain, d.source
            if rank.get(drain, len(rank)) < rank.get(source, len(rank)):
                drain, source = source, drain
            subckt.device(d.name, d.model, [drain, d.gate, source, d.bulk], w=d.width,
                          l=d.length)
