#!/usr/bin/env python3
# ==============================================================================
# staircase.py  compression, PAE and AM-PM from the chain staircase
# ==============================================================================

import os
import sys

import numpy as np

FREQUENCY_HZ = 26.5e9
MIN_STEPS = 6
MIN_CYCLES = 10
SAMPLES_PER_CYCLE = 64
QUIESCENT_NS = 2.0
OVERDRIVE_DB = 6.0
OVERDRIVE_TOLERANCE_DB = 0.5
DATA_FILE = "chain.dat"

COLUMNS = ("time", "env", "vin", "iin", "vout", "iout", "vcc", "ivcc",
           "vddl", "ivddl", "vbo", "vtail", "vbf", "vdp", "vdn", "ready")


class StaircaseError(Exception):
    pass


# ---- reading ----

def load(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except FileNotFoundError:
        raise StaircaseError(f"no waveform file {path}")
    except ValueError as error:
        raise StaircaseError(f"{path} is not a table of numbers ({error})")

    missing = [name for name in COLUMNS if name not in header]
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
    return {name: rows[keep, header.index(name)] for name in COLUMNS}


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


def settled_window(start, end, frequency=FREQUENCY_HZ):
    cycles = int(np.floor(0.5 * (end - start) * frequency))
    if cycles < MIN_CYCLES:
        raise StaircaseError(
            f"step at {start * 1e9:.3f} ns is too short for {MIN_CYCLES} settled cycles")
    return end - cycles / frequency, end


# ---- per-step figures ----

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

    measured = (time >= quiet_start) & (time <= tones[-1][1])
    if np.any(data["ready"][measured] < 0.5 * data["vddl"][measured]):
        raise StaircaseError("the search was not ready through the quiescent window and the tone")
    quiescent = {name: mean(time, data[name], quiet_start, quiet_end)
                 for name in ("vbo", "vtail", "vbf", "ivcc", "ivddl")}

    rows = []
    for start, end, _ in tones:
        a, b = settled_window(start, end)
        vin = phasor(time, data["vin"], a, b)
        iin = phasor(time, data["iin"], a, b)
        vout = phasor(time, data["vout"], a, b)
        iout = phasor(time, data["iout"], a, b)
        vdrv = phasor(time, data["vdp"] - data["vdn"], a, b)
        # Input power is what rf_in absorbs, not the source's available power.
        pin = 0.5 * np.real(vin * np.conj(iin))
        pout = 0.5 * np.real(vout * np.conj(iout))
        pdc = (mean(time, data["vcc"] * data["ivcc"], a, b)
               + mean(time, data["vddl"] * data["ivddl"], a, b))
        if pin <= 0 or pout <= 0:
            raise StaircaseError(
                f"step at {start * 1e9:.3f} ns has input {pin:.3e} W and output {pout:.3e} W, "
                "check the current signs")
        if pdc <= 0:
            raise StaircaseError(f"step at {start * 1e9:.3f} ns draws no DC power, check the rail currents")
        rows.append({
            "pin_dbm":   10 * np.log10(pin / 1e-3),
            "pout_dbm":  10 * np.log10(pout / 1e-3),
            "phase_deg": np.degrees(np.angle(vout / vin)),
            "drv_db":    20 * np.log10(abs(vdrv) / abs(vin)),
            "pae_pct":   100 * (pout - pin) / pdc,
            "vbo":       mean(time, data["vbo"], a, b),
            "vtail":     mean(time, data["vtail"], a, b),
            "vbf":       mean(time, data["vbf"], a, b),
            "ivcc":      mean(time, data["ivcc"], a, b),
            "ivddl":     mean(time, data["ivddl"], a, b),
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


# ---- figures ----

def analyse(data):
    steps, quiescent = measure_steps(data)
    k, fraction = compression_point(steps["gain_db"])
    point = {name: at_point(values, k, fraction) for name, values in steps.items()}

    op1db = point["pout_dbm"]
    pin_1db = point["pin_dbm"]

    figures = {
        "op1db_dbm":        op1db,
        "pin_op1db_dbm":    pin_1db,
        "gain_ss_db":       steps["gain_db"][0],
        "pae_pct":          point["pae_pct"],
        "boost_mv":         1e3 * (point["vbo"] - quiescent["vbo"]),
        "tail_rise_mv":     1e3 * (point["vtail"] - quiescent["vtail"]),
        "driver_comp_db":   steps["drv_db"][0] - point["drv_db"],
        "steps":            len(steps["pin_dbm"]),
    }

    # Where the first step already lies inside the AM-PM range the figure is
    # left out, so that a row that needs it fails as not measured.
    try:
        figures["ampm_deg"] = ampm(steps["pout_dbm"][:k + 1], steps["phase_deg"][:k + 1], op1db)
    except StaircaseError as reason:
        print(f"staircase: note: ampm_deg not measured, {reason}", file=sys.stderr)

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
    return figures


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
        figures = analyse(load(path))
    except StaircaseError as error:
        print(f"staircase: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if name != "steps" else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
