#!/usr/bin/env python3
# ==============================================================================
# core_rf.py  gain and reverse isolation from the core_rf sweeps
# ==============================================================================

import os
import sys

import numpy as np

FREQUENCY_HZ = 26.5e9
BAND_LOW_HZ = 1e9
BAND_HIGH_HZ = 80e9
POINT_TOLERANCE = 1e-6

FORWARD_FILE = "core_rf_forward.dat"
REVERSE_FILE = "core_rf_reverse.dat"
FORWARD_VECTORS = ("base_diff", "out_a", "out_b")
REVERSE_VECTORS = ("base_diff", "out_a")


class SweepError(Exception):
    pass


# ---- reading ----

def load(path, names):
    """Frequency and the named complex vectors of an ngspice wrdata file.

    The file must be written with wr_singlescale and wr_vecnames, so its
    header is the scale followed by each vector's name twice (real, imaginary).
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except FileNotFoundError:
        raise SweepError(f"no sweep file {path}")
    except ValueError as error:
        raise SweepError(f"{path} is not a table of numbers ({error})")

    if not header or header[0] != "frequency":
        raise SweepError(f"{path} has no frequency column first")
    pairs = header[1:]
    if len(pairs) % 2 or any(pairs[k] != pairs[k + 1] for k in range(0, len(pairs), 2)):
        raise SweepError(f"{path} has a header that is not complex pairs: {' '.join(header)}")
    columns = {pairs[k]: k + 1 for k in range(0, len(pairs), 2)}
    missing = [name for name in names if name not in columns]
    if missing:
        raise SweepError(f"{path} lacks vectors {', '.join(missing)}")
    if rows.shape[1] != len(header):
        raise SweepError(f"{path} has {rows.shape[1]} columns under {len(header)} names")
    if rows.shape[0] < 2:
        raise SweepError(f"{path} holds {rows.shape[0]} points")
    if not np.all(np.isfinite(rows)):
        raise SweepError(f"{path} holds values that are not finite")

    frequency = rows[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise SweepError(f"{path} has a frequency that is not positive and rising")
    vectors = {name: rows[:, columns[name]] + 1j * rows[:, columns[name] + 1] for name in names}
    return frequency, vectors


# ---- arithmetic ----

def ratio_db(numerator, denominator):
    numerator = np.abs(np.asarray(numerator))
    denominator = np.abs(np.asarray(denominator))
    if np.any(denominator == 0) or np.any(numerator == 0):
        raise SweepError("a transfer with a zero voltage has no dB figure")
    return 20 * np.log10(numerator / denominator)


def covers(frequency, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    if frequency[0] > low * (1 + POINT_TOLERANCE) or frequency[-1] < high * (1 - POINT_TOLERANCE):
        raise SweepError(f"the sweep runs from {frequency[0] / 1e9:.4g} to {frequency[-1] / 1e9:.4g} GHz, "
                         f"short of {low / 1e9:g} to {high / 1e9:g} GHz")


def point_at(frequency, target=FREQUENCY_HZ):
    hits = np.nonzero(np.abs(frequency / target - 1) <= POINT_TOLERANCE)[0]
    if len(hits) != 1:
        raise SweepError(f"the sweep holds {len(hits)} points at {target / 1e9:g} GHz")
    return int(hits[0])


def largest(frequency, values, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """Largest value over the points from low to high, and its frequency."""
    covers(frequency, low, high)
    inside = np.nonzero((frequency >= low * (1 - POINT_TOLERANCE))
                        & (frequency <= high * (1 + POINT_TOLERANCE)))[0]
    best = inside[int(np.argmax(values[inside]))]
    return float(values[best]), float(frequency[best])


# ---- figures ----

def analyse(folder):
    figures = {}

    frequency, forward = load(os.path.join(folder, FORWARD_FILE), FORWARD_VECTORS)
    covers(frequency)
    index = point_at(frequency)
    figures["gain_a_db"] = float(ratio_db(forward["out_a"][index], forward["base_diff"][index]))
    figures["gain_b_db"] = float(ratio_db(forward["out_b"][index], forward["base_diff"][index]))

    frequency, reverse = load(os.path.join(folder, REVERSE_FILE), REVERSE_VECTORS)
    index = point_at(frequency)
    transfer = ratio_db(reverse["base_diff"], reverse["out_a"])
    peak_db, peak_hz = largest(frequency, transfer)
    figures["reverse_db"] = peak_db
    figures["reverse_ghz"] = peak_hz / 1e9
    figures["reverse_f0_db"] = float(transfer[index])
    return figures


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("core_rf: error: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        figures = analyse(folder)
    except SweepError as error:
        print(f"core_rf: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
