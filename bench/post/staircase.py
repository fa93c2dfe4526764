#!/usr/bin/env python3
# ==============================================================================
# staircase.py  compression, PAE and AM-PM from the chain staircase
# ==============================================================================

import os
import sys

import numpy as np

FREQUENCY_HZ = 26.5e9
MIN_STEPS = 6
SAMPLES_PER_CYCLE = 64
QUIESCENT_NS = 2.0
OVERDRIVE_DB = 6.0
OVERDRIVE_TOLERANCE_DB = 0.5
DATA_FILE = "chain.dat"

# Staircase rule: steps at most DENSE_DB apart in output power from
# WINDOW_BELOW_DB under OP1dB to WINDOW_ABOVE_DB past it, and at most
# SPARSE_DB apart below that.
DENSE_DB = 1.0
SPARSE_DB = 3.0
WINDOW_BELOW_DB = 12.0
WINDOW_ABOVE_DB = 1.0
SPACING_TOLERANCE_DB = 0.05

# Each step is read over its last WINDOW_CYCLES whole cycles, after at least
# SETTLE_CYCLES. A step is settled when the two halves of its window agree
# this closely and its output holds no tone but the harmonics of the drive
# above SPUR_DBC. The halves lie 3 cycles apart, so these limits allow the
# same drift a cycle as 0.02 dB and 0.2 degrees did across 5 cycles.
WINDOW_CYCLES = 6
SETTLE_CYCLES = 4
SETTLED_GAIN_DB = 0.01
SETTLED_PHASE_DEG = 0.1

# Placement of the 1 dB steps from the probe, in output power: at most
# DENSE_BELOW_ONSET_DB under the probe's 0.5 dB point and DENSE_BELOW_LAST_DB
# under its highest step short of 1 dB, the small-signal step
# SMALL_BELOW_ONSET_DB under that point, and equal steps of at most BRIDGE_DB
# of input between the two.
DENSE_BELOW_ONSET_DB = 10.5
DENSE_BELOW_LAST_DB = 12.5
SMALL_BELOW_ONSET_DB = 14.7
BRIDGE_DB = 2.7
SPUR_DBC = -40.0
HARMONICS = 7

# Each side of each pair has four cascodes, each on its own emitter node.
SIDES = ("ap", "an", "bp", "bn")
VCE = tuple(f"vce_m{side}{unit}" for side in SIDES for unit in range(1, 5))
VCB = tuple(f"vcb_{side}" for side in SIDES)

COLUMNS = ("time", "env", "vin", "iin", "vout", "iout", "vcc", "ivcc",
           "vddl", "ivddl", "vbo", "vtail", "vbf", "vdp", "vdn", "ipairs",
           "idrv") + VCE + VCB


class StaircaseError(Exception):
    pass


# ---- reading ----

def load(path, columns=COLUMNS):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except FileNotFoundError:
        raise StaircaseError(f"no waveform file {path}")
    except ValueError as error:
        raise StaircaseError(f"{path} is not a table of numbers ({error})")

    missing = [name for name in columns if name not in header]
    if missing:
        raise StaircaseError(f"{path} lacks columns {', '.join(missing)}")
    if rows.shape[1] != len(header):
        raise StaircaseError(f"{path} has {rows.shape[1]} columns under {len(header)} names")
    if rows.shape[0] < 100:
        raise StaircaseError(f"{path} holds only {rows.shape[0]} rows")
    if not np.all(np.isfinite(rows)):
        raise StaircaseError(f"{path} holds values that are not finite")

    # The simulator repeats a time point at some breakpoints; the later row is kept.
    time = rows[:, header.index("time")]
    step = np.diff(time)
    if np.any(step < 0):
        raise StaircaseError(f"{path} has time that runs backwards")
    keep = np.append(step > 0, True)
    return {name: rows[keep, header.index(name)] for name in columns}


# ---- step detection ----

