#!/usr/bin/env python3
# ==============================================================================
# chain.py  chain bench: search, compression probe, staircase
# ==============================================================================

import os
import re
import resource
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import staircase  # noqa: E402

# Time step bound through the staircase. The half-bound comparison runs the
# same bench with SIGNOFF_T_BOUND set to half of it. The probe only places
# the staircase and runs at a coarser bound.
T_BOUND = 0.6e-12
T_PROBE = 2e-12

# Tone steps ramp over RAMP_CYCLES cycles. The output settles 4 to 5 cycles
# after the ramp ends whether it takes 2 or 4 cycles.
RAMP_CYCLES = 2

# Probe steps: a small-signal step at PROBE_DB0 dBm available, then steps
# 3 dB apart from PROBE_SKIP_DB above it, each ramped and held PROBE_HOLD,
# read over their last PROBE_CYCLES cycles. No corner reaches its 0.5 dB
# point below -31 dBm available, so the steps between are left out. The
# first step rises from rest and gives the reference gain, so it holds
# PROBE_FIRST_HOLD: read after 0.3 ns, its gain was 0.02 to 0.04 dB low,
# which moved the onset 0.1 to 0.3 dB up.
# The steps run in two parts, and the second, which drives the chain hard,
# only where the first has not reached the onset: ngspice 45 has stopped
# with a time step too small in the driver at 13 to 15 dB past the input
# 1 dB point, in trapezoidal and in gear integration alike.
PROBE_DB0 = -40.0
PROBE_SKIP_DB = 9.0
PROBE_STEPS = 10
PROBE_PARTS = (6, 4)
PROBE_HOLD = 0.3e-9
PROBE_FIRST_HOLD = 0.45e-9
PROBE_LEAD = 0.1e-9
PROBE_CYCLES = 4
PROBE_ONSET_DB = 0.5

# Held tone, outside CI: with SIGNOFF_HOLD_NS set (signoff's --at hold_ns=N),
# the chain also holds a tone at the staircase's input 1 dB point for N ns and
# prints how far the gain, phase and bias moved between HOLD_EARLY_NS and the
# end. The bias loops settle within tens of ns, and a time step at the probe's
# bound keeps a long hold within a CPU hour; only the drift is read from it.
HOLD_EARLY_NS = 20.0
HOLD_CYCLES = 10

# The tone runs start from an operating point, which must be the state that
# the powered-up chain settled in.
QUIESCENT_ICC_PCT = 1.0
QUIESCENT_MV = 3.0


LOGIC = "build/logic/trim_sar.vvp"
NODESET_FILE = "search.nodeset"

# CPU seconds of each run by the name of its deck, and accepted time points,
# rejected time points and Newton iterations of each phase.
CPU = {}
POINTS = {}


class BenchError(Exception):
    pass


# ---- decks ----

def resolve(root, path, text):
    """Deck text with its includes of the project's files made absolute."""
    folder = os.path.dirname(path)

    def include(match):
        target = os.path.normpath(os.path.join(folder, match.group(1)))
        if os.path.relpath(target, root) == os.path.join("rf", "pa26.sp"):
            return f".include {target}"
        with open(target) as handle:
            return resolve(root, target, handle.read())

    text = re.sub(r"^\.include\s+(\S+)\s*$", include, text, flags=re.MULTILINE)
    text = text.replace(f"$ROOT/{LOGIC}", f"./{os.path.basename(LOGIC)}")
    return text.replace("$ROOT", root)


def deck(root, title, parts, before="", after=""):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    lines = [title, f".include {header}", f".include {netlist}", before]
    for path in parts:
        full = os.path.join(root, path)
        with open(full) as handle:
            text = handle.read()
        if path.endswith(".sp"):
            text = text.split("\n", 1)[1].replace("\n.end\n", "\n")
        lines.append(resolve(root, full, text))
    lines.append(after)
    lines.append(".end\n")
    return "\n".join(lines)


