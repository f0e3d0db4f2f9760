"""Rule table loader."""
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
    """A rule table that can't be used, the message naming the file and the key."""


# Key: (type, low, high), bounds inclusive, None for no bound. The bounds are sanity and design
# limits, not the table's values.
NUMERIC = (int, float)
SCHEMA: dict[str, tuple] = {
    "kit.name": (str,),
    "kit.mfg_grid": (NUMERIC, 0.001, 0.01),
    "template.site": (str,),
    "template.site_width": (NUMERIC, 0.1, 2.0),
    "template.height": (NUMERIC, 1.0, 30.0),
    "template.height_pitch": (NUMERIC, 0.1, 2.0),
    "template.height_min": (NUMERIC, 1.0, 30.0),
    "template.edge_margin": (NUMERIC, 0.105, 1.0),      # half of Act.b 0.21
    "template.p_ring_top": (NUMERIC, 0.5, 30.0),
    "rails.supply.layer": (str,),
    "rails.supply.width": (NUMERIC, 0.16, 2.0),         # M1.a
    "rails.supply.vdd_net": (str,),
    "rails.supply.vss_net": (str,),
    "rails.clock.layer": (str,),
    "rails.clock.width": (NUMERIC, 0.48, 3.0),          # at least one Metal2 pitch
    "rails.clock.y_a": (NUMERIC, 0.0, 30.0),
    "rails.clock.keepout": (NUMERIC, 0.24, 3.0),        # M2 wide-metal spacing
    "rails.clock.net_a": (str,),
    "rails.clock.net_b": (str,),
    "ring.width": (NUMERIC, 0.30, 2.0),                 # Cnt.a + 2 Cnt.c
    "ring.cont_step": (NUMERIC, 0.34, 5.0),             # Cnt.a + Cnt.b
    "ring.contacts_min": (int, 1, 100),
    "ring.contact_gap_max": (NUMERIC, 0.34, 50.0),
    "ring.m1_island_min": (NUMERIC, 0.30, 5.0),
    "harden.s_qq": (NUMERIC, 0.21, 20.0),               # at least Act.b
    "harden.d_tap": (NUMERIC, 1.0, 100.0),
    "checks.rails_current_max_na": (NUMERIC, 0.0, 1000.0),
    "pins.layer": (str,),
    "pins.x_pitch": (NUMERIC, 0.1, 2.0),
    "pins.y_pitch": (NUMERIC, 0.1, 2.0),
    "pins.strip_width": (NUMERIC, 0.16, 1.0),           # M1.a
    "pins.use": (dict,),
    "pins.full_swing": (list,),
    "devices.nmos": (str,),
    "devices.pmos": (str,),
    "devices.capacitor": (str,),
    "devices.l": (NUMERIC, 0.13, 10.0),                 # Gat.a
    "cells.interface": (list,),
    "cells.level_pins": (list,),
    "cells.logic": (list,),
    "cells.physical": (list,),
    "cells.fill_sites": (dict,),
    "cells.tap_sites": (int, 1, 20),
    "variants.p0": (dict,),
    "variants.p1": (dict,),
    "operating.vpc": (NUMERIC, 0.5, 2.0),
    "operating.f_op": (NUMERIC, 0.001, 1000.0),
    "operating.provisional": (bool,),
    "levels.low_max": (str,),
    "levels.high_min": (str,),
    "sizes.isq_buf.wn": (NUMERIC, 0.15, 100.0),         # Act.a
    "sizes.isq_buf.wp": (NUMERIC, 0.15, 100.0),
    "sizes.isq_buf.wd_top": (NUMERIC, 0.15, 100.0),
    "sizes.isq_buf.wd_bot": (NUMERIC, 0.15, 100.0),
    "sizes.isq_buf.ln": (NUMERIC, 0.13, 10.0),          # Gat.a
    "sizes.isq_buf.lp": (NUMERIC, 0.13, 10.0),
    "sizes.isq_buf.ld_top": (NUMERIC, 0.13, 10.0),
    "sizes.isq_buf.ld_bot": (NUMERIC, 0.13, 10.0),
    "sizes.isq_buf.q_area": (NUMERIC, 0.0, 100.0),      # dpantenna on each of Q/QB (um2), 0 for none
    "sizes.isq_srff": (dict,),
    "sizes.isq_tff": (dict,),
    "sizes.isq_srff.out_top_w": (NUMERIC, 0.15, 100.0),  # Act.a
    "sizes.isq_srff.out_top_l": (NUMERIC, 0.13, 10.0),  # Gat.a
    "sizes.isq_srff.out_bottom_w": (NUMERIC, 0.15, 100.0),
    "sizes.isq_srff.out_bottom_l": (NUMERIC, 0.13, 10.0),
    "sizes.isq_srff.out_net_l": (NUMERIC, 0.13, 10.0),   # Gat.a
    "sizes.isq_srff.out_q_area": (NUMERIC, 0.0, 100.0),  # dpantenna on each of Q/QB (um2), 0 for none
    "sizes.isq_tff.out_top_w": (NUMERIC, 0.15, 100.0),  # Act.a
    "sizes.isq_tff.out_top_l": (NUMERIC, 0.13, 10.0),   # Gat.a
    "sizes.isq_tff.out_bottom_w": (NUMERIC, 0.15, 100.0),
    "sizes.isq_tff.out_bottom_l": (NUMERIC, 0.13, 10.0),
    "sizes.isq_tff.out_net_l": (NUMERIC, 0.13, 10.0),   # Gat.a
    "sizes.isq_tff.out_q_area": (NUMERIC, 0.0, 100.0),  # dpantenna on each of Q/QB (um2), 0 for none
    "corners.signed": (list,),
    "corners.next": (list,),
    "shmoo.vpc": (list,),
    "shmoo.f_mhz": (list,),
    "shmoo.corners": (list,),
    "shmoo.stages": (int, 2, 20),
    "shmoo.cycles": (int, 4, 100),
    "shmoo.judged": (int, 1, 50),
    "shmoo.load_ff": (NUMERIC, 0.0, 1000.0),
    "shmoo.steps_per_period": (int, 50, 10000),
    "shmoo.edge_at": (NUMERIC, 0.5, 1.0),               # inside stage 1's hold (PHI falling)
    "shmoo.edge_width": (NUMERIC, 0.001, 0.2),
    "shmoo.diff_min": (NUMERIC, 0.0, 1.0),
    "shmoo.margin": (NUMERIC, 1.0, 10.0),
    "shmoo.rch_rule": (NUMERIC, 0.0, 1.0),
    "shmoo.level_step": (NUMERIC, 0.001, 0.1),
    "shmoo.square_edge_ns": (NUMERIC, 0.01, 1000.0),
    "shmoo.ladder_lo_mhz": (NUMERIC, 0.001, 1000.0),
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
    "shmoo.search.q_area": (list,),
    "shmoo.search.area_step": (NUMERIC, 0.01, 10.0),
    "charz.slew_octaves": (int, 1, 8),
    "ci.budget_min": (NUMERIC, 1.0, 1000.0),
    "ci.cores": (int, 1, 64),
    "ci.share_charz_min": (NUMERIC, 0.1, 1000.0),
    "ci.planned_bases": (list,),
    "ci.planned_corners": (list,),
    "charz.load_pf": (list,),
    "charz.bisect_steps": (int, 4, 40),
    "charz.step_rounds": (int, 1, 20),
    "charz.step_tol": (NUMERIC, 0.001, 0.2),
    "charz.bisect_tol_ns": (NUMERIC, 0.001, 100.0),
    "charz.leakage_gmin": (NUMERIC, 1e-18, 1e-9),
    "latch.load_ff": (NUMERIC, 0.0, 1000.0),
    "latch.long_step_ns": (dict,),
    "hold.long_step_ns": (dict,),
    "hold.sequence": (list,),
    "latch.closure_rounds": (int, 0, 20),
    "latch.margin_min_mv": (NUMERIC, 0.0, 1000.0),
    "latch.judge_at": (NUMERIC, 0.5, 1.0),
    "latch.sequence": (list,),
    "shmoo.search.refine_factor": (NUMERIC, 1.01, 4.0),
    "shmoo.search.refine_rounds": (int, 0, 20),
    "shmoo.search.size_min": (NUMERIC, 0.15, 10.0),     # Act.a
    "shmoo.search.size_step": (NUMERIC, 0.005, 1.0),    # at least the manufacturing grid
    "shmoo.search.length_step": (NUMERIC, 0.005, 1.0),
    "shmoo.search.mismatch_seeds": (list,),
    "shmoo.search.mismatch_corner": (str,),
    "shmoo.check_tol_v": (NUMERIC, 0.0, 0.1),
    "shmoo.area_max_um2": (NUMERIC, 1.0, 10000.0),
    "study_corners": (dict,),
    "heldrun.pattern": (str,),
    "heldrun.stages": (int, 2, 20),
    "heldrun.wire_ff": (NUMERIC, 0.0, 1000.0),
    "heldrun.clock_ohm": (NUMERIC, 0.001, 1e4),
    "heldrun.input_ohm": (NUMERIC, 0.001, 1e7),
    "heldrun.edge_ns": (NUMERIC, 0.01, 1000.0),
    "heldrun.edge_at": (NUMERIC, 0.5, 1.0),             # inside the driven stage's hold (PHI falling)
    "heldrun.rst_at": (NUMERIC, 0.5, 1.0),              # from mid-hold to the trough that starts the cycle
    "heldrun.judge_before": (NUMERIC, 0.0, 0.5),        # inside the valid window
    "heldrun.samples": (int, 1, 1000),
    "heldrun.sequence_srff": (list,),
    "heldrun.sequence_rst": (list,),
    "heldrun.rst_sweep": (list,),
    "heldrun.rst_window": (list,),
    "heldrun.rst_edge_ns": (NUMERIC, 0.001, 1000.0),
    "seqform.rst_at": (NUMERIC, 0.5, 1.0),              # inside the master's hold (PHI falling)
    "seqform.latch_close": (NUMERIC, 0.0, 0.5),         # inside the master's evaluate window
    "seqform.judge_from": (int, 1, 50),                 # cycle 0 starts from the operating point
    "seqform.area_max_um2": (NUMERIC, 1.0, 10000.0),
    "seqform.area_diffusion": (NUMERIC, 0.0, 5.0),
    "seqform.area_cap_spread": (NUMERIC, 1.0, 10.0),
    "seqform.map_f_mhz": (list,),
    "seqform.map_vpc": (list,),
    "seqform.sequence_srff": (list,),
    "seqform.sequence_tff": (list,),
    "seqform.start": (dict,),
    "seqform.search.grid": (dict,),
    "seqform.search.refine_factor": (NUMERIC, 1.01, 4.0),
    "seqform.search.refine_rounds": (int, 0, 20),
    "seqform.search.size_min": (NUMERIC, 0.15, 10.0),   # Act.a
    "seqform.search.size_step": (NUMERIC, 0.005, 1.0),
    "seqform.search.length_step": (NUMERIC, 0.005, 1.0),
    "seqform.search.area_step": (NUMERIC, 0.01, 100.0),
}


