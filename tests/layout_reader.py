"""Reads back the boxes, labels and ports that a generator's Magic Tcl draws."""

import re

BOX = re.compile(r"^box (\S+)um (\S+)um (\S+)um (\S+)um$")


class TclError(ValueError):
    pass


def read(text):
    """Paint per layer as (x0, y0, x1, y1) in um, and the ports in the order they are made."""
    paint, ports, box, label = {}, [], None, None
    for number, line in enumerate(text.splitlines(), start=1):
        match = BOX.match(line)
        if match:
            box = tuple(float(v) for v in match.groups())
        elif line.startswith("paint "):
            if box is None:
                raise TclError(f"line {number}: paint before any box")
            paint.setdefault(line.split()[1], []).append(box)
        elif line.startswith("label "):
            label = line.split()[1]
        elif line.startswith("port make "):
            if label is None:
                raise TclError(f"line {number}: port without a label")
            ports.append((int(line.split()[2]), label))
        elif line.split()[0] in ("load", "select", "erase", "save", "port", "getcell",
                                 "identify"):
            pass
        elif line.startswith("box position"):
            pass
        else:
            raise TclError(f"line {number}: unread line {line!r}")
    indices = [i for i, _ in ports]
    if indices != list(range(1, len(ports) + 1)):
        raise TclError(f"ports are not numbered 1 to {len(ports)}: {indices}")
    return paint, [name for _, name in ports]


def gates(paint):
    """(kind, width, length) of every poly crossing of a diffusion; gates run vertically."""
    out = []
    for layer, kind in (("mvndiff", "n"), ("mvpdiff", "p")):
        for d in paint.get(layer, []):
            for p in paint.get("poly", []):
                x0, x1 = max(d[0], p[0]), min(d[2], p[2])
                y0, y1 = max(d[1], p[1]), min(d[3], p[3])
                if x1 > x0 + 1e-9 and y1 > y0 + 1e-9:
                    if p[1] > d[1] + 1e-9 or p[3] < d[3] - 1e-9:
                        raise TclError(f"poly {p} ends inside diffusion {d}")
                    out.append((kind, round(y1 - y0, 3), round(x1 - x0, 3)))
    return sorted(out)


def port_boxes(text):
    """Layer and box of each port, by name."""
    out, box, label = {}, None, None
    for line in text.splitlines():
        match = BOX.match(line)
        if match:
            box = tuple(float(v) for v in match.groups())
        elif line.startswith("label "):
            label = (line.split()[1], line.split()[3], box)
        elif line.startswith("port make "):
            if label is None or label[2] is None:
                raise TclError(f"port without a labelled box: {line!r}")
            out[label[0]] = (label[1], label[2])
    return out
