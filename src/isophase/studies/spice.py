"""ngspice runs of the studies."""
from __future__ import annotations

import math
import multiprocessing as mp
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from isophase.kit import pdk_root

OSDI = ("psp103.osdi", "psp103_nqs.osdi")      # kit device models, loaded by .spiceinit


class SimError(Exception):
    """A simulation that did not give a usable result; never read as a zero."""


@dataclass
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


def corners(rules) -> dict[str, Corner]:
    """The rule table's study corners by name."""
    return {n: Corner(n, c["process"], float(c["temp"]), float(c["vdd"]))
            for n, c in rules["study_corners"].items()}


def header(corner: Corner, seed: int | None = None) -> str:
    """Model and temperature lines of a corner; with a seed, the kit's mismatch section of the corner
    and ngspice's random seed, so that each device draws its own offset (one mismatch sample)."""
    # load the sg13_lv models only, since the cells use no other device
    lib = pdk_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not lib.is_file():
        raise SimError(f"{lib}: kit model file missing")
    if seed is None:
        return f".lib {lib} mos_{corner.process}\n.temp {corner.temp:g}\n"
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise SimError(f"mismatch seed {seed!r}: a positive whole number")
    section = f"mos_{corner.process}_mismatch"
    if not re.search(rf"^\.lib\s+{section}\b", lib.read_text(), re.M | re.I):
        raise SimError(f"{lib}: no section {section}")
    return f".lib {lib} {section}\n.temp {corner.temp:g}\n.option seed={seed}\n"


def diodes_lib() -> Path:
    """The kit's diode models (dpantenna)."""
    p = pdk_root() / "libs.tech" / "ngspice" / "models" / "diodes.lib"
    if not p.is_file():
        raise SimError(f"{p}: kit diode models missing")
    return p


def models(corner: Corner, netlist: str) -> str:
    """header(corner), with the kit's diode models where the netlist holds a dpantenna."""
    text = header(corner)
    if re.search(r"^[^*\n].*\bdpantenna\b", netlist, re.M | re.I):
        text += f".include {diodes_lib()}\n"
    return text


def spiceinit() -> str:
    osdi = pdk_root() / "libs.tech" / "ngspice" / "osdi"
    # one ngspice thread a run, as the runs are spread over worker processes
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for f in OSDI:
        p = osdi / f
        if not p.is_file():
            raise SimError(f"{p}: kit OSDI model missing")
        lines.append(f"osdi {p}")
    return "\n".join(lines) + "\n"


def pool_map(task, tasks: list, workers: int | None, base: Path, init) -> list:
    """task over tasks in `workers` forked processes, each set up by init(base); in this process
    for one task or one worker."""
    workers = workers or os.cpu_count() or 1
    if len(tasks) == 1 or workers == 1:
        init(str(base))
        return [task(t) for t in tasks]
    with mp.get_context("fork").Pool(workers, initializer=init, initargs=(str(base),)) as p:
        return p.map(task, tasks, chunksize=1)


def fill(template: Path, fields: dict) -> tuple[str, list[str]]:
    """A bench template with each @NAME@ replaced by fields[NAME], and the names left unfilled."""
    text = Path(template).read_text()
    for k, v in fields.items():
        text = text.replace(f"@{k}@", v)
    return text, sorted(set(re.findall(r"@[A-Z_]+@", text)))


def read_wrdata(path: Path, names: list[str]) -> dict[str, list[float]]:
    """Columns of a `wrdata` file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise SimError(f"{path}: no output written")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise SimError(f"{path}: output has {len(lines)} lines")

    # header of vector names, each once
    head = lines[0].split()
    twice = sorted({n for n in head if head.count(n) > 1})
    if twice:
        raise SimError(f"{path}: output names {', '.join(twice)} more than once")
    missing = [n for n in names if n not in head]
    if missing:
        raise SimError(f"{path}: output lacks {', '.join(missing)}")

    # rows, each whole and finite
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
    """Runs deck in folder with ngspice in batch mode and returns the columns of its wrdata file `out`."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise SimError("ngspice: not on PATH")

    # fresh run folder
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for f in (out, "run.log"):
        (folder / f).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)

    # run; the time-out only stops a hung process and fails the run
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        p = subprocess.run([exe, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                           timeout=timeout_s, env=env)
    except subprocess.TimeoutExpired:
        raise SimError(f"{folder}: ngspice did not finish within {timeout_s:g} s") from None

    # judge the log; name the folder from the project's root, since messages land in committed files
    log = p.stdout + p.stderr
    (folder / "run.log").write_text(log)
    where = _rel(folder)
    if p.returncode != 0:
        raise SimError(f"{where}: ngspice exit {p.returncode}: {_first_error(log)}")
    err = _first_error(log)
    if err:
        raise SimError(f"{where}: {err}")
    return read_wrdata(folder / out, names)


def _rel(folder: Path) -> str:
    """The folder relative to the project's root where it lies under it."""
    from isophase.rules import ROOT
    try:
        return str(Path(folder).resolve().relative_to(ROOT))
    except ValueError:
        return str(folder)


def _first_error(log: str) -> str:
    """First log line that says the run failed, whatever the exit code."""
    for line in log.splitlines():
        s = line.strip()
        low = s.lower()
        if low.startswith("error") or "simulation interrupted" in low or "timestep too small" in low \
                or "no such vector" in low or "doanalyses" in low:
            return s
    return ""
