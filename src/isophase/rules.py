"""Loader of the rule table, rules/isophase.toml.

Every consumer reads numbers through `load()`; nothing repeats them. The loader refuses a missing
key, a garbled file, a wrong type or a value outside its range, naming the file and the key.
"""
from __future__ import annotations

import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DEFAULT = ROOT / "rules" / "isophase.toml"
KIT = "ihp-sg13g2"


class RuleError(Exception):
    """A rule table that can't be used: the message names the file and the key."""


# key: (type, lo, hi) with lo/hi inclusive bounds (None: unbounded). Bounds are sanity and plan
# limits (plan sections 3 and 4), not the table's values.
NUM = (int, float)
SCHEMA: dict[str, tuple] = {
    "kit.name": (str,),
    "kit.mfg_grid": (NUM, 0.001, 0.01),
    "template.site": (str,),
    "template.site_width": (NUM, 0.1, 2.0),
    "template.height": (NUM, 1.0, 30.0),
    "template.height_pitch": (NUM, 0.1, 2.0),
    "template.height_min": (NUM, 1.0, 30.0),
    "template.edge_margin": (NUM, 0.105, 1.0),      # half of Act.b 0.21
    "template.p_ring_top": (NUM, 0.5, 30.0),
    "rails.supply.layer": (str,),
    "rails.supply.width": (NUM, 0.16, 2.0),         # M1.a
    "rails.supply.vdd_net": (str,),
    "rails.supply.vss_net": (str,),
    "rails.clock.layer": (str,),
    "rails.clock.width": (NUM, 0.48, 3.0),          # plan section 4: >= 0.48 um
    "rails.clock.y_a": (NUM, 0.0, 30.0),
    "rails.clock.keepout": (NUM, 0.24, 3.0),        # M2 wide-metal spacing
    "rails.clock.net_a": (str,),
    "rails.clock.net_b": (str,),
    "ring.width": (NUM, 0.30, 2.0),                 # Cnt.a + 2 Cnt.c
    "ring.cont_step": (NUM, 0.34, 5.0),             # Cnt.a + Cnt.b
    "ring.contacts_min": (int, 1, 100),
    "ring.contact_gap_max": (NUM, 0.34, 50.0),
    "ring.m1_island_min": (NUM, 0.30, 5.0),
    "harden.s_qq": (NUM, 0.21, 20.0),               # at least Act.b
    "harden.d_tap": (NUM, 1.0, 100.0),
    "checks.rails_current_max_na": (NUM, 0.0, 1000.0),
    "pins.layer": (str,),
    "pins.x_pitch": (NUM, 0.1, 2.0),
    "pins.y_pitch": (NUM, 0.1, 2.0),
    "pins.strip_width": (NUM, 0.16, 1.0),           # M1.a
    "pins.use": (dict,),
    "devices.nmos": (str,),
    "devices.pmos": (str,),
    "devices.l": (NUM, 0.13, 10.0),                 # Gat.a
    "cells.interface": (list,),
    "cells.level_pins": (list,),
    "cells.logic": (list,),
    "cells.physical": (list,),
    "cells.fill_sites": (dict,),
    "cells.tap_sites": (int, 1, 20),
    "variants.p0": (dict,),
    "variants.p1": (dict,),
    "operating.vpc": (NUM, 0.5, 2.0),
    "operating.f_op": (NUM, 0.001, 1000.0),
    "operating.provisional": (bool,),
    "levels.low_max": (str,),
    "levels.high_min": (str,),
    "sizes.isq_buf.wn": (NUM, 0.15, 100.0),         # Act.a
    "sizes.isq_buf.wp": (NUM, 0.15, 100.0),
    "sizes.isq_buf.wd_top": (NUM, 0.15, 100.0),
    "sizes.isq_buf.wd_bot": (NUM, 0.15, 100.0),
    "sizes.isq_buf.ln": (NUM, 0.13, 10.0),          # Gat.a
    "sizes.isq_buf.lp": (NUM, 0.13, 10.0),
    "sizes.isq_buf.ld_top": (NUM, 0.13, 10.0),
    "sizes.isq_buf.ld_bot": (NUM, 0.13, 10.0),
    "corners.signed": (list,),
    "corners.next": (list,),
    "shmoo.vpc": (list,),
    "shmoo.f_mhz": (list,),
    "shmoo.corners": (list,),
    "shmoo.stages": (int, 2, 20),
    "shmoo.cycles": (int, 4, 100),
    "shmoo.judged": (int, 1, 50),
    "shmoo.load_ff": (NUM, 0.0, 1000.0),
    "shmoo.steps_per_period": (int, 50, 10000),
    "shmoo.edge_at": (NUM, 0.5, 1.0),                # inside stage 1's hold (PHI falling)
    "shmoo.edge_width": (NUM, 0.001, 0.2),
    "shmoo.diff_min": (NUM, 0.0, 1.0),
    "shmoo.margin": (NUM, 1.0, 10.0),
    "shmoo.rch_rule": (NUM, 0.0, 1.0),
    "shmoo.level_step": (NUM, 0.001, 0.1),
    "shmoo.square_edge_ns": (NUM, 0.01, 1000.0),
    "shmoo.ladder_lo_mhz": (NUM, 0.001, 1000.0),
    "shmoo.ladder_per_octave": (int, 1, 24),
    "shmoo.ladder_octaves": (int, 1, 20),
    "shmoo.search_steps": (int, 1, 20),
    "shmoo.search.wn": (list,),
    "shmoo.search.wp": (list,),
    "shmoo.search.wd_top": (list,),
    "shmoo.search.wd_bot": (list,),
    "shmoo.search.ln": (list,),
    "shmoo.search.lp": (list,),
    "shmoo.search.ld_top": (list,),
    "shmoo.search.ld_bot": (list,),
    "charz.slew_octaves": (int, 1, 8),
    "ci.budget_min": (NUM, 1.0, 1000.0),
    "ci.cores": (int, 1, 64),
    "ci.share_charz_min": (NUM, 0.1, 1000.0),
    "ci.planned_bases": (list,),
    "ci.planned_corners": (list,),
    "charz.load_pf": (list,),
    "charz.bisect_steps": (int, 4, 40),
    "charz.step_rounds": (int, 1, 20),
    "charz.step_tol": (NUM, 0.001, 0.2),
    "charz.bisect_tol_ns": (NUM, 0.001, 100.0),
    "charz.leakage_gmin": (NUM, 1e-18, 1e-9),
    "latch.load_ff": (NUM, 0.0, 1000.0),
    "latch.long_step_ns": (dict,),
    "latch.closure_rounds": (int, 0, 20),
    "latch.margin_min_mv": (NUM, 0.0, 1000.0),
    "latch.judge_at": (NUM, 0.5, 1.0),
    "latch.sequence": (list,),
    "shmoo.search.refine_factor": (NUM, 1.01, 4.0),
    "shmoo.search.refine_rounds": (int, 0, 20),
    "shmoo.search.size_min": (NUM, 0.15, 10.0),      # Act.a
    "shmoo.search.size_step": (NUM, 0.005, 1.0),     # at least the manufacturing grid
    "shmoo.search.length_step": (NUM, 0.005, 1.0),
    "shmoo.check_tol_v": (NUM, 0.0, 0.1),
    "shmoo.area_max_um2": (NUM, 1.0, 10000.0),
    "study_corners": (dict,),
}