def _get(tree: dict, dotted: str, path: Path):
    """Value of the dotted key in the parsed table."""
    node = tree
    for part in dotted.split("."):
        if not isinstance(node, dict) or part not in node:
            raise RuleError(f"{path}: missing key {dotted}")
        node = node[part]
    return node


def _check(path: Path, key: str, value, spec: tuple) -> None:
    """Refuses a value of the wrong type or outside the bounds of its spec."""

    # Type, bool apart from int
    expected = spec[0]
    if expected is bool:
        ok = isinstance(value, bool)
    elif expected is NUMERIC:
        ok = isinstance(value, NUMERIC) and not isinstance(value, bool)
    else:
        ok = isinstance(value, expected) and not (expected is int and isinstance(value, bool))
    if not ok:
        raise RuleError(f"{path}: key {key}: {value!r} is not of the expected type")

    # Bounds
    if len(spec) == 3:
        low, high = spec[1], spec[2]
        # Test 'not inside' rather than 'outside', so that NaN, which compares false with every
        # bound, fails too.
        if (low is not None and not value >= low) or (high is not None and not value <= high):
            raise RuleError(f"{path}: key {key}: {value} is outside [{low}, {high}]")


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


def _on_grid(x: float, grid: float) -> bool:
    return abs(x / grid - round(x / grid)) < 1e-6


