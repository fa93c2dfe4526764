# ==============================================================================
# ngspice_case.py  run a test deck of tests/cases through ngspice
# ==============================================================================

import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run_case(name, tmp_path, params=None, replace=None):
    """Figures printed by a case deck, with .param values and text replaced.

    The copy is written to tmp_path with its includes made absolute, so the
    bench files it includes are the project's own.
    """
    text = (CASES / name).read_text()
    text = text.replace("../../bench/", str(ROOT / "bench") + "/")
    for old, new in (replace or {}).items():
        if old not in text:
            raise AssertionError(f"{name} holds no '{old}' to replace")
        text = text.replace(old, new)
    for key, value in (params or {}).items():
        pattern = rf"(\.param\b[^\n]*\b{key}\s*=\s*)(\S+)"
        if not re.search(pattern, text):
            raise AssertionError(f"{name} has no .param {key}")
        text = re.sub(pattern, lambda match: match.group(1) + str(value), text, count=1)
    deck = tmp_path / name
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise AssertionError(f"ngspice failed on {name}:\n{output[-2000:]}")
    figures = {}
    for key, value in re.findall(r"^(\w+)\s*=\s*(\S+)", output, flags=re.MULTILINE):
        try:
            figures[key] = float(value.rstrip(","))
        except ValueError:
            continue
    return figures, output