def _get(tree: dict, dotted: str, path: Path):
    node = tree
    for part in dotted.split("."):
        if not isinstance(node, dict) or part not in node:
            raise RuleError(f"{path}: missing key {dotted}")
        node = node[part]
    return node


def _check(path: Path, key: str, value, spec: tuple) -> None:
    typ = spec[0]
    if typ is bool or typ == (bool,):
        ok = isinstance(value, bool)
    elif typ is NUM:
        ok = isinstance(value, NUM) and not isinstance(value, bool)
    else:
        ok = isinstance(value, typ) and not (typ is int and isinstance(value, bool))
    if not ok:
        raise RuleError(f"{path}: key {key}: {value!r} is not of the expected type")
    if len(spec) == 3:
        lo, hi = spec[1], spec[2]
        # written as 'not inside' so that NaN, which compares false with every bound, fails too
        if (lo is not None and not value >= lo) or (hi is not None and not value <= hi):
            raise RuleError(f"{path}: key {key}: {value} is outside [{lo}, {hi}]")


_NUMBER = r"(\d+(?:\.\d*)?|\.\d+)"
_LEVEL = re.compile(rf"^\s*(?:{_NUMBER}\s*\*\s*vdd|vdd\s*-\s*{_NUMBER}|{_NUMBER})\s*$")


