"""Sequential-cell study report."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from isophase.gds import write_atomic
from isophase.rules import ROOT, load
from isophase.studies import seqform
from isophase.studies.shmoo import StudyError, read_csv
from isophase.studies.shmoo_report import _run_of

OUT = ROOT / "reports"
CELL_NAMES = {"srff": "SR", "tff": "T"}
SHORT = {"typ_1p20V_25C": "tt 25 C", "slow_1p08V_125C": "ss 125 C"}


class ReportError(Exception):
    """A run file that the report cannot use."""


def _rows(path: Path, failed_ok: bool = False) -> tuple[list[dict], str]:
    """Rows of a study CSV and its run line; a missing run line is an error, and so is a failed run
    unless failed_ok (the search, which lists a sizing whose run failed and never ranks it)."""
    try:
        rows = read_csv(path)
        run = _run_of(path)
    except StudyError as e:
        raise ReportError(str(e)) from None
    for r in rows:
        if r.get("error") and not failed_ok:
            raise ReportError(f"{path}: a run failed: {r['error']}")
    return rows, run


def kit_area(cell: str) -> float:
    """Area of a kit cell (um2) from the kit's LEF."""
    from isophase import kit
    from isophase.report import KIT_LEF, ReportError as LefError, lef_size
    path = kit.pdk_root() / KIT_LEF
    try:
        w, h = lef_size(path.read_text(), cell, f"$PDK_ROOT/ihp-sg13g2/{KIT_LEF.as_posix()}")
    except (OSError, LefError) as e:
        raise ReportError(f"{path}: {e}") from None
    return w * h


def _mv(x) -> str:
    return "" if x in (None, "") else f"{float(x):.0f}"


def _mark(r: dict) -> str:
    """A run's margin in mV, with 'miss' where it is outside the levels."""
    m = float(r["margin_mv"])
    return f"{m:.0f}" if int(r["pass"]) else f"miss {m:.0f}"


def forms_table(rows: list[dict], rules, label: str, drivers: str = "full") -> list[str]:
    """Least margin (mV) of every form and cell at both corners, f_op and margin x f_op (f_op only
    for the runs with the drivers at the levels)."""
    f_op = rules["operating.f_op"]
    fs = [f_op] if drivers == "levels" else [f_op, round(rules["shmoo.margin"] * f_op, 6)]
    corners = rules["corners.signed"]
    head = ["form", "cell"] + [f"{SHORT.get(c, c)}, {f:g} MHz" for c in corners for f in fs]
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    pick = [r for r in rows if r.get("sizing") == label and r.get("drivers", "full") == drivers]
    for form in seqform.FORMS:
        for cell in seqform.CELLS:
            cells = []
            for c in corners:
                for f in fs:
                    hit = [r for r in pick if r["form"] == form and r["cell"] == cell and r["corner"] == c
                           and abs(float(r["f_mhz"]) - f) < 1e-9]
                    cells.append(_mark(hit[0]) if hit else "not run")
            if any(x != "not run" for x in cells):
                out.append(f"| {form} | {CELL_NAMES[cell]} | " + " | ".join(cells) + " |")
    return out


def search_table(rows: list[dict], top: int) -> list[str]:
    """The search's best rows by its rank."""
    ok = sorted((r for r in rows if seqform.rankable(_numbers(r))), key=lambda r: seqform.rank(_numbers(r)),
                reverse=True)[:top]
    keys = [k for k in rows[0] if k.endswith("_mv") and k != "margin_mv"]
    head = ["form", "order", "net_w/l", "pair_w/l", "top_w/l", "bottom_w/l", "latch_w", "m_area",
            "g_area", "out_net_w", "out_pair_w/l", "area um2"] + [k[:-3].replace("_", " ") for k in keys] + ["least mV"]
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for r in ok:
        g = lambda k: f"{float(r[k]):g}"
        out.append("| " + " | ".join([
            r["form"], r["order"], f"{g('net_w')}/{g('net_l')}", f"{g('pair_w')}/{g('pair_l')}", f"{g('top_w')}/{g('top_l')}",
            f"{g('bottom_w')}/{g('bottom_l')}", g("latch_w") if r["form"] == "latch" else "",
            g("m_area"), g("g_area") if r["form"] == "latch" else "", g("out_net_w"),
            f"{g('out_pair_w')}/{g('out_pair_l')}", f"{float(r['area_um2']):.0f}"]
            + [_mv(r.get(k)) for k in keys] + [_mv(r["margin_mv"])]) + " |")
    return out


