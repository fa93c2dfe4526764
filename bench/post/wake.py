#!/usr/bin/env python3
# ==============================================================================
# wake.py  wake bench: start-up from a settled power-down
# ==============================================================================

import os
import resource
import shutil
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import chain  # noqa: E402

SETTLED_FILE = "settled.ic"
START_FILE = "start.ic"

# Sweeps to the power-down state, tried in order until one reaches vdd: step
# of ramp, and the leads of vcc and of vddl with iref. Over the five corners
# and ten samples at three of them, no case failed them all, and those that
# converged on several agreed within 7 mV. vddl leads in the first: with vcc
# leading, the first sweep stopped at typ and cost it a minute of CPU, while
# vddl first reached the state at every corner and crossing (nominal).
SETTLE_SWEEPS = (
    ("5m", 1, 2),
    ("5m", 2, 1),
    ("2m", 2, 1),
    ("2m", 1, 2),
    ("1m", 1, 2),
)

# The wake run's operating point holds every node of the device at its
# settled voltage, and the nodes are released at the first time point. Its
# own operating point failed on 3 of 10 samples at slow_hot even from
# nodesets at these voltages. The state that en meets must still be the
# settled one: a fast node that the hold put off its equilibrium moves away
# before en, and a run that started from a power-up would be volts away.
START_MV = 25.0

# Nodes that hold the disabled state of the bias loop, by their names in the
# settle run and in the wake run's printout, read just before en rises.
START_NODES = {
    "xdut.xota.vo":   "start_vo",
    "xdut.repc":      "start_repc",
    "xdut.vbref":     "start_vbref",
    "xdut.vcas":      "start_vcas",
    "xdut.xcore.tr":  "start_tr",
}

FIGURES = ("startup_ns", "startup_ref_ns", "startup_casc_ns", "startup_ota_ns",
           "iq_peak_ma", "iq_err_untrimmed_pct", "irep_off_pct")

WAKE_AFTER = """.param en_settled = 1
.save v(xdut.repc) v(xdut.xota.vo)
.control
let pre_en      = (time ge $&en_on - 40n)*(time le $&en_on - 20n)
let start_vo    = mean(v(xdut.xota.vo)*pre_en)/mean(pre_en)
let start_repc  = mean(v(xdut.repc)*pre_en)/mean(pre_en)
let start_vbref = mean(v(xdut.vbref)*pre_en)/mean(pre_en)
let start_vcas  = mean(v(xdut.vcas)*pre_en)/mean(pre_en)
let start_tr    = mean(v(xdut.xcore.tr)*pre_en)/mean(pre_en)
print start_vo start_repc start_vbref start_vcas start_tr
.endc
"""


def settled(folder, vdd):
    """Node voltages that ended the settle run, which must have reached vdd."""
    voltages = chain.node_voltages(os.path.join(folder, SETTLED_FILE), "the settle run")
    if "vcc" not in voltages or abs(voltages["vcc"] - vdd) > 1e-3:
        raise chain.BenchError(f"the settle run ended at vcc = {voltages.get('vcc')} V, not at {vdd} V")
    missing = [node for node in START_NODES if node not in voltages]
    if missing:
        raise chain.BenchError(f"the settle run gave no voltage of {', '.join(missing)}")
    return voltages


def start_offset_mv(voltages, output):
    """Largest distance (mV) between the wake run's state before en and the settled state."""
    started = chain.printed(output, START_NODES.values())
    missing = [name for name in START_NODES.values() if name not in started]
    if missing:
        raise chain.BenchError(f"the wake run printed no {', '.join(missing)}")
    return max(1e3 * abs(started[name] - voltages[node]) for node, name in START_NODES.items())


def settle(root, folder):
    """Number of the sweep, counted from 1, that reached the power-down state."""
    for attempt, (step, vcc_lead, vddl_lead) in enumerate(SETTLE_SWEEPS, start=1):
        path = os.path.join(folder, SETTLED_FILE)
        if os.path.exists(path):
            os.remove(path)
        after = f".param settle_step = {step} vcc_lead = {vcc_lead} vddl_lead = {vddl_lead}"
        try:
            chain.simulate("settle", chain.deck(root, "wake settle", ["bench/settle.sp"], after=after),
                           folder, bench="wake")
            return attempt
        except chain.BenchError as error:
            failure = error
    raise chain.BenchError(f"no sweep reached the power-down state, the last: {failure}")


def run(root, folder, vdd):
    # ngspice lowers the case of d_cosim's arguments, so the logic is read
    # from the run folder by a relative name.
    shutil.copy(os.path.join(root, chain.LOGIC), folder)

    attempt = settle(root, folder)
    voltages = settled(folder, vdd)
    with open(os.path.join(folder, START_FILE), "w") as handle:
        handle.write(chain.nodesets(os.path.join(folder, SETTLED_FILE), "the settle run", ".ic"))

    text = chain.deck(root, "wake from a settled power-down", ["bench/trim.sp"],
                      before=f".include {START_FILE}", after=WAKE_AFTER)
    output = chain.simulate("wake", text, folder, bench="wake")

    offset = start_offset_mv(voltages, output)
    if offset > START_MV:
        raise chain.BenchError(f"the wake run met en {offset:.1f} mV away from the settled state")
    figures = chain.printed(output, FIGURES)
    if "startup_ns" not in figures:
        raise chain.BenchError("the wake run timed no start-up (see wake.log)")
    figures["start_offset_mv"] = offset
    figures["settle_attempt"] = attempt
    figures["settle_cpu_s"] = chain.CPU["settle"]
    figures["wake_cpu_s"] = chain.CPU["wake"]
    return figures


def main():
    root = os.getcwd()
    folder = os.environ.get("SIGNOFF_DIR")
    needed = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    if not all(os.environ.get(name) for name in needed):
        print(f"wake: error: run by signoff, which sets {', '.join(needed)}", file=sys.stderr)
        return 2

    try:
        figures = run(root, folder, float(os.environ["SIGNOFF_VDD"]))
    except chain.BenchError as error:
        print(f"wake: error: {error}", file=sys.stderr)
        return 1

    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