def simulate(name, text, folder, attempts=1, bench="chain"):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    for attempt in range(attempts):
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        with open(os.path.join(folder, name + ".log"), "w") as log:
            result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT)
        used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        CPU[name] = CPU.get(name, 0.0) + used
        print(f"{bench}: {name} run took {used:.1f} s of CPU", file=sys.stderr)
        # ngspice 45 can echo freed text after its paused runs, which is not
        # always valid UTF-8; the figures come from the waveforms anyway.
        with open(os.path.join(folder, name + ".log"), errors="replace") as log:
            output = log.read()
        errors = [line for line in output.splitlines()
                  if re.match(r"\s*(Error|ERROR)\b", line) or "simulation(s) aborted" in line]
        if result.returncode == 0 and not errors:
            return output
        reason = errors[0].strip() if errors else f"exit status {result.returncode}"
        print(f"{bench}: {name} run failed, attempt {attempt + 1}: {reason}", file=sys.stderr)
    raise BenchError(f"{name} run failed: {reason} (see {name}.log)")


def time_points(output):
    """Accepted and rejected time points and Newton iterations of a transient run's rusage."""
    counts = []
    for label in ("Accepted timepoints", "Rejected timepoints", "Transient iterations"):
        found = re.findall(rf"^{label} = (\d+)\s*$", output, flags=re.MULTILINE)
        if not found:
            raise BenchError(f"the run printed no '{label}'")
        counts.append(int(found[-1]))
    return tuple(counts)


def node_voltages(path, source="the search"):
    """Node voltages of a file of .ic lines, as ngspice's wrnodev writes them."""
    voltages = {}
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"no node voltages from {source} ({error})")
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic v\((\S+)\) = (\S+)", line.strip())
        if not match:
            raise BenchError(f"unread line in {os.path.basename(path)}: {line.strip()}")
        node, value = match.groups()
        try:
            voltages[node] = float(value)
        except ValueError:
            raise BenchError(f"unread voltage in {os.path.basename(path)}: {line.strip()}")
    return voltages


def nodesets(path, source="the search", statement=".nodeset"):
    """.nodeset (or .ic) lines from the node voltages that ended an earlier run.

    Only the device's own nodes and its pins behind a resistor are kept: the
    logic and supply nodes are not those of the runs that start from them.
    """
    kept = {"en", "iref", "cmp", "rdy", "d0", "d1", "d2", "d3", "d4"}
    lines = [f"{statement} v({node})={volts:.9g}" for node, volts in node_voltages(path, source).items()
             if node.startswith("xdut.") or node in kept]
    if not lines:
        raise BenchError(f"{os.path.basename(path)} holds no node of the device")
    return "\n".join(lines) + "\n"


def printed(output, names):
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", output, flags=re.MULTILINE)
        if found:
            values[name] = float(found[-1])
    return values


# ---- steps of the bench ----

def search(root, folder):
    output = simulate("search", deck(root, "chain search", ["bench/chain.sp"]), folder)
    names = ("code", "t_ready_us", "ready_rises", "q_icc_ma", "q_iddl_ma", "q_vbo", "q_vbf", "q_vtail")
    values = printed(output, names)
    if "code" not in values:
        raise BenchError("the search did not finish and hold its code (see search.log)")
    POINTS["search"] = time_points(output)
    with open(os.path.join(folder, NODESET_FILE), "w") as handle:
        handle.write(nodesets(os.path.join(folder, "search.ic")))
    return values


def tone_params(code, bound):
    # The operating point of a tone run starts from the node voltages that
    # ended the search run, and takes about 15 Newton iterations in place of
    # 1500 of gmin stepping.
    bits = [(int(code) >> bit) & 1 for bit in range(5)]
    return (f".include {NODESET_FILE}\n.param " + " ".join(f"b{bit}={value}" for bit, value in enumerate(bits))
            + f" t_bound={bound:.3e} ramp_cycles={RAMP_CYCLES}")


def probe_step():
    return RAMP_CYCLES / staircase.FREQUENCY_HZ + PROBE_HOLD


def probe_first():
    return RAMP_CYCLES / staircase.FREQUENCY_HZ + PROBE_FIRST_HOLD


def probe_end(index):
    """End time of probe step index of a part."""
    return PROBE_LEAD + probe_first() + index * probe_step()


def probe_level(index):
    """Available power (dBm) of probe step index."""
    return PROBE_DB0 + 3 * index + (PROBE_SKIP_DB - 3) * (index > 0)


