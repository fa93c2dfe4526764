# ==============================================================================
# test_loop_wiring.py  loop bench against the top netlist, loop-break ports
# ==============================================================================

import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Ports that the loop bench opens, as instance: {port position: bench net}.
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


def test_loop_bench_wires_every_block_as_the_top_netlist():
    blocks = top()
    bench = instances((ROOT / "bench" / "loop.sp").read_text())
    assert blocks, "no instances read from the top netlist"
    for name, nets in blocks.items():
        assert name in bench, f"the loop bench lacks {name}"
        expected = [OPENED.get(name, {}).get(index, net) for index, net in enumerate(nets)]
        assert bench[name] == expected, f"{name} differs from the top netlist"


def test_wiring_check_sees_a_moved_net():
    blocks = top()
    text = (ROOT / "bench" / "loop.sp").read_text().replace("xis     dp dn cip cin", "xis     dn dp cip cin")
    assert instances(text)["xis"] != blocks["xis"]


def test_the_product_ties_every_break_closed_and_the_bench_opens_it():
    blocks = top()
    bench = instances((ROOT / "bench" / "loop.sp").read_text())
    for name, (driving, driven) in PAIRS.items():
        assert blocks[name][driving] == blocks[name][driven], f"{name} is open in the top netlist"
        assert bench[name][driving] != bench[name][driven], f"{name} is closed in the loop bench"


def test_break_pair_ports_are_those_of_the_blocks():
    driver = (ROOT / "rf" / "driver.sp").read_text()
    ref = (ROOT / "bias" / "ref.sp").read_text()
    assert ".subckt driver inp inn outp outn vcas vbd ib ibase vcc gnd" in driver
    assert ".subckt ref iu ib en vcc gnd core fol" in ref
