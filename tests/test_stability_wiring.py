# Stability deck wiring against the top level

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "cells" / "sieldo.spice"
DECK = ROOT / "benches" / "stability.sp"
CLOAD_DECK = ROOT / "benches" / "stability_cload.sp"
LIGHT_DECK = ROOT / "benches" / "stability_light.sp"
DECKS = [DECK, LIGHT_DECK, CLOAD_DECK]
DECOUPLING = ("cdecoupling", "rdecoupling")
PORTS = {"error_amp": 8, "comp_cap": 2, "pass_device": 3, "trim_divider": 8, "output_cap": 2}


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def elements(text, subcircuit=None, skip_title=False):
    """Element lines by name, from one subcircuit or from the top level."""
    found = {}
    inside = None
    lines = logical_lines(text)
    if skip_title:
        lines = lines[1:]
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = fields[1].lower()
        elif keyword == ".ends":
            inside = None
        elif keyword == ".control":
            break
        elif not keyword.startswith(".") and inside == (subcircuit.lower() if subcircuit else None):
            found[keyword] = [field.lower() for field in fields[1:]]
    return found


def leaf_instances(found):
    """Leaf block instances as name: (cell, nodes)."""
    instances = {}
    for name, fields in found.items():
        if not name.startswith("x"):
            continue
        nodes = [field for field in fields if "=" not in field]
        cell = nodes.pop()
        if cell not in PORTS:
            raise AssertionError(f"{name} instantiates {cell}, which is not a leaf block")
        if len(nodes) != PORTS[cell]:
            raise AssertionError(f"{name} has {len(nodes)} nodes, {cell} has {PORTS[cell]} ports")
        instances[name] = (cell, nodes)
    return instances


def check_deck(top_text, deck_text, added=()):
    """Raise AssertionError where the deck's wiring differs from the top level.

    added names the bench's own elements on VOUT, which are left out of the
    comparison of route loads.
    """
    top = leaf_instances(elements(top_text, "sieldo"))
    deck_elements = elements(deck_text, skip_title=True)
    for name in added:
        assert name in deck_elements, f"no {name} in the deck"
        del deck_elements[name]
    deck = leaf_instances(deck_elements)
    assert set(deck) == set(top), f"instances differ: deck {sorted(deck)}, top level {sorted(top)}"

    # find the probe and its two sides
    assert "vprobe" in deck_elements, "no vprobe in the deck"
    amp_side, pass_side, *value = deck_elements["vprobe"]
    assert value[:2] == ["dc", "0"], f"vprobe is not 0 V DC: {' '.join(value)}"
    assert amp_side != pass_side, "vprobe is shorted"

    # map the deck's nodes back to the top level's names
    rename = {"0": "vss", amp_side: "gate", pass_side: "gate"}
    for name, (cell, nodes) in top.items():
        deck_cell, deck_nodes = deck[name]
        assert deck_cell == cell, f"{name} is {deck_cell} in the deck, {cell} in the top level"
        mapped = [rename.get(node, node) for node in deck_nodes]
        assert mapped == nodes, f"{name} wired {' '.join(deck_nodes)}, top level {' '.join(nodes)}"

    # check that the route loads between the blocks are the top level's
    top_routes = {name: fields for name, fields in elements(top_text, "sieldo").items() if name.startswith("c")}
    deck_routes = {name: fields for name, fields in deck_elements.items() if name.startswith("c")}
    assert top_routes, "the top level holds no route capacitor"
    assert set(deck_routes) == set(top_routes), (
        f"route loads differ: deck {sorted(deck_routes)}, top level {sorted(top_routes)}")
    for name, fields in top_routes.items():
        mapped = [rename.get(node, node) for node in deck_routes[name]]
        assert mapped == fields, f"{name} is {' '.join(deck_routes[name])} in the deck, {' '.join(fields)} in the top level"

    # check that the probe sits in series between amplifier and pass gate
    amp_gate = deck["xamp"][1][5]
    pass_gate = deck["xpass"][1][1]
    assert (amp_gate, pass_gate) == (amp_side, pass_side), (
        f"vprobe runs {amp_side} to {pass_side}, amplifier output on {amp_gate}, pass gate on {pass_gate}")
    touching = sorted(name for name, (_, nodes) in deck.items() if amp_side in nodes or pass_side in nodes)
    assert touching == ["xamp", "xpass"], f"probe nodes also reach {touching}"

    # check that the current is injected into the pass side
    assert "iprobe" in deck_elements, "no iprobe in the deck"
    assert deck_elements["iprobe"][:2] == ["0", pass_side], "iprobe does not inject into the pass side"


def added_of(deck):
    return DECOUPLING if deck == CLOAD_DECK else ()


def control_lines(text):
    """Lines of the .control block, stripped."""
    block = text[text.index(".control"):text.index(".endc")]
    return [line.strip() for line in block.splitlines()]


def list_of(lines, keyword, name):
    """Words of 'set NAME = ( ... )' or values of 'compose NAME values ...'."""
    for line in lines:
        fields = line.replace("(", " ").replace(")", " ").replace('"', " ").split()
        if keyword == "set" and fields[:3] == ["set", name, "="]:
            return fields[3:]
        if keyword == "compose" and fields[:3] == ["compose", name, "values"]:
            return fields[3:]
    raise AssertionError(f"no {keyword} {name} in the deck")


@pytest.mark.parametrize("deck", DECKS, ids=lambda deck: deck.name)
def test_deck_matches_top_level(deck):
    print(f"comparing {deck.name} with {TOP.name}")
    check_deck(TOP.read_text(), deck.read_text(), added_of(deck))