def probe_rows(data, first=0, count=PROBE_STEPS):
    """(available dBm, absorbed W, delivered W) of each probe step that the data covers."""
    rows = []
    for index in range(count):
        end = probe_end(index)
        if end > data["time"][-1] + 0.1e-12:
            break
        start = end - PROBE_CYCLES / staircase.FREQUENCY_HZ
        rows.append((probe_level(first + index),
                     staircase.mean(data["time"], data["pin"], start, end),
                     staircase.mean(data["time"], data["pout"], start, end)))
    return rows


def compressed(rows, onset_db=PROBE_ONSET_DB):
    """Whether the gain of some probe step has fallen onset_db below the first one's."""
    gain = [10 * np.log10(delivered / absorbed) for _, absorbed, delivered in rows]
    return len(gain) > 1 and gain[0] - min(gain[1:]) >= onset_db


def probe_part(root, folder, code, bound, name, first, count):
    """Rows of one part of the probe, and the simulator's stop if it stopped."""
    params = (f" probe_t0={PROBE_LEAD:.3e} probe_first={probe_first():.6e} probe_step={probe_step():.6e}"
              f" probe_db0={probe_level(first):g} probe_skip={3 if first else PROBE_SKIP_DB:g}"
              f" probe_n={count}")
    text = deck(root, "chain probe", ["bench/chain_tone.inc", "bench/chain_probe.inc"],
                before=tone_params(code, bound) + params)
    path = os.path.join(folder, "probe.dat")
    if os.path.exists(path):
        os.remove(path)
    try:
        simulate(name, text, folder)
        stopped = None
    except BenchError as error:
        stopped = error
    try:
        with open(path) as handle:
            header = handle.readline().split()
            table = np.loadtxt(handle, ndmin=2)
        keep = np.append(np.diff(table[:, header.index("time")]) > 0, True)
        data = {name: table[keep, header.index(name)] for name in ("time", "pin", "pout")}
        accepted, rejected, iterations = POINTS.get("probe", (0, 0, 0))
        POINTS["probe"] = (accepted + len(table), rejected, iterations)
    except (OSError, ValueError, IndexError) as error:
        raise BenchError(f"{stopped or 'the probe'}: no readable {path} ({error})")
    if not len(data["time"]):
        raise BenchError(f"{stopped or 'the probe'}: {path} holds no time points")
    os.replace(path, os.path.join(folder, name + ".dat"))
    return probe_rows(data, first, count), stopped


def probe(root, folder, code, bound):
    rows = []
    first = 0
    for part, count in enumerate(PROBE_PARTS):
        name = "probe" if part == 0 else f"probe{part + 1}"
        found, stopped = probe_part(root, folder, code, bound, name, first, count)
        rows += found
        first += count
        if stopped:
            # The staircase needs only the steps up to the onset, so a probe
            # that the simulator stopped later still places it.
            if not compressed(rows):
                raise BenchError(f"{stopped}, before the gain had fallen {PROBE_ONSET_DB} dB")
            print(f"chain: note: the probe stopped after {len(rows)} steps, past the onset", file=sys.stderr)
            return rows
        if compressed(rows):
            return rows
    return rows


def stair(root, folder, code, first, start, gaps, bound):
    text = deck(root, "chain staircase", ["bench/chain_tone.inc", "bench/chain_stair.inc"],
                before=tone_params(code, bound) + f" p_small={first:.4f} p_start={start:.4f} p_gaps={gaps}")
    # The staircase pauses the transient at every step, and ngspice 45 has
    # died on a corrupted heap after such pauses now and then, so a failed
    # run is made once more.
    output = simulate("stair", text, folder, attempts=2)
    POINTS["stair"] = time_points(output)
    return os.path.join(folder, staircase.DATA_FILE)


def cost():
    """CPU seconds and time points of each phase, as figures."""
    phases = {"search": ("search",), "probe": ("probe", "probe2"), "stair": ("stair",)}
    figures = {}
    for phase, names in phases.items():
        if phase not in POINTS:
            raise BenchError(f"no time points were read for the {phase}")
        figures[f"{phase}_cpu_s"] = sum(CPU.get(name, 0.0) for name in names)
        accepted, rejected, iterations = POINTS[phase]
        figures[f"{phase}_points"] = accepted
        if phase != "probe":
            figures[f"{phase}_rejected"] = rejected
            figures[f"{phase}_iterations"] = iterations
    return figures