def level(expr: str, vdd: float) -> float:
    """Value of a level expression of the table ('0.3 * vdd', 'vdd - 0.35', '0.4') at vdd."""
    m = _LEVEL.match(expr)
    if not m:
        raise RuleError(f"level expression {expr!r} is not 'k * vdd', 'vdd - x' or a number")
    if m.group(1) is not None:
        return float(m.group(1)) * vdd
    if m.group(2) is not None:
        return vdd - float(m.group(2))
    return float(m.group(3))


def _on_grid(x: float, g: float) -> bool:
    return abs(x / g - round(x / g)) < 1e-6


@dataclass(frozen=True)
class Rules:
    path: Path
    t: dict

    def __getitem__(self, dotted: str):
        return _get(self.t, dotted, self.path)

    # derived values: computed once here, never written twice
    @property
    def height(self) -> float:
        return self["template.height"]

    @property
    def site_width(self) -> float:
        return self["template.site_width"]

    @property
    def y_a(self) -> float:
        return self["rails.clock.y_a"]

    @property
    def y_b(self) -> float:
        return self.height - self.y_a

    def rail_y(self, rail: str) -> float:
        return {"A": self.y_a, "B": self.y_b}[rail]

    def variant_rail(self, variant: str, pin: str) -> str:
        return self[f"variants.{variant}"][pin]

    def phases(self, base: str) -> dict:
        return self[f"phases.{base}"]

    def levels(self, vdd: float) -> dict:
        return {k: level(self[f"levels.{k}"], vdd) for k in ("low_max", "high_min")}


