"""Each bank bit of the oscillator holds 2^k units: read from cells/vco.spice, as the bits are
written (fine_unit and coarse_switch at units = 2^k, coarse_caps groups of two of the group below)."""

import re
from pathlib import Path

VCO = Path(__file__).resolve().parents[1] / "cells" / "vco.spice"


def bank_weight_errors(text):
    """Every place where a bank bit's weight is not 2^k, as 'name: found, expected'."""
    errors = []
    lines = [line.split("$")[0].split() for line in text.splitlines() if line and not line.startswith("*")]
    instances = {words[0].lower(): words for words in lines if words and words[0].lower().startswith("x")}

    def units_of(words):
        found = [word.split("=", 1)[1] for word in words if word.lower().startswith("units=")]
        return int(found[0]) if len(found) == 1 and found[0].isdigit() else None

    for bit in range(8):
        words = instances.get(f"xf{bit}")
        if words is None or "fine_unit" not in words:
            errors.append(f"xf{bit}: no fine_unit instance")
        elif units_of(words) != 1 << bit:
            errors.append(f"xf{bit}: units {units_of(words)}, expected {1 << bit}")
    for bit in range(1, 5):
        switch, caps = instances.get(f"xc{bit}s"), instances.get(f"xc{bit}c")
        if switch is None or "coarse_switch" not in switch:
            errors.append(f"xc{bit}s: no coarse_switch instance")
        elif units_of(switch) != 1 << bit:
            errors.append(f"xc{bit}s: units {units_of(switch)}, expected {1 << bit}")
        if caps is None or f"coarse_caps{1 << bit}" not in caps:
            errors.append(f"xc{bit}c: expected coarse_caps{1 << bit}")
    # each group of 2^k cmim pairs holds exactly two groups of 2^(k-1)
    for bit in range(1, 5):
        body = re.search(rf"^\.subckt coarse_caps{1 << bit}\b(.*?)^\.ends", text, re.M | re.S | re.I)
        inner = "coarse_caps" if bit == 1 else f"coarse_caps{1 << (bit - 1)}"
        members = [] if body is None else [line.split()[-1] for line in body.group(1).splitlines()
                                           if line.lower().startswith("x")]
        if members != [inner, inner]:
            errors.append(f"coarse_caps{1 << bit}: holds {members}, expected two {inner}")
    words = instances.get("xc0")
    if words is None or "coarse_unit" not in words:
        errors.append("xc0: expected one coarse_unit")
    return errors


def unit_device_errors(text, cell):
    """Devices of a unit cell that do not take the cell's units as their m."""
    body = re.search(rf"^\.subckt {cell}\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if body is None:
        return [f"{cell}: no subcircuit"]
    devices = [line.split("$")[0].split() for line in body.group(1).splitlines() if line[:1] and line[0].lower() in "xc"]
    return [f"{cell}.{words[0]}: no m={{units}}" for words in devices if "m={units}" not in words]


def test_every_bank_bit_holds_its_power_of_two():
    assert bank_weight_errors(VCO.read_text()) == []
    cells = VCO.parent
    assert unit_device_errors((cells / "fine_unit.spice").read_text(), "fine_unit") == []
    assert unit_device_errors((cells / "coarse_unit.spice").read_text(), "coarse_switch") == []


def test_a_unit_device_without_its_multiplier_is_found():
    text = (VCO.parent / "fine_unit.spice").read_text()
    changed = text.replace("pd=1.48u m={units}\nxmn", "pd=1.48u\nxmn")
    assert changed != text
    assert unit_device_errors(changed, "fine_unit") == ["fine_unit.xmp: no m={units}"]


def test_one_weight_changed_on_a_copy_is_found():
    text = VCO.read_text()
    changed = text.replace("xf4 tankp tankn f4 vdd vss fine_unit units=16", "xf4 tankp tankn f4 vdd vss fine_unit units=8")
    assert changed != text
    assert bank_weight_errors(changed) == ["xf4: units 8, expected 16"]
    coarse = text.replace("xc3s ap3 an3 c3 vdd vss coarse_switch units=8", "xc3s ap3 an3 c3 vdd vss coarse_switch units=4")
    assert coarse != text
    assert bank_weight_errors(coarse) == ["xc3s: units 4, expected 8"]


def test_a_group_of_the_wrong_size_is_found():
    text = VCO.read_text()
    changed = text.replace("xc2c tankp tankn ap2 an2 coarse_caps4", "xc2c tankp tankn ap2 an2 coarse_caps2")
    assert changed != text
    assert bank_weight_errors(changed) == ["xc2c: expected coarse_caps4"]


def test_a_missing_or_garbled_bit_is_found():
    text = VCO.read_text()
    assert "xf7: no fine_unit instance" in bank_weight_errors(text.replace("xf7 tankp", "* xf7 tankp"))
    assert bank_weight_errors(text.replace("fine_unit units=32", "fine_unit units=3x2")) == ["xf5: units None, expected 32"]
    assert bank_weight_errors("") != []
