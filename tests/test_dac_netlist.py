import importlib.util
from pathlib import Path

import pytest

GENERATOR = Path(__file__).resolve().parents[1] / "xschem" / "gen" / "lsp_dac.py"


@pytest.fixture(scope="module")
def generator():
    spec = importlib.util.spec_from_file_location("lsp_dac_generator", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def instances(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_open_loop_netlist_moves_only_the_pin_gates(generator):
    cell = generator.dac()
    lines = instances(generator.open_loop_netlist(cell))
    assert len(lines) == len(cell.devices)
    moved = sorted(name for name, words in lines.items() if words[2] == "G")
    assert moved == ["XMPCAS", "XMPPASS"]
    # the pin keeps the cascode's drain and the capacitors
    assert lines["XMPCAS"][1] == "IREF"
    assert lines["XCPIN"][1] == "IREF"
    for kind, name, pins, params, _ in cell.devices:
        if kind == "pmos" and name not in ("MPCAS", "MPPASS"):
            assert lines["X" + name][1:5] == [pins["D"], pins["G"], pins["S"], pins["B"]]


def test_cascode_runs_at_the_pass_device_density(generator):
    cell = generator.dac()
    sizes = {name: params for kind, name, pins, params, _ in cell.devices}
    ratio = generator.PASS_FINGERS / generator.CASCODE_FINGERS
    # same finger and length, so the width ratio is the current ratio, near G(32)
    assert "l=0.5u" in sizes["MPPASS"] and "l=0.5u" in sizes["MPCAS"]
    assert 2.6 < ratio < 3.2


def test_off_copies_cover_the_current_path(generator):
    text = generator.off_copies(generator.dac())
    names = [line.split()[0] for line in text.splitlines() if line.startswith("XOFF_")]
    assert "XOFF_MPSENSE" in names and "XOFF_MPPASS" in names and "XOFF_MPCAS" in names
    assert not any("INV" in name for name in names)
    for line in text.splitlines():
        if line.startswith("XOFF_"):
            assert line.split()[2:5] == ["VDD", "VDD", "VDD"]