def _numbers(r: dict) -> dict:
    """A search row with its numbers as floats where they are numbers."""
    out = dict(r)
    for k in ("margin_mv", "area_um2") + seqform.SIZE_KEYS:
        if out.get(k) not in (None, ""):
            out[k] = float(out[k])
    if out.get("wrong_cycles") not in (None, ""):
        out["wrong_cycles"] = int(float(out["wrong_cycles"]))
    for k in ("note", "error"):
        if not out.get(k):
            out.pop(k, None)
    if out.get("margin_mv") in (None, ""):
        out.pop("margin_mv", None)
    return out


def converged_line(rules, rows: list[dict]) -> str:
    """Whether every neighbour of the best sizing was run and none ranks above it."""
    b = seqform.best(rows)
    seen = {}
    for r in rows:
        seen[seqform.row_sizing(r)] = r
    missing = [n for n in seqform.neighbours(rules, seqform.row_sizing(b)) if n not in seen]
    if missing:
        return (f"The search stopped at its round limit: {len(missing)} neighbours of the best sizing "
                "were not run, so a better sizing may lie next to it.")
    failed = [n for n in seqform.neighbours(rules, seqform.row_sizing(b)) if seen[n].get("error")]
    if failed:
        return (f"The search stopped with every neighbour of the best sizing run and none ranked above it, "
                f"but {len(failed)} of them could not be judged (an ngspice run stopped), so one of those "
                "may be better.")
    return "The search converged: every neighbour of the best sizing was run, and none ranks above it."


def map_tables(rows: list[dict], rules) -> list[str]:
    """Margin against f at each corner's vdd and against Vpc at f_op, per cell and corner."""
    f_op = rules["operating.f_op"]
    out = []
    corners = rules["corners.signed"]
    vdd = {c: v.vdd for c, v in seqform.spice.corners(rules).items()}
    fs = sorted({float(r["f_mhz"]) for r in rows if abs(float(r["vpc_v"]) - vdd[r["corner"]]) < 1e-9})
    vs = sorted({float(r["vpc_v"]) for r in rows if abs(float(r["f_mhz"]) - f_op) < 1e-9})
    for axis, values, title in (("f", fs, "f (MHz) at the corner's vdd"), ("vpc", vs, f"Vpc (V) at f_op = {f_op:g} MHz")):
        head = [title] + [f"{CELL_NAMES[c]} {SHORT.get(k, k)}" for c in seqform.CELLS for k in corners]
        out += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
        for x in values:
            cells = []
            for cell in seqform.CELLS:
                for k in corners:
                    hit = [r for r in rows if r["cell"] == cell and r["corner"] == k and (
                        abs(float(r["f_mhz"]) - x) < 1e-9 and abs(float(r["vpc_v"]) - vdd[k]) < 1e-9 if axis == "f"
                        else abs(float(r["vpc_v"]) - x) < 1e-9 and abs(float(r["f_mhz"]) - f_op) < 1e-9)]
                    cells.append(_mark(hit[0]) if hit else "")
            out.append(f"| {x:g} | " + " | ".join(cells) + " |")
        out.append("")
    return out


def _ranges(points: list[tuple[float, int]]) -> str:
    """Runs of passing values of a sorted axis as 'a-b' spans, or 'nowhere'."""
    spans, cur = [], []
    for x, ok in points:
        if ok:
            cur.append(x)
        elif cur:
            spans.append(cur)
            cur = []
    if cur:
        spans.append(cur)
    if not spans:
        return "nowhere"
    return ", ".join(f"{c[0]:g}" if len(c) == 1 else f"{c[0]:g}-{c[-1]:g}" for c in spans)


