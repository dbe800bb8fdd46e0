import copy
import re

import pytest

from oscillator import schematic

DESIGN = schematic.read()


def lines(top):
    return {line.split()[0][1:]: line.split()[1:] for line in top.lines}


def nets_of(top, net):
    """Instances and devices of the top level with a node on net."""
    return sorted(name for name, words in lines(top).items() if net in words[:-1])


# netlist

def test_ports_are_the_architecture_s():
    top = schematic.subcircuit(DESIGN)
    assert top.ports == ["vdd", "vss", "en", "trim0", "trim1", "trim2", "trim3", "clk"]


def test_ring_closes_through_five_stages_and_s5_is_held():
    top = lines(schematic.subcircuit(DESIGN))
    for k in range(1, 6):
        before = f"s{(k - 2) % 5 + 1}"
        assert top[f"stage{k}"][:2] == [before, f"s{k}"]
    assert top["stage5"][-1] == "ring_oscillator_stage_pull"
    assert top["stage5"][4] == "en"
    assert all(top[f"stage{k}"][-1] == "ring_oscillator_stage" for k in range(1, 5))


def core_of(top):
    """The bias core's subcircuit and the nets that the top level gives its ports."""
    core = next(c for c in top.children if c.name == "ring_oscillator_bias_core")
    words = lines(top)["bias_core"]
    assert words[-1] == core.name
    return core, dict(zip(core.ports, words[:-1]))


def devices(core, model=None):
    """(drain, gate, source, bulk) of each kit device in the bias core, dummies left out."""
    out = []
    for words in lines(core).values():
        kind = next((w for w in words if w.startswith("sky130_fd_pr__")), None)
        if kind is None:
            continue
        nodes = tuple(words[:4])
        if len(set(nodes)) == 1 or (model and model not in kind):
            continue
        out.append(nodes)
    return out


def test_bias_core_ports_reach_the_nets_of_the_same_name():
    top = schematic.subcircuit(DESIGN)
    core, nets = core_of(top)
    assert core.ports == ["vdd", "vss", "en", "en_n", "trim0_n", "trim1_n", "trim2_n", "trim3_n",
                          "nbias", "pbias"]
    assert all(nets[port] == port for port in core.ports)


def test_enable_opens_the_ladder_and_the_pbias_feed_and_clears_the_divider():
    top = schematic.subcircuit(DESIGN)
    core, _ = core_of(top)
    # drain, gate, source, bulk: PMOS between pref and the ladder's top, on en_n
    switches = [d for d in devices(core, "pfet") if d[1] == "en_n"]
    assert switches == [("ladder_top", "en_n", "pref", "vdd")] * DESIGN["ladder_switch"]["fingers"]
    inner = lines(core)
    assert inner["ladder"] == ["ladder_top", "vss", "vss", "ring_oscillator_bias_core_ladder"]
    on_en = [d for d in devices(core) if d[1] == "en"]
    assert sorted(on_en) == sorted([("pbias", "en", "feed", "vss")] * DESIGN["feed_switch"]["fingers"]
                                   + [("pbias", "en", "vdd", "vdd")] * DESIGN["pbias_pull"]["fingers"])
    outer = lines(top)
    assert outer["divider"][:5] == ["qb", "restored", "en_n", "q", "qb"]
    assert outer["enable_inverter"][:2] == ["en", "en_n"]


def test_trim_pins_reach_the_bank_inverted():
    top = schematic.subcircuit(DESIGN)
    outer = lines(top)
    for k in range(4):
        assert outer[f"trim_inverter{k}"][:2] == [f"trim{k}", f"trim{k}_n"]
    core, nets = core_of(top)
    for k in range(4):
        assert nets[f"trim{k}_n"] == f"trim{k}_n"
        switches = [d for d in devices(core, "pfet") if d[1] == f"trim{k}_n"]
        assert switches and all(d[0] == "nbias" and d[2] == f"group{k}" for d in switches)