@pytest.mark.parametrize("deck", DECKS, ids=lambda deck: deck.name)
def test_swapped_nodes_are_caught(deck):
    text = deck.read_text()
    line = "xcc comp vout comp_cap"
    assert line in text
    with pytest.raises(AssertionError, match="xcc wired"):
        check_deck(TOP.read_text(), text.replace(line, "xcc vout comp comp_cap"), added_of(deck))


@pytest.mark.parametrize("deck", DECKS, ids=lambda deck: deck.name)
def test_swapped_trim_bits_are_caught(deck):
    text = deck.read_text()
    line = "xdiv vout 0 fb trim0 trim1 trim2 trim3 trim4 trim_divider"
    assert line in text
    with pytest.raises(AssertionError, match="xdiv wired"):
        check_deck(TOP.read_text(), text.replace(line, "xdiv vout 0 fb trim4 trim1 trim2 trim3 trim0 trim_divider"),
                   added_of(deck))


@pytest.mark.parametrize("deck", DECKS, ids=lambda deck: deck.name)
def test_probe_beside_the_gate_net_is_caught(deck):
    # amplifier moved onto the pass side, so the probe no longer breaks the loop
    text = deck.read_text()
    line = "xamp vin 0 ibias ref fb gate_amp comp vout error_amp"
    assert line in text
    with pytest.raises(AssertionError, match="vprobe runs"):
        check_deck(TOP.read_text(), text.replace(line, "xamp vin 0 ibias ref fb gate comp vout error_amp"),
                   added_of(deck))


@pytest.mark.parametrize("deck", DECKS, ids=lambda deck: deck.name)
def test_reversed_injection_is_caught(deck):
    text = deck.read_text()
    line = "iprobe 0 gate dc 0 ac 0"
    assert line in text
    with pytest.raises(AssertionError, match="iprobe"):
        check_deck(TOP.read_text(), text.replace(line, "iprobe gate 0 dc 0 ac 0"), added_of(deck))


@pytest.mark.parametrize("deck", DECKS, ids=lambda deck: deck.name)
def test_missing_route_load_is_caught(deck):
    text = deck.read_text()
    line = "cw_fb fb 0 20f"
    assert line in text
    with pytest.raises(AssertionError, match="route loads differ"):
        check_deck(TOP.read_text(), text.replace(line + "\n", ""), added_of(deck))


@pytest.mark.parametrize("deck", DECKS, ids=lambda deck: deck.name)
def test_changed_route_load_is_caught(deck):
    text = deck.read_text()
    line = "cw_comp comp 0 30f"
    assert line in text
    with pytest.raises(AssertionError, match="cw_comp is"):
        check_deck(TOP.read_text(), text.replace(line, "cw_comp comp 0 60f"), added_of(deck))


def test_stray_capacitor_in_the_stability_deck_is_caught():
    text = DECK.read_text().replace("iload vout 0 dc 0\n", "iload vout 0 dc 0\ncdecoupling vout 0 1n\n")
    with pytest.raises(AssertionError, match="route loads differ"):
        check_deck(TOP.read_text(), text)


def test_missing_decoupling_is_caught():
    text = CLOAD_DECK.read_text()
    line = "cdecoupling vout decoupling 1n"
    assert line in text
    with pytest.raises(AssertionError, match="no cdecoupling"):
        check_deck(TOP.read_text(), text.replace(line + "\n", ""), DECOUPLING)


# check the load cases of each deck

def test_stability_deck_loads():
    lines = control_lines(DECK.read_text())
    cases = list_of(lines, "set", "cases")
    currents = list_of(lines, "compose", "load_currents")
    print(f"stability cases: {dict(zip(cases, currents))}")
    assert len(cases) == len(currents)
    assert dict(zip(cases, currents)) == {"no_load": "0", "full_load": "10m"}
    assert "iload vout 0 dc 0" in DECK.read_text()


def test_light_load_deck_loads():
    lines = control_lines(LIGHT_DECK.read_text())
    cases = list_of(lines, "set", "cases")
    currents = list_of(lines, "compose", "load_currents")
    print(f"light-load cases: {dict(zip(cases, currents))}")
    assert dict(zip(cases, currents)) == {"light_load": "100u", "mid_load": "1m"}


def test_cload_deck_cases():
    text = CLOAD_DECK.read_text()
    lines = control_lines(text)
    loads = dict(zip(list_of(lines, "set", "loads"), list_of(lines, "compose", "load_currents")))
    capacitors = dict(zip(list_of(lines, "set", "capacitors"), list_of(lines, "compose", "capacitances")))
    print(f"cload loads {loads}, capacitors {capacitors}")
    assert loads == {"no_load": "0", "full_load": "10m"}
    assert capacitors == {"0p3n": "0.3n", "1n": "1n", "3n": "3n"}
    assert "alter cdecoupling = capacitances[capacitor_index]" in lines
    assert "alter @iload[dc] = load_currents[load_index]" in lines


def test_cload_deck_decoupling_network():
    found = elements(CLOAD_DECK.read_text(), skip_title=True)
    plate, resistor_node = found["cdecoupling"][:2], found["rdecoupling"][:2]
    print(f"cdecoupling {found['cdecoupling']}, rdecoupling {found['rdecoupling']}")
    assert plate[0] == "vout" and resistor_node[1] == "0"
    assert plate[1] == resistor_node[0] and plate[1] not in ("vout", "0")
    assert found["rdecoupling"][2] == "1"
    touching = sorted(name for name, fields in found.items() if plate[1] in fields)
    assert touching == ["cdecoupling", "rdecoupling"]