@dataclass(frozen=True)
class Rules:
    """The checked rule table; r["a.b"] reads key a.b."""
    path: Path
    t: dict

    def __getitem__(self, dotted: str):
        return _get(self.t, dotted, self.path)

    # Derived values, computed here only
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
    """The rule table at path (default rules/isophase.toml), checked; every number is read here."""

    # Read and parse
    path = Path(path) if path else DEFAULT
    try:
        data = path.read_bytes()
    except OSError as e:
        raise RuleError(f"{path}: can't read the rule table: {e.strerror}") from None
    try:
        tree = tomllib.loads(data.decode("utf-8"))
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as e:
        raise RuleError(f"{path}: garbled rule table: {e}") from None

    # Types and bounds
    for key, spec in SCHEMA.items():
        _check(path, key, _get(tree, key, path), spec)
    r = Rules(path, tree)

    # Kit and template
    if r["kit.name"] != KIT:
        raise RuleError(f"{path}: key kit.name: {r['kit.name']!r} is not {KIT}")
    height, pitch = r["template.height"], r["template.height_pitch"]
    if not _on_grid(height, pitch):
        raise RuleError(f"{path}: key template.height: {height} is not a multiple of {pitch}")
    if height <= r["template.height_min"]:
        raise RuleError(f"{path}: key template.height: {height} is not above "
                        f"{r['template.height_min']}")

    # Manufacturing grid
    grid = r["kit.mfg_grid"]
    for key in ("template.site_width", "template.p_ring_top", "rails.clock.y_a", "rails.clock.width", "rails.supply.width",
                "ring.width", "harden.s_qq", "pins.strip_width"):
        if not _on_grid(r[key], grid):
            raise RuleError(f"{path}: key {key}: {r[key]} is off the {grid} um grid")

    # Clock rails between the supply rails
    width, keepout = r["rails.clock.width"], r["rails.clock.keepout"]
    if r.y_a + width / 2 + keepout > r.y_b - width / 2:
        raise RuleError(f"{path}: key rails.clock.y_a: rails A and B closer than the keep-out")
    if r.y_a - width / 2 - keepout < r["rails.supply.width"] / 2:
        raise RuleError(f"{path}: key rails.clock.y_a: rail A runs into the VSS rail")

    # Variants
    for v in ("p0", "p1"):
        mapping = r[f"variants.{v}"]
        if sorted(mapping) != ["PHI", "PHIB"] or sorted(map(str, mapping.values())) != ["A", "B"]:
            raise RuleError(f"{path}: key variants.{v}: must map PHI and PHIB to rails A and B")
    if r["variants.p0"] == r["variants.p1"]:
        raise RuleError(f"{path}: key variants.p1: equal to p0")

    # Levels, ordered at the nominal 1.2 V and 10 % either side
    for k in ("low_max", "high_min"):
        try:
            level(r[f"levels.{k}"], 1.0)
        except RuleError as e:
            raise RuleError(f"{path}: key levels.{k}: {e}") from None
    for vdd in (1.08, 1.2, 1.32):
        levels = r.levels(vdd)
        if not (0 <= levels["low_max"] < levels["high_min"] <= vdd):
            raise RuleError(f"{path}: key levels: need 0 <= low_max < high_min <= vdd at vdd = {vdd}")

    # Phases
    phases = r.t.get("phases", {})
    if not isinstance(phases, dict):
        raise RuleError(f"{path}: key phases: not a table")
    for base, pins in phases.items():
        if not isinstance(pins, dict):
            raise RuleError(f"{path}: key phases.{base}: not a table")
        for pin, ph in pins.items():
            if ph not in ("PHI", "PHIB"):
                raise RuleError(f"{path}: key phases.{base}.{pin}: {ph!r} is not PHI or PHIB")

    # Pin phases and device roles of each logic cell, against its schematic
    for cell in r["cells.logic"]:
        _check_cell(path, r, cell)

    # Study corners
    for name, c in r["study_corners"].items():
        if not isinstance(c, dict) or sorted(c) != ["process", "temp", "vdd"]:
            raise RuleError(f"{path}: key study_corners.{name}: needs process, temp and vdd")
        _check(path, f"study_corners.{name}.process", c["process"], (str,))
        _check(path, f"study_corners.{name}.temp", c["temp"], (NUMERIC, -55, 175))
        _check(path, f"study_corners.{name}.vdd", c["vdd"], (NUMERIC, 0.5, 2.0))
    for name in r["shmoo.corners"]:
        if name not in r["study_corners"]:
            raise RuleError(f"{path}: key shmoo.corners: {name!r} is not in study_corners")

    # Shmoo axes and search lists
    for key in ("shmoo.vpc", "shmoo.f_mhz", "shmoo.search.wn", "shmoo.search.wp",
                "shmoo.search.wd_top", "shmoo.search.wd_bot", "shmoo.search.ln", "shmoo.search.lp",
                "shmoo.search.ld_top", "shmoo.search.ld_bot"):
        xs = r[key]
        if not xs or not all(isinstance(x, NUMERIC) and not isinstance(x, bool) and x > 0
                             and math.isfinite(x) for x in xs):
            raise RuleError(f"{path}: key {key}: a non-empty list of positive numbers")
    xs = r["shmoo.search.q_area"]
    if not xs or not all(isinstance(x, NUMERIC) and not isinstance(x, bool) and x >= 0
                         and math.isfinite(x) for x in xs):
        raise RuleError(f"{path}: key shmoo.search.q_area: a non-empty list of numbers, 0 or more")
    seeds = r["shmoo.search.mismatch_seeds"]
    if not seeds or not all(isinstance(s, int) and not isinstance(s, bool) and s > 0 for s in seeds) \
            or len(set(seeds)) != len(seeds):
        raise RuleError(f"{path}: key shmoo.search.mismatch_seeds: a non-empty list of distinct positive whole numbers")
    if r["shmoo.search.mismatch_corner"] not in r["study_corners"]:
        raise RuleError(f"{path}: key shmoo.search.mismatch_corner: "
                        f"{r['shmoo.search.mismatch_corner']!r} is not in study_corners")

    # Sequential-cell study axes and sequences
    for key in ("seqform.map_f_mhz", "seqform.map_vpc"):
        xs = r[key]
        if not xs or not all(isinstance(x, NUMERIC) and not isinstance(x, bool) and x > 0
                             and math.isfinite(x) for x in xs):
            raise RuleError(f"{path}: key {key}: a non-empty list of positive numbers")
    for cell, width in (("srff", 3), ("tff", 2)):
        seq = r[f"seqform.sequence_{cell}"]
        if len(seq) <= r["seqform.judge_from"] or not all(
                isinstance(x, list) and len(x) == width and all(v in (0, 1) for v in x) for x in seq):
            raise RuleError(f"{path}: key seqform.sequence_{cell}: rows of {width} values of 0/1, "
                            "more than seqform.judge_from of them")

    # Held-run bench
    bits = r["heldrun.pattern"]
    if len(bits) < 2 or set(bits) - {"0", "1"}:
        raise RuleError(f"{path}: key heldrun.pattern: a string of at least two bits 0/1")
    for key in ("heldrun.sequence_srff", "heldrun.sequence_rst"):
        seq = r[key]
        if not seq or not all(isinstance(x, list) and len(x) == 3 and all(v in (0, 1) for v in x) for x in seq):
            raise RuleError(f"{path}: key {key}: rows of three values 0/1 [RST, S, R]")
        if seq[0][0] != 1:
            raise RuleError(f"{path}: key {key}: the first cycle must reset")
    shares = r["heldrun.rst_sweep"]
    if (not shares or not all(isinstance(x, (int, float)) and not isinstance(x, bool) and 0.5 <= x <= 1.0
                              for x in shares) or len(set(shares)) != len(shares)):
        raise RuleError(f"{path}: key heldrun.rst_sweep: distinct shares of the period from 0.5 to 1 (the master's hold)")
    w = r["heldrun.rst_window"]
    if (len(w) != 2 or not all(isinstance(x, (int, float)) and not isinstance(x, bool) for x in w)
            or not 1.0 <= w[0] < w[1] <= 1.5):
        raise RuleError(f"{path}: key heldrun.rst_window: a first and a last share from 1 to 1.5 (the master's "
                        f"evaluate window), in order")
    half_edge = r["heldrun.edge_ns"] * 1e-3 * r["operating.f_op"] / 2      # share of the period
    if not (0.5 <= r["heldrun.edge_at"] - half_edge and r["heldrun.edge_at"] + half_edge <= 1.0):
        raise RuleError(f"{path}: key heldrun.edge_at: the input edge leaves the driven stage's hold")

    # Characterisation loads and slews
    loads = r["charz.load_pf"]
    if not (1 <= len(loads) <= 5 and all(isinstance(x, NUMERIC) and x > 0 for x in loads)
            and all(b > a for a, b in zip(loads, loads[1:]))):
        raise RuleError(f"{path}: key charz.load_pf: 1 to 5 rising positive loads (pF)")
    if r["charz.slew_octaves"] + 1 > 5:
        raise RuleError(f"{path}: key charz.slew_octaves: at most 4 (5 slew points)")

    # Latch bench
    sequence = r["latch.sequence"]
    if len(sequence) < 2 or not all(isinstance(x, list) and len(x) == 2 and all(v in (0, 1) for v in x)
                                    for x in sequence):
        raise RuleError(f"{path}: key latch.sequence: a list of at least two [PHI, A] pairs of 0/1")
    if not any(x[0] == 1 for x in sequence):
        raise RuleError(f"{path}: key latch.sequence: PHI is never high, nothing is judged")
    for key in ("latch.long_step_ns", "hold.long_step_ns"):
        for c, v in r[key].items():
            _check(path, f"{key}.{c}", v, (NUMERIC, 1.0, 1e6))
        missing = [c for c in r["corners.signed"] if c not in r[key]]
        if missing:
            raise RuleError(f"{path}: key {key}: no entry for signed corner {missing[0]}")
    race = [i for i in range(1, len(sequence))
            if sequence[i][0] != sequence[i - 1][0] and sequence[i][1] != sequence[i - 1][1]]
    if race:
        raise RuleError(f"{path}: key latch.sequence: step {race[0]} moves PHI and A together (a race "
                        "with the latch's hold time, not a test of the model)")

    # Check that bisection can tell the ladder's frequencies apart
    if 2 ** r["shmoo.search_steps"] <= r["shmoo.ladder_per_octave"] * r["shmoo.ladder_octaves"] + 1:
        raise RuleError(f"{path}: key shmoo.search_steps: too few to decide on the ladder")
    if not math.isfinite(r["operating.f_op"]):
        raise RuleError(f"{path}: key operating.f_op: not finite")
    return r