def load(path: str | os.PathLike | None = None) -> Rules:
    path = Path(path) if path else DEFAULT
    try:
        data = path.read_bytes()
    except OSError as e:
        raise RuleError(f"{path}: can't read the rule table: {e.strerror}") from None
    try:
        tree = tomllib.loads(data.decode("utf-8"))
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as e:
        raise RuleError(f"{path}: garbled rule table: {e}") from None
    for key, spec in SCHEMA.items():
        _check(path, key, _get(tree, key, path), spec)
    r = Rules(path, tree)
    if r["kit.name"] != KIT:
        raise RuleError(f"{path}: key kit.name: {r['kit.name']!r} is not {KIT}")
    h, p = r["template.height"], r["template.height_pitch"]
    if not _on_grid(h, p):
        raise RuleError(f"{path}: key template.height: {h} is not a multiple of {p}")
    if h <= r["template.height_min"]:
        raise RuleError(f"{path}: key template.height: {h} is not above {r['template.height_min']}")
    g = r["kit.mfg_grid"]
    for key in ("template.site_width", "template.p_ring_top", "rails.clock.y_a", "rails.clock.width", "rails.supply.width",
                "ring.width", "harden.s_qq", "pins.strip_width"):
        if not _on_grid(r[key], g):
            raise RuleError(f"{path}: key {key}: {r[key]} is off the {g} um grid")
    # the two clock rails and their keep-out must fit between the supply rails, apart
    w, ko = r["rails.clock.width"], r["rails.clock.keepout"]
    if r.y_a + w / 2 + ko > r.y_b - w / 2:
        raise RuleError(f"{path}: key rails.clock.y_a: rails A and B closer than the keep-out")
    if r.y_a - w / 2 - ko < r["rails.supply.width"] / 2:
        raise RuleError(f"{path}: key rails.clock.y_a: rail A runs into the VSS rail")
    for v in ("p0", "p1"):
        m = r[f"variants.{v}"]
        if sorted(m) != ["PHI", "PHIB"] or sorted(map(str, m.values())) != ["A", "B"]:
            raise RuleError(f"{path}: key variants.{v}: must map PHI and PHIB to rails A and B")
    if r["variants.p0"] == r["variants.p1"]:
        raise RuleError(f"{path}: key variants.p1: equal to p0")
    for k in ("low_max", "high_min"):
        try:
            level(r[f"levels.{k}"], 1.0)
        except RuleError as e:
            raise RuleError(f"{path}: key levels.{k}: {e}") from None
    for vdd in (1.08, 1.2, 1.32):
        lv = r.levels(vdd)
        if not (0 <= lv["low_max"] < lv["high_min"] <= vdd):
            raise RuleError(f"{path}: key levels: need 0 <= low_max < high_min <= vdd at vdd = {vdd}")
    phases = r.t.get("phases", {})
    if not isinstance(phases, dict):
        raise RuleError(f"{path}: key phases: not a table")
    for base, pins in phases.items():
        if not isinstance(pins, dict):
            raise RuleError(f"{path}: key phases.{base}: not a table")
        for pin, ph in pins.items():
            if ph not in ("PHI", "PHIB"):
                raise RuleError(f"{path}: key phases.{base}.{pin}: {ph!r} is not PHI or PHIB")
    for name, c in r["study_corners"].items():
        if not isinstance(c, dict) or sorted(c) != ["process", "temp", "vdd"]:
            raise RuleError(f"{path}: key study_corners.{name}: needs process, temp and vdd")
        _check(path, f"study_corners.{name}.process", c["process"], (str,))
        _check(path, f"study_corners.{name}.temp", c["temp"], (NUM, -55, 175))
        _check(path, f"study_corners.{name}.vdd", c["vdd"], (NUM, 0.5, 2.0))
    for name in r["shmoo.corners"]:
        if name not in r["study_corners"]:
            raise RuleError(f"{path}: key shmoo.corners: {name!r} is not in study_corners")
    for key in ("shmoo.vpc", "shmoo.f_mhz", "shmoo.search.wn", "shmoo.search.wp",
                "shmoo.search.wd_top", "shmoo.search.wd_bot", "shmoo.search.ln", "shmoo.search.lp",
                "shmoo.search.ld_top", "shmoo.search.ld_bot"):
        xs = r[key]
        if not xs or not all(isinstance(x, NUM) and not isinstance(x, bool) and x > 0
                             and math.isfinite(x) for x in xs):
            raise RuleError(f"{path}: key {key}: a non-empty list of positive numbers")
    lp = r["charz.load_pf"]
    if not (1 <= len(lp) <= 5 and all(isinstance(x, NUM) and x > 0 for x in lp)
            and all(b > a for a, b in zip(lp, lp[1:]))):
        raise RuleError(f"{path}: key charz.load_pf: 1 to 5 rising positive loads (pF)")
    if r["charz.slew_octaves"] + 1 > 5:
        raise RuleError(f"{path}: key charz.slew_octaves: at most 4 (5 slew points)")
    seq = r["latch.sequence"]
    if len(seq) < 2 or not all(isinstance(x, list) and len(x) == 2 and all(v in (0, 1) for v in x)
                               for x in seq):
        raise RuleError(f"{path}: key latch.sequence: a list of at least two [PHI, A] pairs of 0/1")
    if not any(x[0] == 1 for x in seq):
        raise RuleError(f"{path}: key latch.sequence: PHI is never high, nothing is judged")
    for c, v in r["latch.long_step_ns"].items():
        _check(path, f"latch.long_step_ns.{c}", v, (NUM, 1.0, 1e6))
    missing = [c for c in r["corners.signed"] if c not in r["latch.long_step_ns"]]
    if missing:
        raise RuleError(f"{path}: key latch.long_step_ns: no entry for signed corner {missing[0]}")
    race = [i for i in range(1, len(seq)) if seq[i][0] != seq[i - 1][0] and seq[i][1] != seq[i - 1][1]]
    if race:
        raise RuleError(f"{path}: key latch.sequence: step {race[0]} moves PHI and A together (a race "
                        "with the latch's hold time, not a test of the model)")
    if 2 ** r["shmoo.search_steps"] <= r["shmoo.ladder_per_octave"] * r["shmoo.ladder_octaves"] + 1:
        raise RuleError(f"{path}: key shmoo.search_steps: too few to decide on the ladder")
    if not math.isfinite(r["operating.f_op"]):
        raise RuleError(f"{path}: key operating.f_op: not finite")
    return r


def cell_args(args: list[str], rules: "Rules | None" = None) -> list[str]:
    """Command-line cell names; `--all` stands for every cell of the rule table
    (cells.logic + cells.physical), so no Makefile repeats the list."""
    if "--all" not in args:
        return list(args)
    r = rules or load()
    rest = [a for a in args if a != "--all"]
    return list(r["cells.logic"]) + list(r["cells.physical"]) + rest