def map_summary(rows: list[dict], rules) -> str:
    """Where each cell passes at each corner: f at the corner's vdd, Vpc at f_op."""
    f_op = rules["operating.f_op"]
    vdd = {c: v.vdd for c, v in seqform.spice.corners(rules).items()}
    out = []
    for cell in seqform.CELLS:
        for k in rules["corners.signed"]:
            mine = [r for r in rows if r["cell"] == cell and r["corner"] == k]
            fs = sorted((float(r["f_mhz"]), int(r["pass"])) for r in mine if abs(float(r["vpc_v"]) - vdd[k]) < 1e-9)
            vs = sorted((float(r["vpc_v"]), int(r["pass"])) for r in mine if abs(float(r["f_mhz"]) - f_op) < 1e-9)
            out.append(f"the {CELL_NAMES[cell]} flip-flop at {SHORT.get(k, k)} at {_ranges(fs)} MHz and at "
                       f"Vpc {_ranges(vs)} V")
    return "; ".join(out)


def plot(rows: list[dict], rules, path: Path):
    """Least margin against f and against Vpc, one line per cell and corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f_op = rules["operating.f_op"]
    vdd = {c: v.vdd for c, v in seqform.spice.corners(rules).items()}
    fig, axes = plt.subplots(1, 2, figsize=(10, 4))
    for cell in seqform.CELLS:
        for k in rules["corners.signed"]:
            style = "-" if cell == "srff" else "--"
            mine = [r for r in rows if r["cell"] == cell and r["corner"] == k]
            fr = sorted((float(r["f_mhz"]), float(r["margin_mv"])) for r in mine
                        if abs(float(r["vpc_v"]) - vdd[k]) < 1e-9)
            vr = sorted((float(r["vpc_v"]), float(r["margin_mv"])) for r in mine
                        if abs(float(r["f_mhz"]) - f_op) < 1e-9)
            label = f"{CELL_NAMES[cell]} {SHORT.get(k, k)}"
            axes[0].plot([x for x, _ in fr], [y for _, y in fr], style, marker="o", label=label)
            axes[1].plot([x for x, _ in vr], [y for _, y in vr], style, marker="o", label=label)
    for ax, xl in ((axes[0], "power-clock frequency (MHz), Vpc = corner vdd"), (axes[1], f"Vpc (V), f = {f_op:g} MHz")):
        ax.axhline(0, color="k", lw=0.8)
        ax.set_xlabel(xl)
        ax.set_ylabel("least margin to the levels (mV)")
        ax.grid(True, alpha=0.3)
    axes[0].set_xscale("log")
    ticks = sorted({float(r["f_mhz"]) for r in rows if abs(float(r["vpc_v"]) - vdd[r["corner"]]) < 1e-9})
    axes[0].set_xticks(ticks[::2])
    axes[0].set_xticklabels([f"{x:g}" for x in ticks[::2]])
    axes[0].minorticks_off()
    axes[0].axvline(f_op, color="grey", ls=":")
    axes[1].legend(fontsize=8)
    fig.suptitle("Sequential-cell study: chosen sizing on the form bench (below 0: a miss)")
    fig.tight_layout()
    tmp = path.with_suffix(".tmp.png")
    fig.savefig(tmp, dpi=90)
    plt.close(fig)
    tmp.replace(path)


def misses(forms: list[dict], maps: list[dict], rules) -> list[dict]:
    """Each signed-corner run of a chosen sizing in its own form that misses the levels, with the
    map's nearest working point of the same cell and corner (f first, then Vpc)."""
    out = []
    for cell in seqform.CELLS:
        sz = seqform.chosen_sizing(rules, cell)
        for r in forms:
            if (r.get("sizing") != "chosen" or r["cell"] != cell or r["form"] != sz.form
                    or r.get("drivers", "full") != "full" or int(r["pass"])):
                continue
            good = [m for m in maps if m["cell"] == cell and m["corner"] == r["corner"] and int(m["pass"])]
            near = min(good, key=lambda m: (abs(float(m["f_mhz"]) - float(r["f_mhz"])) / float(r["f_mhz"])
                                            + abs(float(m["vpc_v"]) - float(r["vpc_v"])) / float(r["vpc_v"])),
                       default=None)
            out.append({"cell": cell, "corner": r["corner"], "f_mhz": float(r["f_mhz"]),
                        "margin_mv": float(r["margin_mv"]), "why": r["why"],
                        "near": (f"{float(near['f_mhz']):g} MHz at Vpc {float(near['vpc_v']):g} V, "
                                 f"margin {float(near['margin_mv']):.0f} mV") if near else "none on the map"})
    return out


