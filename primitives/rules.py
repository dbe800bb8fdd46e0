"""Layout rules of sky130A used by the generators, in um, named as in the kit's Magic tech file."""

from dataclasses import dataclass

GRID = 0.005    # manufacturing grid, um


@dataclass(frozen=True)
class Rule:
    value: float
    name: str
    text: str


_TABLE = [
    # thick-oxide diffusion and taps
    Rule(0.29, "diff/tap.14", "MV diffusion width"),
    Rule(0.15, "diff/tap.1", "MV tap width"),
    Rule(0.30, "diff/tap.15a", "MV diffusion spacing"),
    Rule(0.27, "diff/tap.3", "MV diffusion to MV tap spacing"),
    Rule(0.37, "diff/tap.15b", "MV N-diffusion to MV P-tap spacing"),
    Rule(0.76, "diff/tap.20", "MV diffusion in N-well to P-tap spacing"),
    Rule(0.34, "diff/tap.9", "N-diffusion to N-well spacing"),
    Rule(0.13, "diff/tap.11", "P-tap to N-well spacing"),
    Rule(0.33, "diff/tap.17", "N-well overlap of MV P-diffusion"),
    Rule(0.33, "diff/tap.19", "N-well overlap of MV N-tap"),
    Rule(0.0701, "nsd.10b", "tap minimum area (um2)"),
    # poly and gates
    Rule(0.50, "poly.13", "MV gate length"),
    Rule(0.21, "poly.2", "poly spacing"),
    Rule(0.075, "poly.4", "poly to diffusion spacing"),
    Rule(0.25, "poly.7", "diffusion overhang of gate"),
    Rule(0.13, "poly.8", "poly overhang of gate"),
    # P+ poly resistor (xhrpoly) and its contact (xpc)
    Rule(0.35, "P+ poly.1a", "P+ poly resistor width"),
    Rule(0.48, "poly.9", "poly resistor to diffusion spacing"),
    Rule(2.16, "licon.1c + li.5", "poly resistor contact length along the resistor"),
    # local interconnect contacts
    Rule(0.17, "licon.1", "contact width"),
    Rule(0.17, "licon.2", "contact spacing"),
    Rule(0.04, "licon.5a", "diffusion overlap of contact"),
    Rule(0.06, "licon.5c", "diffusion overlap of contact in one direction"),
    Rule(0.12, "licon.7", "tap overlap of tap contact in one direction"),
    Rule(0.05, "licon.8", "poly overlap of poly contact"),
    Rule(0.08, "licon.8a", "poly overlap of poly contact in one direction"),
    Rule(0.055, "licon.11", "diffusion contact to gate"),
    Rule(0.19, "licon.14", "poly contact to diffusion spacing"),
    Rule(0.235, "licon.9", "poly contact to P-diffusion spacing (with psdm.5a)"),
    # local interconnect
    Rule(0.17, "li.1", "li width"),
    Rule(0.17, "li.3", "li spacing"),
    Rule(0.08, "li.5", "li overlap of contact in one direction"),
    Rule(0.0561, "li.6", "li minimum area (um2)"),
    # mcon and metal 1
    Rule(0.17, "mcon.1", "mcon width"),
    Rule(0.19, "mcon.2", "mcon spacing"),
    Rule(0.03, "met1.4", "metal1 overlap of mcon"),
    Rule(0.06, "met1.5", "metal1 overlap of mcon in one direction"),
    Rule(0.14, "met1.1", "metal1 width"),
    Rule(0.14, "met1.2", "metal1 spacing"),
    Rule(0.083, "met1.6", "metal1 minimum area (um2)"),
    # via1 and metal 2 (Magic draws via1 with its metal overlap)
    Rule(0.26, "via.1a", "via1 width with 2 * via.4a"),
    Rule(0.06, "via.2", "via1 spacing less 2 * via.4a"),
    Rule(0.14, "met2.1", "metal2 width"),
    Rule(0.14, "met2.2", "metal2 spacing"),
    Rule(0.0676, "met2.6", "metal2 minimum area (um2)"),
    # via2 and metal 3 (Magic draws via2 with its metal2 overlap)
    Rule(0.28, "via2.1a", "via2 width with 2 * via2.4"),
    Rule(0.30, "met3.1", "metal3 width"),
    Rule(0.30, "met3.2", "metal3 spacing"),
    # wells
    Rule(0.84, "nwell.1", "N-well width"),
    Rule(1.27, "nwell.2a", "N-well spacing"),
    Rule(2.00, "nwell.8", "HV N-well spacing"),
    Rule(3.00, "dnwell.2", "deep N-well width"),
    Rule(6.30, "dnwell.3", "deep N-well spacing"),
    Rule(0.40, "nwell.5a", "N-well overlap of deep N-well, outside"),
    Rule(1.03, "nwell.5a, 7", "N-well overlap of deep N-well, inside"),
    Rule(4.50, "nwell.7", "deep N-well to unrelated N-well spacing"),
    Rule(0.70, "hvi.5", "HVI to HVI or LV N-well spacing"),
]

RULES = {rule.name: rule for rule in _TABLE}


def rule(name):
    """Value of a named rule in um; an unknown name is an error."""
    try:
        return RULES[name].value
    except KeyError:
        raise KeyError(f"no layout rule named {name!r}") from None


KITS = ("sky130A",)


def for_kit(kit):
    """The rule table of a kit; the generators draw for sky130A only."""
    if kit not in KITS:
        raise ValueError(f"no rule table for kit {kit!r}; the primitives draw for {', '.join(KITS)}")
    return RULES
