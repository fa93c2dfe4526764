# ==============================================================================
# test_loop_wiring.py  open top level against the top netlist
# ==============================================================================

import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

OPEN = ROOT / "bench" / "pa26_open.inc"

# Ports that the benches open, as instance: {port position: bench net}.
# Each is one side of a loop-break pair that the top netlist ties closed.
OPENED = {
    "xota": {2: "ota_o"},
    "xdrv": {7: "drv_base"},
    "xref": {6: "ref_gate"},
}

# Loop-break pairs, as instance: (driving port position, driven port position).
PAIRS = {"xdrv": (6, 7), "xref": (5, 6)}


def instances(text, inside=None):
    lines = text.splitlines()
    if inside:
        start = next(i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {inside}"))
        end = next(i for i, line in enumerate(lines) if line.lower().startswith(".ends") and i > start)
        lines = lines[start + 1:end]
    found = {}
    for line in lines:
        tokens = line.split(";")[0].split()
        if tokens and tokens[0].lower().startswith("x"):
            found[tokens[0].lower()] = ["0" if token == "gnd" else token for token in tokens[1:]]
    return found


def top():
    return instances((ROOT / "rf" / "pa26.sp").read_text(), inside="pa26")


def test_open_top_wires_every_block_as_the_top_netlist():
    blocks = top()
    bench = instances(OPEN.read_text())
    assert blocks, "no instances read from the top netlist"
    for name, nets in blocks.items():
        assert name in bench, f"the open top level lacks {name}"
        expected = [OPENED.get(name, {}).get(index, net) for index, net in enumerate(nets)]
        assert bench[name] == expected, f"{name} differs from the top netlist"


def test_wiring_check_sees_a_moved_net():
    blocks = top()
    text = OPEN.read_text().replace("xis     dp dn cip cin", "xis     dn dp cip cin")
    assert instances(text)["xis"] != blocks["xis"]


def test_the_product_ties_every_break_closed_and_the_bench_opens_it():
    blocks = top()
    bench = instances(OPEN.read_text())
    for name, (driving, driven) in PAIRS.items():
        assert blocks[name][driving] == blocks[name][driven], f"{name} is open in the top netlist"
        assert bench[name][driving] != bench[name][driven], f"{name} is closed in the open top level"


def test_break_pair_ports_are_those_of_the_blocks():
    driver = (ROOT / "rf" / "driver.sp").read_text()
    ref = (ROOT / "bias" / "ref.sp").read_text()
    assert ".subckt driver inp inn outp outn vcas vbd ib ibase vcc gnd" in driver
    assert ".subckt ref iu ib en vcc gnd core fol" in ref


@pytest.mark.parametrize("deck", ["loop.sp", "stability.sp"])
def test_loop_benches_place_the_open_top_level_alone(deck):
    text = (ROOT / "bench" / deck).read_text()
    assert ".include pa26_open.inc" in text
    assert not instances(text), f"{deck} places blocks of its own"