def _sizes_line(sz: seqform.Sizing) -> str:
    d = sz.as_dict()
    return (f"{sz.form} form, {sz.order.replace('_', ' ')} stacks; master networks {d['net_w']:g}/{d['net_l']:g} um, "
            f"pair {d['pair_w']:g}/{d['pair_l']:g} um, charging diodes {d['top_w']:g}/{d['top_l']:g} um, "
            f"recovering diodes {d['bottom_w']:g}/{d['bottom_l']:g} um"
            + (f", latch devices {d['latch_w']:g} um" if sz.form == "latch" else "")
            + f"; {d['m_area']:g} um2 on each of M/MB"
            + (f" and {d['g_area']:g} um2 on each of G/GB" if sz.form == "latch" else "")
            + f"; output stage networks {d['out_net_w']:g} um, pair {d['out_pair_w']:g}/{d['out_pair_l']:g} um (w/l)")


def drawn_table(rows: list[dict], rules) -> list[str]:
    """Margin (mV) of the drawn SR flip-flop from its schematic and its extracted netlist, each
    variant, at both signed corners, f_op and margin x f_op."""
    corners = rules["corners.signed"]
    fs = sorted({float(r["f_mhz"]) for r in rows})
    head = "| netlist | " + " | ".join(f"{SHORT.get(c, c)}, {f:g} MHz" for f in fs for c in corners) + " |"
    out = [head, "|---|" + "---:|" * (len(fs) * len(corners))]
    for name in sorted({r["netlist"] for r in rows}, key=lambda n: (n.split()[1] != "schematic", n)):
        cells = []
        for f in fs:
            for c in corners:
                hit = [r for r in rows if r["netlist"] == name and r["corner"] == c and abs(float(r["f_mhz"]) - f) < 1e-9]
                cells.append(_mark(hit[0]) if hit else "not run")
        out.append(f"| {name} | " + " | ".join(cells) + " |")
    return out


