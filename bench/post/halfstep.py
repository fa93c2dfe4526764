#!/usr/bin/env python3
# ==============================================================================
# halfstep.py  chain at its step bound and at half of it, per corner
# ==============================================================================

import argparse
import pathlib
import re
import subprocess
import sys

CORNERS = ("typ", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
FIGURES = ("op1db_dbm", "ampm_deg", "cpu_s", "t_bound_ps")
OP1DB_AGREE_DB = 0.1
AMPM_AGREE_DEG = 0.5


def figures_of(log):
    """Figures that the chain printed, one "name = value" a line, or None."""
    values = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", log, flags=re.MULTILINE))
    try:
        return {name: float(values[name]) for name in FIGURES}
    except KeyError:
        return None


def run(config, corner, bound):
    # Each run has its own folder, so that several corners can run at once.
    out = f"build/signoff/halfstep.{corner}.{'half' if bound else 'bench'}"
    command = ["signoff", "sim", config, "chain", "--corner", corner, "--out", out]
    if bound:
        command += ["--at", f"t_bound={bound}"]
    subprocess.run(command, capture_output=True, text=True)
    logs = sorted(pathlib.Path(out, "spec", "chain").glob(f"{corner}*/command.log"))
    return figures_of(logs[0].read_text()) if len(logs) == 1 else None


def compare(bench, half):
    """Differences of OP1dB and AM-PM, and whether both are within the rule."""
    op1db = half["op1db_dbm"] - bench["op1db_dbm"]
    ampm = half["ampm_deg"] - bench["ampm_deg"]
    return op1db, ampm, abs(op1db) <= OP1DB_AGREE_DB and abs(ampm) <= AMPM_AGREE_DEG


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/pa26.toml")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    args = parser.parse_args(argv)

    print("| Corner | Bound (ps) | OP1dB (dBm) | AM-PM (deg) | CPU (s) | Half bound (ps) "
          "| OP1dB (dBm) | AM-PM (deg) | CPU (s) | Agree |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    failed = False
    for corner in args.corners:
        bench = run(args.config, corner, None)
        half = run(args.config, corner, f"{bench['t_bound_ps'] / 2:g}e-12") if bench else None
        if not bench or not half:
            print(f"| {corner} | the chain gave no figures at {'half ' if bench else ''}its bound |"
                  " | | | | | | | no |")
            failed = True
            continue
        _, _, agree = compare(bench, half)
        failed |= not agree
        print(f"| {corner} | {bench['t_bound_ps']:g} | {bench['op1db_dbm']:.2f} | {bench['ampm_deg']:.2f} "
              f"| {bench['cpu_s']:.0f} | {half['t_bound_ps']:g} | {half['op1db_dbm']:.2f} "
              f"| {half['ampm_deg']:.2f} | {half['cpu_s']:.0f} | {'yes' if agree else 'no'} |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