def hold(root, folder, code, available_dbm, length, bound):
    amplitude = np.sqrt(0.4 * 10 ** (available_dbm / 10))
    text = deck(root, "chain held tone", ["bench/chain_tone.inc", "bench/chain_hold.inc"],
                before=tone_params(code, bound) + f" a_hold={amplitude:.6e} t_hold={length:.4e}")
    simulate("hold", text, folder)
    data = staircase.load(os.path.join(folder, "hold.dat"),
                          ("time", "env", "vin", "vout", "vbo", "vbf"))
    return held_drift(data, length)


def held_drift(data, length):
    """Gain, phase and bias moves of a held tone from HOLD_EARLY_NS to its end."""
    time = data["time"]
    window = HOLD_CYCLES / staircase.FREQUENCY_HZ
    start = 0.3e-9 + RAMP_CYCLES / staircase.FREQUENCY_HZ
    early = start + HOLD_EARLY_NS * 1e-9
    late = time[-1] - window
    if late < early + window or time[-1] < start + 0.99 * length:
        raise BenchError(f"the held tone ran to {time[-1] * 1e9:.1f} ns, short of "
                         f"{(start + length) * 1e9:.1f} ns")

    def figures(at):
        vin = staircase.phasor(time, data["vin"], at, at + window)
        vout = staircase.phasor(time, data["vout"], at, at + window)
        return (vout / vin, staircase.mean(time, data["vbo"], at, at + window),
                staircase.mean(time, data["vbf"], at, at + window))

    gain_1, vbo_1, vbf_1 = figures(early)
    gain_2, vbo_2, vbf_2 = figures(late)
    return {
        "hold_ns":              (time[-1] - start) * 1e9,
        "hold_gain_drift_db":   20 * np.log10(abs(gain_2 / gain_1)),
        "hold_phase_drift_deg": np.degrees(np.angle(gain_2 / gain_1)),
        "hold_vbo_drift_mv":    1e3 * (vbo_2 - vbo_1),
        "hold_vbf_drift_mv":    1e3 * (vbf_2 - vbf_1),
    }


def check_quiescent(searched, quiescent):
    icc = 1e3 * quiescent["ivcc"]
    if abs(icc / searched["q_icc_ma"] - 1) * 100 > QUIESCENT_ICC_PCT:
        raise BenchError(
            f"the tone run starts at {icc:.3f} mA on vcc, the powered-up chain sat at "
            f"{searched['q_icc_ma']:.3f} mA")
    for node in ("vbo", "vbf", "vtail"):
        moved = 1e3 * abs(quiescent[node] - searched["q_" + node])
        if moved > QUIESCENT_MV:
            raise BenchError(
                f"the tone run starts with {node} {moved:.1f} mV away from the powered-up chain")


def run(root, folder, bound):
    # ngspice lowers the case of d_cosim's arguments, so the logic is read
    # from the run folder by a relative name, never by the project's path.
    shutil.copy(os.path.join(root, LOGIC), folder)
    searched = search(root, folder)
    code = searched["code"]
    rows = probe(root, folder, code, T_PROBE)
    first, start, gaps, estimate = staircase.plan(rows, onset_db=PROBE_ONSET_DB)
    path = stair(root, folder, code, first, start, gaps, bound)
    figures, quiescent = staircase.analyse(staircase.load(path))
    check_quiescent(searched, quiescent)

    result = {"code": code, "t_ready_us": searched["t_ready_us"]}
    result.update(estimate)
    result["probe_steps"] = len(rows)
    result["t_bound_ps"] = bound * 1e12
    result.update(cost())
    result.update(figures)

    length = os.environ.get("SIGNOFF_HOLD_NS")
    if length:
        result.update(hold(root, folder, code, figures["pavail_op1db_dbm"], float(length) * 1e-9,
                           T_PROBE))
    return result


def main():
    root = os.getcwd()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.environ.get("SIGNOFF_HEADER") or not os.environ.get("SIGNOFF_NETLIST"):
        print("chain: error: run by signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST",
              file=sys.stderr)
        return 2
    bound = float(os.environ.get("SIGNOFF_T_BOUND") or T_BOUND)

    try:
        figures = run(root, folder, bound)
    except (BenchError, staircase.StaircaseError) as error:
        print(f"chain: error: {error}", file=sys.stderr)
        return 1
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"chain: ngspice used {used.ru_utime + used.ru_stime:.1f} s of CPU", file=sys.stderr)

    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(staircase.report(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