def document(rules, forms, forms_run, search, search_run, maps, map_run, drawn=None, drawn_run="") -> str:
    """The report's text."""
    f_op = rules["operating.f_op"]
    f_hi = round(rules["shmoo.margin"] * f_op, 6)
    chosen = {c: seqform.chosen_sizing(rules, c) for c in seqform.CELLS}
    sz = chosen["srff"]
    area = seqform.area_estimate(rules, sz)
    search_n = [_numbers(r) for r in search]
    over = [r for r in search_n if r.get("note")]
    failed = [r for r in search_n if r.get("error")]
    ranked = [r for r in search_n if seqform.rankable(r)]
    passing = [r for r in ranked if r["margin_mv"] >= 0]
    miss = misses(forms, maps, rules)

    def least(cell, corner, f, form=None, label="chosen", drivers="full"):
        hit = [r for r in forms if r.get("sizing") == label and r["cell"] == cell and r["corner"] == corner
               and abs(float(r["f_mhz"]) - f) < 1e-9 and r["form"] == (form or chosen[cell].form)
               and r.get("drivers", "full") == drivers]
        return _mark(hit[0]) if hit else "not run"

    out = ["# Sequential-cell form and sizing study", "",
           "This study picks the form and the sizes of the SR flip-flop (isq_srff, Q+ = !RST & (S | (!R & Q)), "
           "set wins) and the T flip-flop (isq_tff, Q+ = !RST & (T ^ Q)) on schematics, before either is drawn. "
           "You rerun it with `make studies`. CI reruns the chosen sizing of both cells at tt and f_op and compares "
           "it with reports/seqform_forms.csv (`make seqform-check`), so a stale report fails.", "",
           "## Circuits", "",
           "Both cells have a master stage on PHI and an output stage on PHIB that drives Q/QB "
           "(benches/seqform_cells.spice). They come in two forms.", "",
           "| form | the master's state devices read | latch |", "|---|---|---|",
           "| latch | G/GB | transmission gates (sg13_lv_nmos gate PHIB, sg13_lv_pmos gate PHI) load G/GB from Q/QB "
           "around the PHI trough, while the output stage drives Q/QB, and isolate them before the master evaluates |",
           "| plain | Q/QB | none |", "",
           "A node that must hold may carry a junction capacitor to its well (the kit's dpantenna, p+ diffusion in "
           "the NWell). The networks come in two stack orders: data low puts S, R and T, which change during the "
           "master's hold, nearest the recovering diode; data high puts them nearest M/MB. R in the SR "
           "flip-flop's M network sits beside GB in both orders, since it is in parallel with it.", "",
           "## Bench", "",
           f"Each run takes one cell through the rule table's sequence ({len(rules['seqform.sequence_srff'])} cycles "
           "for the SR flip-flop: set, hold, reset, hold, S and R together, reset while set, two-cycle reset, "
           f"release with S; {len(rules['seqform.sequence_tff'])} cycles for the T flip-flop: reset, six cycles "
           "of T = 1, holds, reset while set, release). S, R and T come from isq_buf_p1 stages whose own inputs "
           "step full swing late in their hold. RST/RSTB is a full-swing pair that steps in the middle of the "
           "master's hold. Q/QB carry "
           f"{rules['shmoo.load_ff']:g} fF each and an isq_buf_p0 stage with {rules['shmoo.load_ff']:g} fF on each "
           "of its rails. The power clock is the half-cosine at Vpc = the corner's vdd.", "",
           "Every cycle from the second is judged against the next-state function. Q/QB must stay inside the "
           "levels over the hold window (from the PHI trough after the output stage evaluates to the end of the "
           "sampling stage's evaluation), and the state pair (G/GB, or Q/QB in the plain form) must be inside "
           f"them {rules['seqform.latch_close']:g} of a period after the trough, when PHI is at Vpc/2 and the latch devices are at or below threshold. The "
           "margin of a run is the least distance inside the levels over all judged cycles and both pairs; a "
           "negative margin is a miss.", "",
           "Every device is simulated with the finger count that the isq_srff recipe (cells/isq_srff.recipe.py) "
           "draws at the sizing, since a 0.95 um finger behaves unlike a 4.75 um device, and a sizing that the "
           "recipe cannot draw is listed and never run.", "",
           "The SR flip-flop is also run on the held-clock bench (isophase.studies.hold, the bench of design "
           "review R1 that signoff runs on the drawn cell): PHI and PHIB held a step each at signoff's step "
           "lengths while S/SB and R/RB step exactly at the levels and RST/RSTB full swing, Q/QB judged against "
           "the flip-flop model. The form bench drives the flip-flop from buffers, whose outputs sit well "
           "outside the levels; this bench shows whether the master still decides from inputs at the levels, "
           "as signoff's checks drive them.", "",
           "## Results in short", "",
           f"- Chosen sizing (rule table sizes.isq_srff and sizes.isq_tff, the search's best): {_sizes_line(sz)}. "
           f"Estimated area {area:.0f} um2, against {seqform.buffer_area():.0f} um2 for the drawn isq_buf and "
           f"{kit_area('sg13g2_dfrbp_1'):.1f} um2 for sg13g2_dfrbp_1 (the kit's LEF).",
           f"- Least margin of the chosen sizing in its own form at f_op = {f_op:g} MHz: "
           + ", ".join(f"{CELL_NAMES[c]} {least(c, k, f_op)} mV at {SHORT.get(k, k)}" for c in seqform.CELLS
                       for k in rules["corners.signed"])
           + f"; at {f_hi:g} MHz: "
           + ", ".join(f"{CELL_NAMES[c]} {least(c, k, f_hi)} mV at {SHORT.get(k, k)}" for c in seqform.CELLS
                       for k in rules["corners.signed"]) + ".",
           "- On the map the chosen sizing passes " + map_summary(maps, rules) + ".",
           f"- The search listed {len(search_n)} sizings; {len(passing)} pass every run at f_op, {len(over)} "
           f"were not run (over the area bound of {rules['seqform.area_max_um2']:g} um2, or not drawable by the "
           f"isq_srff recipe), and {len(failed)} could not be judged because an ngspice run of theirs stopped"
           + (f" (first: {failed[0]['error'].split(': ', 1)[-1][-80:]})" if failed else "") + ".",
           f"- {len(miss)} runs of the chosen sizing miss at a signed corner; each stands as a pending row.", ""]

    # forms
    out += ["## Forms", "",
            "Least margin in mV of each form with the chosen sizes (the plain form drops the latch and the G/GB "
            "capacitors):", ""]
    out += forms_table(forms, rules, "chosen") + [""]
    out += [f"The same at the search's starting point (rule table seqform.start: {_sizes_line(seqform.start_sizing(rules))}):", ""]
    out += forms_table(forms, rules, "start") + [""]
    out += ["With the drivers' own inputs exactly at the levels instead of full swing, chosen sizing:", ""]
    out += forms_table(forms, rules, "chosen", "levels") + [""]
    lv = [r for r in forms if r.get("drivers") == "levels"]
    fl = [r for r in forms if r.get("sizing") == "chosen" and r.get("drivers", "full") == "full"]
    if lv and fl:
        out += [f"A driver whose input sits at the levels gives the flip-flop a least 1 of "
                f"{min(float(r['input1_min_v']) for r in lv):.3f} V and a greatest 0 of "
                f"{max(float(r['input0_max_v']) for r in lv):.3f} V while the master decides (from PHI at "
                f"Vpc/2 to the end of its evaluation); from full swing "
                f"{min(float(r['input1_min_v']) for r in fl):.3f} V and {max(float(r['input0_max_v']) for r in fl):.3f} V. "
                "An isq_buf stage driven exactly at the levels does not flip after a held 0 of several cycles at "
                "tt and f_op; the buffer's level bench toggles every cycle and does not see this. It stands as a "
                "pending row of the levels.", ""]

    # search
    out += ["## Sizing search", "",
            "The search runs the form bench of both cells at both signed corners at f_op and the SR flip-flop's "
            "held-clock bench at both signed corners for each sizing, and ranks by the least margin of the six "
            "runs; among sizings that miss, fewer cycles (and held-clock judged values) outside the levels rank "
            "higher. It starts with a coarse grid over the rule table's seqform.search.grid around the starting "
            "point, then moves one size at a time by the search's factor from the best sizing until no neighbour "
            "is better. The area estimate scales the drawn isq_buf's area per device footprint; a sizing over the "
            f"bound ({rules['seqform.area_max_um2']:g} um2) is listed in reports/seqform_search.csv and never run.", "",
            "The grid comes from a first search with a narrower grid and 8 rounds, run on an uncommitted tree and "
            "not kept, which ended, still improving, at 69 mV and 413 um2 with the plain form, 1 um networks and "
            "54 um2 on M/MB; the grid spans that point and the rounds were doubled. Later searches simulated "
            "one finger a device (the search committed at 699b4a8: 89 mV) and then the template's finger counts "
            "(runs at e90e23e and 0d508e6: 64 and 42 mV); each chose a sizing that does not decide from inputs at "
            "the levels on the held-clock bench, which signoff's logic and arcs checks and the characteriser "
            "need. The starting point is the first sizing that passed that bench at both corners in scans around "
            "them (rule table seqform.start). A search with the held-clock bench at 78b5e55 chose 1.4 um output "
            "networks, which the mended isq_srff recipe refuses, so it ran again at 7bd64b5. Its held-clock runs "
            "held the clock 1000 ns a step at most (the buffer's latch bench steps of the time); the flip-flop's "
            "own signoff step at ss 125 C is longer (rule table hold.long_step_ns). The search ran with the "
            "output stage and the isq_buf drivers of its time: 0.2 um recovering diodes in the output stage, no "
            "capacitor on Q/QB, and the buffer of 4 um networks without capacitors. The forms, the map and the "
            "drawn cell's runs below use the present ones (the out_* keys of the rule table's sizes.isq_srff and "
            "sizes.isq_buf).", "",
            converged_line(rules, search_n), "",
            "Best rows (margins in mV; widths and lengths in um, capacitor areas in um2):", ""]
    out += search_table(search, 10) + [""]

    # map
    out += ["## Map", "",
            "The chosen sizing of each cell over f at the corner's vdd and over Vpc at f_op (VDD = max(vdd, Vpc), "
            "levels at Vpc). Least margin in mV:", "", "![map](seqform_map.png)", ""]
    out += map_tables(maps, rules)

    # drawn cell
    if drawn:
        out += ["## The drawn cell", "",
                "The form bench again with the library cell isq_srff in place of the study's form: its schematic "
                "(cells/isq_srff_p0.spice and its _p1 copy, at the chosen sizes) and the netlist that `signoff extract` writes from "
                "its layout, each variant (`python -m isophase.studies.seqform drawn`). Least margin in mV:", ""]
        out += drawn_table(drawn, rules) + [""]

    # misses
    out += ["## Misses at the signed corners", ""]
    if miss:
        out += ["| cell | corner | f (MHz) | margin (mV) | first miss | nearest working point on the map |",
                "|---|---|---|---|---|---|"]
        out += [f"| {CELL_NAMES[m['cell']]} | {m['corner']} | {m['f_mhz']:g} | {m['margin_mv']:.0f} | {m['why']} | {m['near']} |"
                for m in miss]
    else:
        out += ["None: the chosen sizing passes both cells at both signed corners at f_op and at the margin frequency."]
    out += ["", "## Runs", "", "| file | run |", "|---|---|",
            f"| reports/seqform_search.csv | {search_run} |",
            f"| reports/seqform_forms.csv | {forms_run} |",
            f"| reports/seqform_map.csv | {map_run} |"]
    if drawn:
        out.append(f"| reports/seqform_drawn.csv | {drawn_run} |")
    return "\n".join(out + [""])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m isophase.studies.seqform_report",
                                 description="Writes reports/seqform.md and seqform_map.png from the study's CSV files")
    ap.parse_args(argv)
    rules = load()
    try:
        forms, forms_run = _rows(seqform.FORMS_CSV)
        search, search_run = _rows(seqform.SEARCH_CSV, failed_ok=True)
        maps, map_run = _rows(seqform.MAP_CSV)
        drawn, drawn_run = _rows(seqform.DRAWN_CSV)
        stale = seqform.stale_choice(rules, search)
        if stale:
            raise ReportError(stale)
        text = document(rules, forms, forms_run, search, search_run, maps, map_run, drawn, drawn_run)
    except (ReportError, seqform.StudyError) as e:
        print(f"seqform_report: {e}", file=sys.stderr)
        return 1
    plot(maps, rules, OUT / "seqform_map.png")
    write_atomic(OUT / "seqform.md", text)
    print("seqform_report: wrote reports/seqform.md and seqform_map.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