def test_bank_feeds_the_nbias_diode():
    top = schematic.subcircuit(DESIGN)
    core, _ = core_of(top)
    bank = [d for d in devices(core, "pfet") if d[1] == "pref" and d[0] == "nbias"]
    assert len(bank) == DESIGN["bank"]["base"]
    diode = [d for d in devices(core, "nfet") if d[:2] == ("nbias", "nbias")]
    assert len(diode) == DESIGN["nbias_diode"]["units"]
    assert {f"stage{k}" for k in range(1, 6)} | {"bias_core"} <= set(nets_of(top, "nbias"))


def test_pll_option_takes_the_diode_and_bank_off_nbias():
    top = schematic.subcircuit(DESIGN, pll=True)
    core, nets = core_of(top)
    assert nets["nbias"] == "nbias" and "nbias_diode" not in core.ports
    found = devices(core)
    assert not [d for d in found if d[0] == "nbias" or d[2] == "nbias"]
    assert len([d for d in found if d[1] == "pref" and d[0] == "nbias_diode"]) == DESIGN["bank"]["base"]
    assert [d for d in found if d[:2] == ("nbias_diode", "nbias_diode")]
    assert [d for d in found if d[:2] == ("feed", "nbias")]
    assert {f"stage{k}" for k in range(1, 6)} <= set(nets_of(top, "nbias"))


def test_no_multiplier_and_each_subcircuit_once():
    text = schematic.subcircuit(DESIGN).text()
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    names = re.findall(r"^\.subckt (\S+)", text, re.MULTILINE)
    assert len(names) == len(set(names))
    assert names[-1] == "ring_oscillator"


def test_units_are_repeated_devices_and_decoupling_is_one_capacitor():
    design = copy.deepcopy(DESIGN)
    design["nbias_decoupling"]["units"] = 3
    design["pbias_feed"]["units"] = 2
    top = schematic.subcircuit(design)
    core, _ = core_of(top)
    assert [d for d in devices(core) if d[:2] == ("feed", "nbias")] == [("feed", "nbias", "vss", "vss")] * 2
    capacitor = next(c for c in core.children if c.name.endswith("_nbias_decoupling"))
    assert sum(words[-1] == capacitor.name for words in lines(core).values()) == 1
    assert len(capacitor.lines) == 3 * DESIGN["nbias_decoupling"]["fingers"]


# design file

def test_decoupling_well_on_the_wrong_rail_fails():
    design = copy.deepcopy(DESIGN)
    design["pbias_decoupling"]["well"] = "vss"
    with pytest.raises(schematic.DesignError, match="pbias is decoupled to vdd"):
        schematic.subcircuit(design)


def _table():
    return copy.deepcopy(DESIGN)


def test_missing_block_fails():
    table = _table()
    del table["ladder"]
    with pytest.raises(schematic.DesignError, match="blocks missing"):
        schematic.check(table)


def test_unknown_block_and_key_fail():
    table = _table()
    table["extra"] = {}
    with pytest.raises(schematic.DesignError, match="unknown blocks"):
        schematic.check(table)
    table = _table()
    table["stage"]["fingers"] = 2
    with pytest.raises(schematic.DesignError, match="unknown keys"):
        schematic.check(table)


def test_missing_key_fails():
    table = _table()
    del table["bank"]["base"]
    with pytest.raises(schematic.DesignError, match=r"\[bank\] lacks"):
        schematic.check(table)


@pytest.mark.parametrize("block,key,value", [("bank", "base", 16.5), ("bank", "base", 0),
                                             ("stage", "wn", -0.42), ("stage", "wn", "0.42"),
                                             ("ladder", "segments", True),
                                             ("stage_capacitor", "well", 1)])
def test_bad_values_fail(block, key, value):
    table = _table()
    table[block][key] = value
    with pytest.raises(schematic.DesignError, match=rf"\[{block}\]: {key} must"):
        schematic.check(table)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text("[ladder\nwidth = 0.35\n")
    with pytest.raises(schematic.DesignError):
        schematic.read(path)
    with pytest.raises(schematic.DesignError):
        schematic.read(tmp_path / "missing.toml")


def test_too_narrow_stage_is_refused_by_the_primitive():
    design = copy.deepcopy(DESIGN)
    design["stage"]["wn"] = 0.415
    with pytest.raises(ValueError, match="0.42"):
        schematic.subcircuit(design)