def find_steps(time, env):
    """Plateaus of the tone amplitude, as (start, end, level), in time order."""
    scale = np.max(np.abs(env))
    if scale <= 0:
        raise StaircaseError("the tone amplitude is zero throughout")
    flat = np.abs(np.diff(env)) <= 1e-9 * scale
    steps = []
    index = 0
    count = len(flat)
    while index < count:
        if not flat[index]:
            index += 1
            continue
        first = index
        while index < count and flat[index]:
            index += 1
        steps.append((time[first], time[index], env[first]))
    return steps


# ---- phasors ----

def resample(time, signal, start, end, frequency=FREQUENCY_HZ):
    """Signal on a uniform grid of SAMPLES_PER_CYCLE points a cycle over [start, end).

    A cubic Hermite curve with three-point slopes joins the simulator's uneven
    steps. Straight lines would shrink a 26.5 GHz tone by 0.3 % at 1 ps steps.
    """
    count = int(round((end - start) * frequency * SAMPLES_PER_CYCLE))
    grid = start + np.arange(count) / (frequency * SAMPLES_PER_CYCLE)
    first = max(np.searchsorted(time, start) - 2, 0)
    last = min(np.searchsorted(time, end) + 2, len(time))
    t = time[first:last]
    x = signal[first:last]
    if len(t) < 3 or t[0] > start or t[-1] < end:
        raise StaircaseError(f"too few samples between {start * 1e9:.3f} and {end * 1e9:.3f} ns")

    h = np.diff(t)
    slope = np.diff(x) / h
    derivative = np.empty_like(x)
    h0, h1 = h[:-1], h[1:]
    derivative[1:-1] = (h1 * slope[:-1] + h0 * slope[1:]) / (h0 + h1)
    derivative[0] = slope[0]
    derivative[-1] = slope[-1]

    k = np.clip(np.searchsorted(t, grid, side="right") - 1, 0, len(h) - 1)
    u = (grid - t[k]) / h[k]
    h00 = 2 * u ** 3 - 3 * u ** 2 + 1
    h10 = u ** 3 - 2 * u ** 2 + u
    h01 = -2 * u ** 3 + 3 * u ** 2
    h11 = u ** 3 - u ** 2
    return grid, (h00 * x[k] + h10 * h[k] * derivative[k]
                  + h01 * x[k + 1] + h11 * h[k] * derivative[k + 1])


def phasor(time, signal, start, end, frequency=FREQUENCY_HZ):
    """Complex amplitude of the tone over whole cycles, x = |X| cos(wt + arg X)."""
    grid, x = resample(time, signal, start, end, frequency)
    return 2 * np.mean(x * np.exp(-2j * np.pi * frequency * grid))


def mean(time, signal, start, end, frequency=FREQUENCY_HZ):
    return np.mean(resample(time, signal, start, end, frequency)[1])


def extremes(time, signal, start, end, frequency=FREQUENCY_HZ):
    values = resample(time, signal, start, end, frequency)[1]
    return np.min(values), np.max(values)