CLOCK_PINS = ("PHI", "PHIB")


def schematic(cell: str) -> tuple[list[str], dict[str, list[str]]]:
    """(ports, {instance: nets and model}) of cells/CELL.spice, continuation lines joined."""
    path = ROOT / "cells" / f"{cell}.spice"
    try:
        text = path.read_text()
    except OSError as e:
        raise RuleError(f"{path}: can't read the schematic: {e.strerror}") from None
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, devices = None, {}
    for line in lines:
        tok = line.split()
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == cell:
            ports = [x for x in tok[2:] if "=" not in x]
        elif tok[0][0] in "xX" and ports is not None:
            devices[tok[0]] = [x for x in tok[1:] if "=" not in x]
    if ports is None:
        raise RuleError(f"{path}: no .subckt {cell}")
    return ports, devices


def _check_cell(path: Path, r: "Rules", cell: str) -> None:
    """Refuses a logic cell whose data pins lack a phase, or whose roles name devices that its
    schematic lacks or wires otherwise."""
    base = cell.rsplit("_", 1)[0]
    ports, devices = schematic(cell)
    exempt = set(CLOCK_PINS) | {r["rails.supply.vdd_net"], r["rails.supply.vss_net"]} | set(r["cells.level_pins"])
    phases = r.t.get("phases", {}).get(base)
    if phases is None:
        raise RuleError(f"{path}: key phases.{base}: missing for {cell}")
    for pin in ports:
        if pin not in exempt and pin not in phases:
            raise RuleError(f"{path}: key phases.{base}: pin {pin} of {cell} has no phase")
    for pin in phases:
        if pin not in ports:
            raise RuleError(f"{path}: key phases.{base}.{pin}: {cell} has no pin {pin}")

    # Roles: latch gates on a power-clock pin, capacitors from their node to the well
    roles = r.t.get("roles", {}).get(base)
    if not isinstance(roles, dict) or sorted(roles) != ["capacitors", "latch"]:
        raise RuleError(f"{path}: key roles.{base}: needs the tables latch and capacitors")
    for kind in ("latch", "capacitors"):
        if not isinstance(roles[kind], dict):
            raise RuleError(f"{path}: key roles.{base}.{kind}: not a table")
    for dev, pin in roles["latch"].items():
        nets = devices.get(dev)
        if pin not in CLOCK_PINS:
            raise RuleError(f"{path}: key roles.{base}.latch.{dev}: {pin!r} is not PHI or PHIB")
        if nets is None or len(nets) != 5 or nets[4] not in (r["devices.nmos"], r["devices.pmos"]):
            raise RuleError(f"{path}: key roles.{base}.latch.{dev}: no MOS {dev} in {cell}")
        if nets[1] != pin:
            raise RuleError(f"{path}: key roles.{base}.latch.{dev}: its gate is on {nets[1]} in {cell}, not {pin}")
    for dev, node in roles["capacitors"].items():
        nets = devices.get(dev)
        if nets is None or len(nets) != 3:
            raise RuleError(f"{path}: key roles.{base}.capacitors.{dev}: no two-terminal {dev} in {cell}")
        if nets[0] != node:
            raise RuleError(f"{path}: key roles.{base}.capacitors.{dev}: it joins {nets[0]} in {cell}, not {node}")


def cell_args(args: list[str], rules: "Rules | None" = None) -> list[str]:
    """Cell names of the command line, `--all` standing for cells.logic and cells.physical."""
    if "--all" not in args:
        return list(args)
    r = rules or load()
    rest = [a for a in args if a != "--all"]
    return list(r["cells.logic"]) + list(r["cells.physical"]) + rest
