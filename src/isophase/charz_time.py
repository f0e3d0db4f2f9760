"""Characteriser time and projection."""
from __future__ import annotations

import csv
import os
import sys
import tempfile
from pathlib import Path

from isophase.rules import ROOT, load

REPORT = ROOT / "reports" / "charz_time.csv"


class TimeError(Exception):
    """A time report that is missing, garbled or measured on other cores."""


def read(path: Path = REPORT) -> tuple[list[str], list[dict]]:
    """(header lines, rows) of the time report. Missing, empty or garbled: TimeError."""
    if not path.is_file():
        raise TimeError(f"{path}: missing; run `make charz-time`")
    lines = path.read_text().splitlines()
    head = [l[2:] for l in lines if l.startswith("# ")]
    body = [l for l in lines if not l.startswith("#")]
    rows = list(csv.DictReader(body))
    if not rows:
        raise TimeError(f"{path}: no rows")
    for i, r in enumerate(rows, start=2):
        try:
            if not (float(r["seconds"]) > 0 and int(r["workers"]) >= 1 and int(r["runs"]) >= 1):
                raise ValueError
        except (KeyError, TypeError, ValueError):
            raise TimeError(f"{path}: row {i}: seconds, runs and workers must be positive numbers") from None
    return head, rows


def projection(rules, rows: list[dict], cores: int) -> dict:
    """Projected characterisation time (minutes) of the full library on `cores` workers.

    Every row must have been measured with that many workers. The full library is
    ci.planned_bases x 2 variants x ci.planned_corners, at the mean time a cell and corner, and
    tests/test_charz.py holds it to ci.share_charz_min."""
    other = [r for r in rows if int(r["workers"]) != cores]
    if other:
        raise TimeError(f"time report: {len(other)} rows measured with other than {cores} workers")
    per = sum(float(r["seconds"]) for r in rows) / len(rows)
    n_cells = 2 * len(rules["ci.planned_bases"])
    n_corners = len(rules["ci.planned_corners"])
    minutes = per * n_cells * n_corners / 60
    return {"per_cell_corner_s": per, "cells": n_cells, "corners": n_corners, "minutes": minutes,
            "share_min": rules["ci.share_charz_min"]}


def main(argv=None) -> int:
    """Time every logic cell at every signed corner into reports/charz_time.csv (make charz-time, not CI)."""
    from isophase import charz
    from isophase.studies import spice
    from isophase.studies.shmoo import run_tag
    rules = load()
    study_corners = spice.corners(rules)
    # Take as many workers as the process may use, 2 under `taskset -c 0,1` (make charz-time)
    workers = len(os.sched_getaffinity(0))

    # Characterise into a scratch folder
    rows = []
    with tempfile.TemporaryDirectory() as tmp:
        charz.RUNS = Path(tmp)
        for c in rules["corners.signed"]:
            try:
                res = charz.characterise(rules, list(rules["cells.logic"]), study_corners[c], workers)
            except (charz.CharzError, spice.SimError) as e:
                print(f"charz_time: ERROR at {c}: {e}", file=sys.stderr)
                return 1
            rows += [{"cell": r.cell, "corner": c, "seconds": round(r.seconds, 1), "runs": r.runs,
                      "workers": workers} for r in res]

    # Report, with a header naming the run
    p = projection(rules, rows, workers)
    head = [f"characteriser time a cell and corner (python -m isophase.charz_time), {workers} workers",
            f"run: {run_tag()}",
            f"projection: {p['cells']} cells x {p['corners']} corners x {p['per_cell_corner_s']:.1f} s = "
            f"{p['minutes']:.1f} min on {workers} cores; share {p['share_min']:g} min"]
    text = "".join(f"# {h}\n" for h in head)
    text += "cell,corner,seconds,runs,workers\n"
    text += "".join(f"{r['cell']},{r['corner']},{r['seconds']},{r['runs']},{r['workers']}\n" for r in rows)
    REPORT.write_text(text)
    print("\n".join(head))
    return 0


if __name__ == "__main__":
    sys.exit(main())
