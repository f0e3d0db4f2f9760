"""ngspice runs of the studies: one run folder a worker, one ngspice thread a run.

A run is the deck text, a folder and the vectors to read back. Every way a run can go wrong (no
ngspice, a non-zero exit, an 'Error' in its log, a missing, short or garbled output file) raises
SimError naming the folder; nothing is ever read as a zero.
"""
from __future__ import annotations

import math
import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from isophase.kit import pdk_root

OSDI = ("psp103.osdi", "psp103_nqs.osdi")


class SimError(Exception):
    """A simulation that did not give a usable result."""


@dataclass
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


def corners(rules) -> dict[str, Corner]:
    return {n: Corner(n, c["process"], float(c["temp"]), float(c["vdd"]))
            for n, c in rules["study_corners"].items()}


def header(corner: Corner) -> str:
    """Model and temperature lines for a corner (the sg13_lv devices only: the cells use no other)."""
    lib = pdk_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not lib.is_file():
        raise SimError(f"{lib}: kit model file missing")
    return f".lib {lib} mos_{corner.process}\n.temp {corner.temp:g}\n"


def spiceinit() -> str:
    osdi = pdk_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for f in OSDI:
        p = osdi / f
        if not p.is_file():
            raise SimError(f"{p}: kit OSDI model missing")
        lines.append(f"osdi {p}")
    return "\n".join(lines) + "\n"


def read_wrdata(path: Path, names: list[str]) -> dict[str, list[float]]:
    """Columns of an ngspice `wrdata` file written with wr_singlescale and wr_vecnames: a header
    line of names, then rows of numbers. Each asked name must be there; every row must be whole."""
    if not path.is_file():
        raise SimError(f"{path}: no output written")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise SimError(f"{path}: output has {len(lines)} lines")
    head = lines[0].split()
    missing = [n for n in names if n not in head]
    if missing:
        raise SimError(f"{path}: output lacks {', '.join(missing)}")
    cols: dict[str, list[float]] = {h: [] for h in head}
    for i, line in enumerate(lines[1:], start=2):
        parts = line.split()
        if len(parts) != len(head):
            raise SimError(f"{path}:{i}: {len(parts)} fields, header has {len(head)}")
        try:
            vals = [float(p) for p in parts]
        except ValueError:
            raise SimError(f"{path}:{i}: not a number: {line[:80]!r}") from None
        if not all(math.isfinite(v) for v in vals):
            raise SimError(f"{path}:{i}: not finite: {line[:80]!r}")
        for h, v in zip(head, vals):
            cols[h].append(v)
    return cols


def run(deck: str, folder: Path, out: str, names: list[str], timeout_s: float = 1800) -> dict:
    """Writes deck.sp and .spiceinit into folder, runs ngspice in batch mode there and returns the
    columns of `out` (a wrdata file the deck writes). The time-out only stops a hung process; it
    fails the run, never passes it."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise SimError("ngspice: not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for f in (out, "run.log"):
        (folder / f).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        p = subprocess.run([exe, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                           timeout=timeout_s, env=env)
    except subprocess.TimeoutExpired:
        raise SimError(f"{folder}: ngspice did not finish within {timeout_s:g} s") from None
    log = p.stdout + p.stderr
    (folder / "run.log").write_text(log)
    if p.returncode != 0:
        raise SimError(f"{folder}: ngspice exit {p.returncode}: {_first_error(log)}")
    err = _first_error(log)
    if err:
        raise SimError(f"{folder}: {err}")
    return read_wrdata(folder / out, names)


def _first_error(log: str) -> str:
    for line in log.splitlines():
        s = line.strip()
        low = s.lower()
        if low.startswith("error") or "simulation interrupted" in low or "timestep too small" in low \
                or "no such vector" in low or "doanalyses" in low:
            return s
    return ""
