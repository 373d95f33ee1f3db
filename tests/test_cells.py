import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEAVES = ["anolevel_core", "anolevel_output_stage", "anolevel_gain_control",
          "anolevel_peak_detector", "anolevel_bias"]
KIT = re.compile(r"sky130_fd_pr__(nfet_01v8|nfet_01v8_lvt|pfet_01v8|cap_mim_m3_1|res_high_po)$")
MOS = re.compile(r"sky130_fd_pr__[np]fet_")
WIRE_LOADS = "* WIRE LOADS (estimated)"


def logical_lines(path):
    lines = []
    for raw in path.read_text().split("\n"):
        text = re.split(r"\s[;$]", raw)[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] = (lines[-1][0] + " " + text[1:], lines[-1][1])
        elif text.strip():
            lines.append((text.strip(), raw.strip()))
    return lines


def elements(path):
    """Element lines of a one-subcircuit file, with a flag for the wire-load group."""
    lines = logical_lines(path)
    assert lines[0][0].lower().startswith(".subckt "), f"{path.name}: must open with .subckt"
    assert lines[-1][0].lower().startswith(".ends"), f"{path.name}: must close with .ends"
    assert sum(1 for line, _ in lines if line.lower().startswith(".subckt")) == 1
    found, in_loads = [], False
    for line, raw in lines[1:-1]:
        if raw.startswith(WIRE_LOADS):
            in_loads = True
        elif not line.startswith("*"):
            found.append((line, in_loads))
    return lines[0][0].split()[1], found


@pytest.mark.parametrize("cell", LEAVES)
def test_leaf_holds_kit_devices_only(cell):
    name, found = elements(ROOT / "cells" / f"{cell}.spice")
    assert name == cell
    assert found
    for line, in_loads in found:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "c" and in_loads:
            continue
        assert kind == "x", f"{cell}: element outside the kit: {line}"
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        assert model and KIT.match(model), f"{cell}: not an allowed kit device: {line}"
        parameters = {word.split("=")[0].lower() for word in words if "=" in word}
        assert "m" not in parameters and "mult" not in parameters, f"{cell}: multiplier on {words[0]}"
        if MOS.match(model):
            assert {"w", "l", "ad", "as", "pd", "ps"} <= parameters, f"{cell}: {words[0]} lacks junctions"


DRAWN = ["anolevel_core"]


@pytest.mark.parametrize("cell", LEAVES)
def test_wire_loads_only_on_undrawn_leaves(cell):
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    if cell in DRAWN:
        assert WIRE_LOADS not in text, f"{cell} is drawn: its extraction carries the wiring"
    else:
        assert WIRE_LOADS in text


def test_top_only_wires_leaves():
    name, found = elements(ROOT / "cells" / "anolevel_preamp.spice")
    assert name == "anolevel_preamp"
    used = sorted(line.split()[-1] for line, _ in found)
    assert all(line.lower().startswith("x") for line, _ in found)
    assert used == sorted(LEAVES)


@pytest.mark.parametrize("deck", sorted((ROOT / "benches").glob("*.sp")), ids=lambda path: path.name)
def test_deck_leaves_corner_to_signoff(deck):
    text = deck.read_text().lower()
    assert ".lib " not in text and ".temp" not in text and "sky130.lib" not in text
    assert "set num_threads=1" in text
