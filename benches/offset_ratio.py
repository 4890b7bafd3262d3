# ==============================================================================
# offset_ratio.py
# Offset-over-sigma goal from a signoff sim table
# ==============================================================================

"""The project's own check of one offset-ratio goal, standing in for signoff's goals check in a
fault, which signoff 1.6c refuses (signoff/pending, toss:faults:pufcc_finger_dropped).

    offset_ratio.py VALUES_CSV LIMITS_TOML GOAL CORNER

VALUES_CSV is spec/values.csv of `signoff sim`; the goal's formula "spec.A / spec.B" and its bound
come from LIMITS_TOML, and the sample count of row B from its [[spec]]. Both rows must be measured on
the layout at CORNER. Exit 0: met; 1: missed; 2: an input that can't be read.
"""

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

HEADER  = ["row", "where", "value", "unit", "netlist"]
FORMULA = re.compile(r"^spec\.(\w+) / spec\.(\w+)$")


class Unread(Exception):
    """An input that can't be read, which is never a pass."""


def goal_of(limits: dict, goal: str) -> tuple[str, str, float, int]:
    """(systematic row, sigma row, bound, samples of the sigma row) of one [[goal]]."""
    found = [g for g in limits.get("goal", []) if g.get("figure") == goal]
    if len(found) != 1:
        raise Unread(f"{len(found)} [[goal]] with figure {goal!r} in the limits")
    g = found[0]
    m = FORMULA.match(g.get("value", ""))
    if not m:
        raise Unread(f"goal {goal}: value {g.get('value')!r} is not 'spec.A / spec.B'")
    if "max" not in g or "min" in g:
        raise Unread(f"goal {goal}: not a plain upper bound")
    rows = {s.get("name"): s for s in limits.get("spec", [])}
    sigma = rows.get(m.group(2), {})
    if sigma.get("statistic") != "sigma" or not isinstance(sigma.get("samples"), int):
        raise Unread(f"goal {goal}: {m.group(2)} is not a [[spec]] row with a sigma of samples")
    return m.group(1), m.group(2), float(g["max"]), sigma["samples"]


def table(path: Path) -> list[dict]:
    """Rows of values.csv, each with a finite value."""
    if not path.is_file():
        raise Unread(f"no table {path}")
    with path.open(newline="") as f:
        lines = list(csv.reader(f))
    if not lines or lines[0] != HEADER:
        raise Unread(f"{path}: header {lines[0] if lines else None} is not {HEADER}")
    rows = []
    for k, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise Unread(f"{path}:{k}: {len(line)} fields, not {len(HEADER)}")
        row = dict(zip(HEADER, line))
        try:
            row["value"] = float(row["value"])
        except ValueError:
            raise Unread(f"{path}:{k}: value {row['value']!r} is not a number") from None
        if not math.isfinite(row["value"]):
            raise Unread(f"{path}:{k}: value {row['value']} is not finite")
        rows.append(row)
    return rows


def one(rows: list[dict], name: str, where: str) -> float:
    """The value of row `name` at `where`, measured on the layout."""
    hits = [r for r in rows if r["row"] == name and r["where"] == where]
    if len(hits) != 1:
        raise Unread(f"{len(hits)} rows {name} at {where!r}")
    if hits[0]["netlist"] != "layout":
        raise Unread(f"row {name} at {where!r} is measured on the {hits[0]['netlist']}, not the layout")
    return hits[0]["value"]


def ratio(values: Path, limits_toml: Path, goal: str, corner: str) -> tuple[float, float]:
    """(ratio, bound) of the goal."""
    if not limits_toml.is_file():
        raise Unread(f"no limits file {limits_toml}")
    try:
        limits = tomllib.loads(limits_toml.read_text())
    except tomllib.TOMLDecodeError as e:
        raise Unread(f"{limits_toml}: {e}") from None
    systematic_row, sigma_row, bound, samples = goal_of(limits, goal)
    rows = table(values)
    systematic = one(rows, systematic_row, corner)
    sigma = one(rows, sigma_row, f"{corner}, sigma of {samples} samples")
    if systematic < 0 or sigma <= 0:
        raise Unread(f"systematic {systematic} nA, sigma {sigma} nA: not a magnitude over a spread")
    return systematic / sigma, bound


def main(argv: list[str]) -> int:
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    values, limits_toml, goal, corner = argv
    try:
        r, bound = ratio(Path(values), Path(limits_toml), goal, corner)
    except Unread as e:
        print(f"offset_ratio: {goal}: unread: {e}")
        return 2
    verdict = "met" if r <= bound else "missed"
    print(f"offset_ratio: {goal} = {r:.5g} (at most {bound:g}) at {corner}: {verdict}")
    return 0 if r <= bound else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