def spur_dbc(time, signal, start, end, frequency=FREQUENCY_HZ):
    """Power left after removing DC and HARMONICS harmonics, against the fundamental."""
    grid, x = resample(time, signal, start, end, frequency)
    residual = x - np.mean(x)
    for order in range(1, HARMONICS + 1):
        carrier = np.exp(-2j * np.pi * order * frequency * grid)
        amplitude = 2 * np.mean(x * carrier)
        residual = residual - np.real(amplitude * np.conj(carrier))
    fundamental = abs(2 * np.mean(x * np.exp(-2j * np.pi * frequency * grid)))
    if fundamental <= 0:
        raise StaircaseError(f"no tone between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    return 10 * np.log10(max(np.mean(residual ** 2), 1e-30) / (0.5 * fundamental ** 2))


def settled_window(start, end, frequency=FREQUENCY_HZ):
    """The last WINDOW_CYCLES whole cycles of a step that held SETTLE_CYCLES before them."""
    # The run ends each step on a time point, a few picoseconds either side
    # of a whole cycle.
    needed = SETTLE_CYCLES + WINDOW_CYCLES
    if (end - start) * frequency < needed - 0.1:
        raise StaircaseError(
            f"step at {start * 1e9:.3f} ns holds {(end - start) * frequency:.1f} cycles, "
            f"{needed} are needed to settle and read it")
    return end - WINDOW_CYCLES / frequency, end


# ---- per-step figures ----

def port_figures(data, a, b):
    time = data["time"]
    vin = phasor(time, data["vin"], a, b)
    iin = phasor(time, data["iin"], a, b)
    vout = phasor(time, data["vout"], a, b)
    iout = phasor(time, data["iout"], a, b)
    # Input power is what rf_in absorbs, not the source's available power.
    pin = 0.5 * np.real(vin * np.conj(iin))
    pout = 0.5 * np.real(vout * np.conj(iout))
    return vin, vout, pin, pout


def measure_steps(data):
    time = data["time"]
    plateaus = find_steps(time, data["env"])
    quiet = [p for p in plateaus if p[2] == 0]
    tones = [p for p in plateaus if p[2] != 0]
    if len(tones) < MIN_STEPS:
        raise StaircaseError(f"only {len(tones)} tone steps, at least {MIN_STEPS} are needed")
    levels = np.array([p[2] for p in tones])
    if np.any(np.diff(np.abs(levels)) <= 0):
        raise StaircaseError("the tone steps do not rise in level")
    before = [p for p in quiet if p[1] <= tones[0][0]]
    if not before:
        raise StaircaseError("no quiescent interval before the first tone step")

    quiet_end = before[-1][1]
    quiet_start = max(before[-1][0], quiet_end - QUIESCENT_NS * 1e-9)
    quiescent = {name: mean(time, data[name], quiet_start, quiet_end)
                 for name in ("vbo", "vtail", "vbf", "ivcc", "ivddl", "ipairs", "idrv")}

    rows = []
    for start, end, level in tones:
        a, b = settled_window(start, end)
        vin, vout, pin, pout = port_figures(data, a, b)
        if pin <= 0 or pout <= 0:
            raise StaircaseError(
                f"step at {start * 1e9:.3f} ns has input {pin:.3e} W and output {pout:.3e} W, "
                "check the current signs")
        pdc = (mean(time, data["vcc"] * data["ivcc"], a, b)
               + mean(time, data["vddl"] * data["ivddl"], a, b))
        if pdc <= 0:
            raise StaircaseError(f"step at {start * 1e9:.3f} ns draws no DC power, check the rail currents")

        # Halves of whole cycles, for the settling check.
        middle = a + (int(round((b - a) * FREQUENCY_HZ)) // 2) / FREQUENCY_HZ
        vin_1, vout_1, pin_1, pout_1 = port_figures(data, a, middle)
        vin_2, vout_2, pin_2, pout_2 = port_figures(data, middle, b)
        halves_db = 10 * np.log10((pout_2 / pin_2) / (pout_1 / pin_1))
        halves_deg = np.degrees(np.angle((vout_2 / vin_2) / (vout_1 / vin_1)))

        vdrv = phasor(time, data["vdp"] - data["vdn"], a, b)
        vce = [extremes(time, data[name], a, b) for name in VCE]
        vcb = [extremes(time, data[name], a, b) for name in VCB]
        rows.append({
            "pin_dbm":     10 * np.log10(pin / 1e-3),
            "pout_dbm":    10 * np.log10(pout / 1e-3),
            "phase_deg":   np.degrees(np.angle(vout / vin)),
            "drv_db":      20 * np.log10(abs(vdrv) / abs(vin)),
            "pae_pct":     100 * (pout - pin) / pdc,
            "vbo":         mean(time, data["vbo"], a, b),
            "vtail":       mean(time, data["vtail"], a, b),
            "vbf":         mean(time, data["vbf"], a, b),
            "ivcc":        mean(time, data["ivcc"], a, b),
            "ivddl":       mean(time, data["ivddl"], a, b),
            "ipairs":      mean(time, data["ipairs"], a, b),
            "idrv":        mean(time, data["idrv"], a, b),
            "vce_min":     min(low for low, _ in vce),
            "vce_max":     max(high for _, high in vce),
            "vcb_max":     max(high for _, high in vcb),
            "halves_db":   halves_db,
            "halves_deg":  halves_deg,
            "spur_dbc":    spur_dbc(time, data["vout"], a, b),
            "start_ns":    start * 1e9,
            "pavail_dbm":  10 * np.log10(level ** 2 / 0.4),
        })

    steps = {name: np.array([row[name] for row in rows]) for name in rows[0]}
    steps["phase_deg"] = np.degrees(np.unwrap(np.radians(steps["phase_deg"])))
    steps["gain_db"] = steps["pout_dbm"] - steps["pin_dbm"]
    return steps, quiescent


# ---- compression and AM-PM ----

def compression_point(gain_db):
    """Index k and fraction of the way from step k-1 to k where gain falls 1 dB."""
    compression = gain_db[0] - gain_db
    beyond = np.nonzero(compression >= 1.0)[0]
    if beyond.size == 0:
        raise StaircaseError(
            f"the staircase never reaches 1 dB compression (at most {compression.max():.2f} dB)")
    k = beyond[0]
    fraction = (1.0 - compression[k - 1]) / (compression[k] - compression[k - 1])
    return k, fraction


def at_point(values, k, fraction):
    return values[k - 1] + fraction * (values[k] - values[k - 1])


def check_spacing(pout_dbm, op1db_dbm):
    """Refuse a staircase whose simulated steps break the spacing rule around op1db.

    Where the output saturates below op1db + WINDOW_ABOVE_DB, the rule ends at
    the highest output reached; the overdrive step is checked on its own.
    """
    low = op1db_dbm - WINDOW_BELOW_DB
    high = min(op1db_dbm + WINDOW_ABOVE_DB, np.max(pout_dbm))
    if pout_dbm[0] > low + SPACING_TOLERANCE_DB:
        raise StaircaseError(
            f"the lowest step ({pout_dbm[0]:.2f} dBm) is above OP1dB - {WINDOW_BELOW_DB:g} dB "
            f"({low:.2f} dBm)")
    for index in range(1, len(pout_dbm)):
        below, above = sorted((pout_dbm[index - 1], pout_dbm[index]))
        if below >= high:
            continue
        inside = min(above, high) - max(below, low)
        if inside > DENSE_DB + SPACING_TOLERANCE_DB or above - below > SPARSE_DB + SPACING_TOLERANCE_DB:
            raise StaircaseError(
                f"steps {index} and {index + 1} lie {above - below:.2f} dB apart in output power "
                f"({below:.2f} to {above:.2f} dBm), with OP1dB at {op1db_dbm:.2f} dBm "
                f"the rule is {DENSE_DB:g} dB from {low:.2f} to {high:.2f} dBm and "
                f"{SPARSE_DB:g} dB below")


def check_settled(steps, last):
    """Refuse figures that rest on a step that is still moving or not periodic."""
    for index in range(last + 1):
        where = f"step {index + 1} ({steps['pin_dbm'][index]:.2f} dBm in)"
        if steps["spur_dbc"][index] > SPUR_DBC:
            raise StaircaseError(
                f"{where} is not periodic at the drive frequency: its output holds "
                f"{steps['spur_dbc'][index]:.1f} dBc outside the harmonics")
        if abs(steps["halves_db"][index]) > SETTLED_GAIN_DB or abs(steps["halves_deg"][index]) > SETTLED_PHASE_DEG:
            raise StaircaseError(
                f"{where} has not settled: its gain moves {steps['halves_db'][index]:+.3f} dB and its "
                f"phase {steps['halves_deg'][index]:+.2f} deg between the halves of its window")


def ampm(pout_dbm, phase_deg, op1db_dbm, span_db=10.0):
    """Largest phase change over [op1db - span, op1db], interpolated in output power.

    pout_dbm and phase_deg hold the steps up to the first one at or past op1db.
    """
    low = op1db_dbm - span_db
    if pout_dbm[0] > low:
        raise StaircaseError(
            f"the lowest step ({pout_dbm[0]:.2f} dBm) is above OP1dB - {span_db:g} dB")
    crossings = np.nonzero(pout_dbm >= low)[0]
    if crossings.size == 0 or pout_dbm[-1] < op1db_dbm:
        raise StaircaseError("the steps do not span the AM-PM range")
    first = crossings[0]
    last = np.nonzero(pout_dbm >= op1db_dbm)[0][0]

    def interpolate(index, level):
        if pout_dbm[index] == level:
            return phase_deg[index]
        p0, p1 = pout_dbm[index - 1], pout_dbm[index]
        f0, f1 = phase_deg[index - 1], phase_deg[index]
        return f0 + (level - p0) / (p1 - p0) * (f1 - f0)

    phases = [interpolate(first, low)]
    phases.extend(phase_deg[first:last])
    phases.append(interpolate(last, op1db_dbm))
    return max(phases) - min(phases)


# ---- start of the staircase from the probe ----

def plan(probe, onset_db=0.5):
    """Available input levels (dBm) of the small-signal step and of the first
    1 dB step, and the number of equal steps between them.

    probe holds rows (available dBm, absorbed W, delivered W): a small-signal
    step first, then rising steps up to the first one compressed onset_db or
    more.
    """
    probe = np.asarray(probe, dtype=float)
    if probe.ndim != 2 or probe.shape[1] != 3 or len(probe) < 2:
        raise StaircaseError("the probe gave fewer than two steps")
    if np.any(probe[:, 1:] <= 0):
        raise StaircaseError("the probe holds a step with no input or output power")
    level = probe[:, 0]
    if np.any(np.diff(level) <= 0):
        raise StaircaseError("the probe steps do not rise in level")
    pout = 10 * np.log10(probe[:, 2] / 1e-3)
    gain = 10 * np.log10(probe[:, 2] / probe[:, 1])
    compression = gain[0] - gain
    beyond = np.nonzero(compression >= onset_db)[0]
    if beyond.size:
        k = beyond[0]
        fraction = (onset_db - compression[k - 1]) / (compression[k] - compression[k - 1])
        onset = pout[k - 1] + fraction * (pout[k] - pout[k - 1])
    else:
        # Still short of the onset at its last step (gain expansion can hold
        # it off), so OP1dB lies past the probe's highest output.
        k = len(level) - 1
        onset = np.max(pout)

    def level_for(output):
        if output <= pout[0]:
            return level[0] + (output - pout[0])
        return float(np.interp(output, np.maximum.accumulate(pout[:k + 1]), level[:k + 1]))

    # Where the gain falls as slowly as in this chain, OP1dB lies 2.7 to 3.2 dB
    # of output past the probe's 0.5 dB point. A sharper knee brings it closer,
    # and the probe's highest step short of 1 dB then places the steps. That
    # step can lie just past OP1dB, since the probe reads up to 0.1 dB less
    # compression than the staircase.
    short = np.nonzero(compression >= 1.0)[0]
    last = np.max(pout[:short[0]]) if short.size else np.max(pout)
    start = level_for(min(onset - DENSE_BELOW_ONSET_DB, last - DENSE_BELOW_LAST_DB))
    first = min(level_for(onset - SMALL_BELOW_ONSET_DB), start - 2.0)
    gaps = int(np.ceil((start - first) / BRIDGE_DB - 1e-9))
    return first, start, gaps, {"probe_onset_dbm": onset}


# ---- figures ----

def worst_pair(values, k, pick):
    """The worse of the two steps that bracket the compression point."""
    return pick(values[k - 1], values[k])


def analyse(data):
    steps, quiescent = measure_steps(data)
    k, fraction = compression_point(steps["gain_db"])
    point = {name: at_point(values, k, fraction) for name, values in steps.items()}
    op1db = point["pout_dbm"]
    pin_1db = point["pin_dbm"]
    check_spacing(steps["pout_dbm"], op1db)
    check_settled(steps, k)

    figures = {
        "op1db_dbm":        op1db,
        "pin_op1db_dbm":    pin_1db,
        "pavail_op1db_dbm": point["pavail_dbm"],
        "gain_ss_db":       steps["gain_db"][0],
        "pae_pct":          point["pae_pct"],
        "boost_mv":         1e3 * (point["vbo"] - quiescent["vbo"]),
        "tail_rise_mv":     1e3 * (point["vtail"] - quiescent["vtail"]),
        "pairs_ma":         1e3 * point["ipairs"],
        "pairs_quiescent_ma": 1e3 * quiescent["ipairs"],
        "driver_ma":        1e3 * point["idrv"],
        "driver_quiescent_ma": 1e3 * quiescent["idrv"],
        "driver_comp_db":   steps["drv_db"][0] - point["drv_db"],
        "vce_peak_op1db_v": worst_pair(steps["vce_max"], k, max),
        "vcb_peak_op1db_v": worst_pair(steps["vcb_max"], k, max),
        "vce_least_op1db_v": worst_pair(steps["vce_min"], k, min),
        "steps":            len(steps["pin_dbm"]),
    }
    figures["ampm_deg"] = ampm(steps["pout_dbm"][:k + 1], steps["phase_deg"][:k + 1], op1db)

    # The pairs' current is the vcco pin's and the driver's is summed over its
    # cascodes; a sum above the whole vcc current cannot be theirs, and is
    # left out.
    if quiescent["ipairs"] + quiescent["idrv"] >= quiescent["ivcc"]:
        print("staircase: note: the pairs' and driver's currents exceed the vcc current, left out",
              file=sys.stderr)
        for name in ("pairs_ma", "pairs_quiescent_ma", "driver_ma", "driver_quiescent_ma"):
            figures.pop(name)

    # The overdrive step is judged on input power, since the output has
    # stopped rising there.
    overdrive = steps["pin_dbm"] - pin_1db
    candidates = np.nonzero(overdrive >= OVERDRIVE_DB - OVERDRIVE_TOLERANCE_DB)[0]
    if candidates.size == 0:
        raise StaircaseError(
            f"the highest step is only {overdrive.max():.2f} dB above the input 1 dB point, "
            f"a step {OVERDRIVE_DB:g} dB above it is needed")
    j = candidates[np.argmin(np.abs(overdrive[candidates] - OVERDRIVE_DB))]
    figures["overdrive_db"] = overdrive[j]
    figures["vbf_shift_mv"] = 1e3 * (steps["vbf"][j] - quiescent["vbf"])
    figures["icc_overdrive_ma"] = 1e3 * steps["ivcc"][j]
    figures["icc_quiescent_ma"] = 1e3 * quiescent["ivcc"]
    figures["iddl_overdrive_ma"] = 1e3 * steps["ivddl"][j]
    figures["vce_peak_overdrive_v"] = steps["vce_max"][j]
    figures["vcb_peak_overdrive_v"] = steps["vcb_max"][j]
    figures["vce_least_overdrive_v"] = steps["vce_min"][j]
    figures["vcb_peak_v"] = max(figures["vcb_peak_op1db_v"], figures["vcb_peak_overdrive_v"])

    worst = int(np.argmax(steps["spur_dbc"]))
    figures["spur_dbc"] = steps["spur_dbc"][worst]
    figures["spur_pin_dbm"] = steps["pin_dbm"][worst]
    for index in range(len(steps["pin_dbm"])):
        figures[f"step{index + 1:02d}_pout_dbm"] = steps["pout_dbm"][index]
        figures[f"step{index + 1:02d}_gain_db"] = steps["gain_db"][index]
    return figures, quiescent


def report(figures):
    lines = []
    for name, value in figures.items():
        lines.append(f"{name} = {value}" if isinstance(value, (int, np.integer)) else f"{name} = {value:.4g}")
    return "\n".join(lines)


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("staircase: error: give a waveform file or set SIGNOFF_DIR", file=sys.stderr)
            return 2
        path = os.path.join(folder, DATA_FILE)

    try:
        figures, _ = analyse(load(path))
    except StaircaseError as error:
        print(f"staircase: error: {error}", file=sys.stderr)
        return 1

    print(report(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
