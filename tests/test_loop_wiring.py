# ==============================================================================
# test_loop_wiring.py  the loop bench places the blocks as the top netlist does
# ==============================================================================

import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Nets that the loop bench opens or probes, as top netlist net: bench net.
OPENED = {"xota": {"repc": "repc_s", "vbref": "loop_x"}}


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


def test_loop_bench_wires_every_block_as_the_top_netlist():
    top = instances((ROOT / "rf" / "pa26.sp").read_text(), inside="pa26")
    bench = instances((ROOT / "bench" / "loop.sp").read_text())
    assert top, "no instances read from the top netlist"
    for name, nets in top.items():
        assert name in bench, f"the loop bench lacks {name}"
        expected = [OPENED.get(name, {}).get(net, net) for net in nets]
        assert bench[name] == expected, f"{name} differs from the top netlist"


def test_wiring_check_sees_a_moved_net():
    top = instances((ROOT / "rf" / "pa26.sp").read_text(), inside="pa26")
    text = (ROOT / "bench" / "loop.sp").read_text().replace("xis     dp dn cip cin", "xis     dn dp cip cin")
    bench = instances(text)
    assert bench["xis"] != top["xis"]
