"""Shmoo report writer."""
from __future__ import annotations

import itertools
import os
import re
import sys
from datetime import datetime, timezone
from pathlib import Path

from isophase.gds import write_atomic
from isophase.rules import ROOT, load
from isophase.studies.shmoo import KEYS, RUNS, SIGNED, StudyError, _key, choose_f_op, rank, read_csv, read_sizes
from isophase.studies.shmoo import tag as size_tag

OUT = ROOT / "reports"

# pre-study at schematic level, before any layout: its sizing and its results
PRESTUDY_SIZES = {"wn": 4.0, "wp": 0.5, "wd_top": 4.0, "wd_bot": 8.0}
PRESTUDY = """\
| Vpc (Vpp) | f | corner | chain cascades (5 stages) |
|---|---|---|---|
| 1.2 | 40 MHz, 10 MHz, 5 MHz | tt 27 C | no sizing of 54 tried (wn 0.5-8 um, wp 0.3-4 um, wd 1-16 um) |
| 1.2 | 2 MHz | tt 27 C | no (4 of 5 stages at best) |
| 1.2 | 1 MHz | tt 27 C, ss 125 C 1.08 V, ff -40 C 1.32 V, fs | yes for wn/wp/wd = 4/0.5/4 um; diff swing 0.62-0.75 V |
| 1.2 | 1 MHz | ss -40 C 1.08 V | no |
| 1.4, 1.6 | 40 MHz | tt 27 C | no |
| 1.8 | 40 MHz | tt 27 C | yes (wn >= 2 wp) |
| 1.2 | 2 MHz / 3-5 MHz | tt 27 C, top and bottom diode widths apart | yes for 6 of 54 (best 4/0.5/4/8 um) / none |"""


def _run_of(path: Path) -> str:
    """The '# run:' line of a run file, from its leading comments."""
    for line in path.read_text().splitlines():
        if line.startswith("# run: "):
            return line[len("# run: "):]
        if not line.startswith("#"):
            break
    raise StudyError(f"{path}: no '# run:' line")


def _mark(r: dict) -> str:
    """A grid row's mark: P passes, c cascades outside the levels, else the stages that pass."""
    if "error" in r and r["error"]:
        raise StudyError(f"grid row {r.get('corner')} {r.get('vpc_v')} V {r.get('f_mhz')} MHz has an error: {r['error']}")
    if r["pass"] == "1":
        return "P"
    if r["cascade"] == "1":
        return "c"
    return r["depth"]


def shmoo_table(rows: list[dict], rules) -> list[str]:
    """A row for each corner and Vpc, a column for each frequency; each point exactly once."""
    out = []
    fs = [float(f) for f in rules["shmoo.f_mhz"]]
    head = "| corner | Vpc (V) | VDD (V) | " + " | ".join(f"{f:g} MHz" for f in fs) + " |"
    out += [head, "|" + "---|" * (3 + len(fs))]
    for c in rules["shmoo.corners"]:
        for v in rules["shmoo.vpc"]:
            cells, vdd = [], ""
            for f in fs:
                m = [r for r in rows if r["corner"] == c and float(r["vpc_v"]) == v and float(r["f_mhz"]) == f]
                if len(m) != 1:
                    raise StudyError(f"grid: {len(m)} rows for {c} {v} V {f} MHz")
                cells.append(_mark(m[0]))
                vdd = m[0]["vdd_v"]
            out.append(f"| {c} | {v:g} | {vdd} | " + " | ".join(cells) + " |")
    return out


def plot(rows: list[dict], rules, path: Path):
    """The shmoo as a PNG, a panel for each corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fs = [float(f) for f in rules["shmoo.f_mhz"]]
    vs = [float(v) for v in rules["shmoo.vpc"]]
    corners = list(rules["shmoo.corners"])
    fig, axes = plt.subplots(1, len(corners), figsize=(4 * len(corners), 3.6), sharey=True)
    colour = {"P": "#3a9d3a", "c": "#e0c040"}
    for ax, c in zip(axes, corners):
        for i, f in enumerate(fs):
            for j, v in enumerate(vs):
                m = [r for r in rows if r["corner"] == c and float(r["vpc_v"]) == v and float(r["f_mhz"]) == f][0]
                k = _mark(m)
                ax.add_patch(plt.Rectangle((i - 0.45, j - 0.45), 0.9, 0.9, color=colour.get(k, "#c84040")))
                ax.text(i, j, k, ha="center", va="center", fontsize=8)
        ax.set_xlim(-0.5, len(fs) - 0.5)
        ax.set_ylim(-0.5, len(vs) - 0.5)
        ax.set_xticks(range(len(fs)), [f"{f:g}" for f in fs])
        ax.set_yticks(range(len(vs)), [f"{v:g}" for v in vs])
        ax.set_xlabel("f (MHz)")
        ax.set_title(c, fontsize=9)

    # labels and an atomic write
    axes[0].set_ylabel("Vpc (V)")
    fig.suptitle("isq_buf chain, extracted: P pass (levels), c cascades outside levels, n stages that pass", fontsize=9)
    fig.tight_layout()
    tmp = path.with_suffix(".tmp.png")
    fig.savefig(tmp, dpi=110)
    plt.close(fig)
    os.replace(tmp, path)


def _figure(x, fmt="{:g}"):
    """x as a number in fmt; text as it is, and '-' for nothing."""
    try:
        return fmt.format(float(x))
    except (TypeError, ValueError):
        return str(x) if x not in (None, "") else "-"


def rch_rows(rows: list[dict], rules) -> list[str]:
    """R_CH C_L / (T/2) rows of the signed corners at 40 MHz, 100 MHz and f_op, with the chain's status."""
    f_op = float(rules["operating.f_op"])
    vmax = max(float(v) for v in rules["shmoo.vpc"])
    out = ["| corner | Vpc (V) | f (MHz) | chain | R_CH up (kohm) | R_CH down (kohm) | R_MP (kohm) | R_MN (kohm) | C_L (fF) | R_CH C_L / (T/2) |",
           "|---|---:|---:|---|---:|---:|---:|---:|---:|---:|"]
    for c in SIGNED:
        for r in rows:
            if r["corner"] != c:
                continue

            # take Vpc = VDD at 1.2 or 1.08 V, and the highest Vpc; these two numbers are the signed
            # corners' vdd written out, so they do not follow the rule table
            v, f = float(r["vpc_v"]), float(r["f_mhz"])
            if not ((v == float(r["vdd_v"]) and v in (1.2, 1.08) or v == vmax) and f in (40.0, 100.0, f_op)):
                continue
            st = {"P": "pass", "c": "cascades, outside levels"}.get(_mark(r), f"{_mark(r)} of 5 stages")
            if r.get("rch_cl_t2", "") == "":
                out.append(f"| {c} | {v:g} | {f:g} | {st} | no crossing in stage 3: not measured | | | | | |")
            else:
                out.append(f"| {c} | {v:g} | {f:g} | {st} | {_figure(r['rch_up_kohm'])} | {_figure(r['rch_dn_kohm'])} | "
                           f"{_figure(r['rch_mp_kohm'])} | {_figure(r['rch_mn_kohm'])} | {_figure(r['cl_ff'])} | "
                           f"{_figure(r['rch_cl_t2'], '{:.3f}')} |")
    return out


def summary(grid: list[dict], rules, pre: list[dict], chosen: list[dict]) -> list[str]:
    """Computed sentences, each naming the rows it comes from."""
    out = ["| question | answer (from the rows of this report) |", "|---|---|"]
    vdd_of = {c: float(rules[f"study_corners.{c}.vdd"]) for c in rules["shmoo.corners"]}

    def at(c, v, f):
        m = [r for r in grid if r["corner"] == c and float(r["vpc_v"]) == v and float(r["f_mhz"]) == f]
        return _mark(m[0]) if m else "-"

    # 40 and 100 MHz, at each corner's vdd and at the highest Vpc
    word = {"P": "passes", "c": "cascades outside the levels"}
    for f in (40.0, 100.0):
        parts = []
        for c in rules["shmoo.corners"]:
            k = at(c, vdd_of[c], f)
            parts.append(f"{c} at {vdd_of[c]:g} Vpp: {word.get(k, f'fails ({k} of 5 stages)')}")
        vmax = max(float(v) for v in rules["shmoo.vpc"])
        at_vmax = [f"{c}: {word.get(at(c, vmax, f), 'fails')}" for c in rules["shmoo.corners"]]
        out.append(f"| {f:g} MHz | {'; '.join(parts)}. At {vmax:g} Vpp: {'; '.join(at_vmax)} |")

    # cold slow corner
    c = "slow_1p08V_m40C"
    if c in rules["shmoo.corners"]:
        ok = [(float(r["vpc_v"]), float(r["f_mhz"]), _mark(r)) for r in grid if r["corner"] == c and _mark(r) in ("P", "c")]
        txt = ("no point of the grid cascades" if not ok else
               "cascades only at " + ", ".join(f"{v:g} Vpp {f:g} MHz" for v, f, k in sorted(ok)) +
               ("; none passes with the levels" if all(k == "c" for _, _, k in ok) else ""))
        out.append(f"| {c} (not signed off) | {txt} |")

    # thesis's R_CH rule at f_op
    f_op = float(rules["operating.f_op"])
    ratio_rows = [r for r in grid if float(r["f_mhz"]) == f_op and r.get("rch_cl_t2", "") not in ("",)]
    if ratio_rows:
        out.append("| thesis's R_CH C_L < 0.1 T/2 at f_op | " + "; ".join(
            f"{r['corner']}: {float(r['rch_cl_t2']):.2f}" for r in ratio_rows) +
            f" while the chain passes: the rule is not met where the cell works, so it is no sizing target here |")

    # chosen sizing against the pre-study's
    if pre and chosen:
        p, q = pre[0], chosen[0]
        out.append(f"| resized against the pre-study's 4/0.5/4/8 um | least f_max {p['fmax_least']} -> {q['fmax_least']} MHz, "
                   f"area {p['area_um2']} -> {q['area_um2']} um2 (search rows) |")
    return out


def chosen_note(ok: list[dict], chosen: list[dict], rules) -> list[str]:
    """Where the rule table's sizing stands in the search's rank order, and what each sizing ranked
    above it would make of f_op."""
    if not chosen:
        return ["The rule table's sizing is not among the search's sizings."]
    key = _key(chosen[0])
    at = next((i for i, r in enumerate(ok) if _key(r) == key), None)
    if at is None:
        return ["The rule table's sizing has no f_max in the search."]
    if at == 0:
        return ["The rule table's sizing is the search's best."]
    above, faster = [], True
    f_op = float(rules["operating.f_op"])
    for r in ok[:at]:
        f = choose_f_op({c: float(r[f"fmax_{c}"]) for c in SIGNED}, rules["shmoo.margin"])
        faster &= int(r.get("latch_pass", 0)) == 1 and str(r.get("heldrun_pass")) == "1" and f > f_op
        above.append(f"{size_tag(r)} (least f_max {r['fmax_least']} MHz, f_op {f:g} MHz)")
    if not faster:
        return [f"The rule table's sizing is the search's number {at + 1}; ranked above it: {'; '.join(above)}. "
                "The comment on [sizes.isq_buf] in the rule table gives why these are not taken."]
    return [f"The rule table's sizing is the search's number {at + 1}. Each sizing ranked above it passes the same "
            f"benches with a greater f_max, which would raise f_op from {f_op:g} MHz: {'; '.join(above)}. At such an "
            "f_op isq_srff no longer passes its form bench (reports/seqform.md, the map), so the sizing with "
            f"the best rank at f_op {f_op:g} MHz is kept."]


def _envelope() -> str:
    """The held envelope that the confirm run's first line names, as shares of vdd."""
    first = (RUNS / "confirm.csv").read_text().splitlines()[0]
    m = re.search(r"held envelope ([0-9.]+)/([0-9.]+) x vdd", first)
    if not m:
        raise StudyError(f"{RUNS / 'confirm.csv'}: no held envelope in its first line")
    return f"0 at most {m.group(1)} vdd, 1 at least {m.group(2)} vdd"


def main(argv=None) -> int:
    rules = load()

    # read the runs; a missing or garbled one stops the report before anything is written
    try:
        grid = read_csv(RUNS / "grid.csv")
        confirm_rows = read_csv(RUNS / "confirm.csv")
        search_rows = read_csv(RUNS / "search.csv")
        for r in grid:
            _mark(r)
        table = shmoo_table(grid, rules)
        run = f"report {datetime.now(timezone.utc):%Y-%m-%d %H:%M} UTC; " + "; ".join(
            f"{n} {_run_of(RUNS / f)}" for n, f in (("search", "search.csv"), ("confirm", "confirm.csv"), ("grid", "grid.csv")))
    except StudyError as e:
        print(f"shmoo_report: ERROR: {e}", file=sys.stderr)
        return 1

    # rows by kind
    sizes = read_sizes(rules)
    tag = size_tag(sizes)
    lo, hi = rules["levels.low_max"], rules["levels.high_min"]
    f_op = float(rules["operating.f_op"])
    ok = [r for r in search_rows if r.get("fmax_least", "") not in ("",) and not r.get("error")]
    ok.sort(key=rank, reverse=True)
    chosen = [r for r in search_rows if all(abs(float(r[k]) - sizes[k]) < 1e-6 for k in sizes)]
    pre = [r for r in search_rows if all(abs(float(r[k]) - v) < 1e-6 for k, v in PRESTUDY_SIZES.items())]
    probes = [r for r in confirm_rows if r.get("fmax_probe") == "1"]
    chain = [r for r in confirm_rows if r.get("bench") == "chain"]
    level_rows = [r for r in confirm_rows if r.get("bench") == "levels"]
    compare_rows = [r for r in confirm_rows if r.get("bench", "").startswith("fmax_")]
    head = (RUNS / "confirm.csv").read_text().splitlines()[0]

    # bench and pass mark
    lines = [
        "Generated by `python -m isophase.studies.shmoo_report` from the runs of `make studies`; do not edit.",
        f"Runs (`make studies`): {run}.",
        f"Confirm: {head.lstrip('# ')}.",
        "",
        "# Shmoo and sizing of isq_buf",
        "",
        "Bench: benches/shmoo_chain.sp, a chain of five isq_buf stages (_p0, _p1 alternating), "
        f"{rules['shmoo.load_ff']:g} fF on every rail, dual-rail input toggling every cycle (full swing 0/Vpc unless "
        "stated), PHI = Vpc/2 (1 - cos 2 pi f t), PHIB = Vpc - PHI, VDD = max(corner vdd, Vpc), "
        f"{rules['shmoo.cycles']} cycles, the last {rules['shmoo.judged']} hold windows of every stage judged "
        "(isophase.studies.shmoo.judge). A stage *cascades* when Q - QB at the end of each hold window has the bit's "
        f"sign and at least {rules['shmoo.diff_min']:g} Vpc; it *passes* when besides Q and QB stay inside the rule "
        f"table's levels (`{lo}`, `{hi}`, vdd := Vpc) over the whole hold window.",
        "",
        "*Level closure* at a corner and frequency (isophase.studies.shmoo.closure_probe): "
        "the chain cascades; its held envelope (greatest held 0, least held 1 over all judged "
        "windows) separates; and the *level bench*, the same chain with stage 1 driven exactly at that envelope "
        "(the worse polarity each way, the state flipping every cycle), still cascades. f_max is the highest rung "
        f"of a 2^(1/{rules['shmoo.ladder_per_octave']}) ladder from {rules['shmoo.ladder_lo_mhz']:g} MHz with closure, "
        "by bisection, at Vpc = the corner's vdd.",
        "",
        "## Operating point written into the rule table",
        "",
        "| figure | value | run |",
        "|---|---|---|",
        f"| sizes wn/wp/wd_top/wd_bot L ln/lp/ld_top/ld_bot (um) C q_area (um2) | {tag} (area {chosen[0]['area_um2'] if chosen else '-'} um2) | sizing search on extracted cells, then `shmoo confirm` (below) |",
    ]

    # operating point
    for c in SIGNED:
        fm = [r for r in probes if r["corner"] == c and r.get("bench") == "probe_levels" and r["cascade"] == "1"]
        best = max((float(r["f_mhz"]) for r in fm), default=0.0)
        n = len({r["f_mhz"] for r in probes if r["corner"] == c})
        lines.append(f"| f_max {c} (level closure) | {best:g} MHz | `shmoo confirm` on build/extracted, {n} rungs tried |")
    lines += [f"| f_op | {f_op:g} MHz | least f_max / {rules['shmoo.margin']:g}, two digits down |",
              f"| levels | highest 0 `{lo}`, lowest 1 `{hi}` | `shmoo confirm`: {_envelope()} over the chain at f_op and "
              f"{rules['shmoo.margin']:g} f_op at both signed corners, rounded outward to {rules['shmoo.level_step']:g} vdd; "
              f"then widened until the latch bench's held values lie {rules['latch.margin_min_mv']:g} mV inside them (its lines in the confirm run) |"]

    # runs behind the levels
    lines += ["", "The runs behind the levels: the chain (full-swing input) and the level bench (stage 1 driven exactly "
              "at the levels). *cascade* is the level bench's mark; *pass* adds the levels to every stage's output.", "",
              "| bench | corner | Vpc (V) | f (MHz) | cascade | pass | stages | least held 1 (V) | greatest held 0 (V) | least Q - QB (V) |",
              "|---|---|---:|---:|---|---|---:|---:|---:|---:|"]
    for r in chain + level_rows:
        lines.append(f"| {r['bench']} | {r['corner']} | {_figure(r['vpc_v'])} | {_figure(r['f_mhz'])} | {r['cascade']} | {r['pass']} | {r['depth']} | "
                     f"{_figure(r['held1_min_v'], '{:.3f}')} | {_figure(r['held0_max_v'], '{:.3f}')} | {_figure(r['diff_min_v'], '{:.3f}')} |")

    # latch bench
    latch_rows = [r for r in confirm_rows if r.get("bench") == "latch"]
    lines += ["", "The latch bench at the written levels (isophase.studies.latch): PHI and PHIB held "
              "a step each, A/AB at the levels, `latch.sequence` once with steps of half a period at f_op and once "
              "with the corner's `latch.long_step_ns`; Q and QB judged against the latch model at 0.9 of every step "
              "and at its end. Margin: the least distance of a judged value inside its level.", "",
              "| cell | corner | pass | margin (mV) | least at |", "|---|---|---|---:|---|"]
    for r in latch_rows:
        lines.append(f"| {r['cells']} | {r['corner']} | {r['pass']} | {r.get('latch_margin_mv', '')} | {r.get('why') or r.get('error', '')} |")

    # summary and shmoo
    lines += ["", "## Results in short", ""] + summary(grid, rules, pre, chosen) + [""]
    lines += ["", "## Shmoo on the extracted cells", "",
              "P: passes with the levels; c: cascades through all five stages with the right sign, but a held "
              "value leaves the levels; a number: the stages that pass from the input on (0: stage 1 fails). "
              "Every point is a run; none is skipped. Plot: reports/shmoo.png; data: reports/shmoo.csv.", ""]
    lines += table

    # R_CH
    lines += ["", "## R_CH C_L / (T/2) (thesis, section 3.3: below 0.1)", "",
              "R_CH measured in the run at stage 3's evaluate crossing (Q = QB), V over I through 0 V probes in series "
              "with the pair device MP of the rising output and the network device MN of the falling output: "
              "up = (V(PHI) - V(rising)) / I(MP), down = (V(falling) - V(PHIB)) / I(MN), the whole conducting path "
              "with its diode device; R_MP and R_MN the single devices. C_L = extracted capacitance on the rising "
              "output (build/extracted) + the load; device capacitances not included. The ratio takes the larger path.", ""]
    lines += rch_rows(grid, rules)

    # sizing search
    held = [r for r in search_rows if str(r.get("heldrun_pass", "")) in ("0", "1")]
    space = rules["shmoo.search"]
    grid_keys = {_key(dict(zip(KEYS, v))) for v in itertools.product(*(space[k] for k in KEYS))}
    off_grid = sum(1 for r in search_rows if _key(r) not in grid_keys)
    lines += ["", "## Sizing search (extracted cells, Vpc = corner vdd)", "",
              "Each sizing drawn by the recipe and extracted by `signoff extract` in a scratch project "
              "(isophase.studies.shmoo.extract_sizing); f_max by level closure. "
              f"Grid of [shmoo.search], then {rules['shmoo.search.refine_rounds']} rounds of refinement by x or / "
              f"{rules['shmoo.search.refine_factor']:g} around the best"
              + (f", and {off_grid} rows off that grid, resumed (--resume) from an earlier run of the search "
                 "(the rule table's comment on [shmoo.search] names its grid); " if off_grid else "; ") +
              f"area bound {rules['shmoo.area_max_um2']:g} um2 (recipe width x height). Gate lengths and the dpantenna "
              "on each output (q_area) are dimensions of the search. A sizing first runs the latch bench (both "
              "variants, both signed corners, at the rule table's levels of the time of the run); one whose least "
              f"margin is at least {rules['latch.margin_min_mv']:g} mV then runs the held-run chains (benches heldrun_light "
              "and heldrun_heavy, both signed corners, isophase.studies.shmoo.held_runs; the followers are the "
              "flip-flops of build/extracted and the heavy wires come from the committed Liberty's pin capacitances), "
              f"then the light chains at {rules['shmoo.search.mismatch_corner']} in the mismatch samples of the kit's models "
              f"with seeds {', '.join(str(s) for s in rules['shmoo.search.mismatch_seeds'])} (signoff's mismatch rows take "
              "other seeds), and only one without a wrong decision in any of these runs gets an f_max. Rank: passes both, then least f_max of the two "
              f"signed corners, then the greater, then the smaller area, then the smaller sizes. {len(search_rows)} sizings: "
              f"{len(ok)} with an f_max, {len(held)} through the held-run chains, "
              f"{sum(1 for r in search_rows if str(r.get('note', '')).startswith('area'))} over the area bound, "
              f"{sum(1 for r in search_rows if str(r.get('note', '')).startswith('not drawable'))} not drawable, "
              f"{sum(1 for r in search_rows if r.get('error'))} whose runs failed (listed with the error); "
              "reports/shmoo_search.csv has every one. In rank order:", "",
              "| wn | wp | wd_top | wd_bot | ln | lp | ld_top | ld_bot | q_area (um2) | area (um2) | latch margin (mV) | "
              "held-run wrong | held-run margin (mV) | mismatch samples wrong | mismatch margin (mV) | f_max tt (MHz) | "
              "f_max ss 125 C (MHz) | least |",
              "|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for r in ok[:16]:
        lines.append(f"| {r['wn']} | {r['wp']} | {r['wd_top']} | {r['wd_bot']} | {r.get('ln', '')} | {r.get('lp', '')} | "
                     f"{r.get('ld_top', '')} | {r.get('ld_bot', '')} | {r.get('q_area', '')} | {r['area_um2']} | "
                     f"{r.get('latch_margin_mv', '')} | {r.get('heldrun_wrong', '')} | {r.get('heldrun_margin_mv', '')} | "
                     f"{r.get('mismatch_fails', '')} | {r.get('mismatch_margin_mv', '')} | "
                     f"{r.get('fmax_typ_1p20V_25C', '')} | {r.get('fmax_slow_1p08V_125C', '')} | {r['fmax_least']} |")
    lines += [""] + chosen_note(ok, chosen, rules)

    # schematic against extracted
    lines += ["", "## Schematic against extracted (chosen sizing)", "",
              "The same sizing as the schematic netlist (cells/isq_buf_p0.spice with the recipe's finger counts; "
              "the kit model's own diffusion estimate, no wiring) and as build/extracted:", "",
              "| corner | f_max closure, schematic | f_max closure, extracted | f_max cascade only, schematic | f_max cascade only, extracted |",
              "|---|---:|---:|---:|---:|"]
    for c in SIGNED:
        def fmax_of(cells, kind):
            m = [r for r in compare_rows if r["corner"] == c and r["cells"] == cells and r["bench"] == "fmax_" + kind]
            return (m[0].get("fmax_mhz") or m[0].get("error", "-")) if m else "-"
        lines.append(f"| {c} | {fmax_of('schematic', 'closure')} | {fmax_of('extracted', 'closure')} | "
                     f"{fmax_of('schematic', 'cascade')} | {fmax_of('extracted', 'cascade')} |")
    lines += ["", "## Pre-study (schematic level, before any layout)", "", PRESTUDY, ""]
    text = "\n".join(lines) + "\n"

    # write the plot, the copies of the runs and the report
    try:
        plot(grid, rules, OUT / "shmoo.png")
    except StudyError as e:
        print(f"shmoo_report: ERROR: {e}", file=sys.stderr)
        return 1
    for src, dst in (("grid.csv", "shmoo.csv"), ("confirm.csv", "shmoo_confirm.csv"), ("search.csv", "shmoo_search.csv")):
        write_atomic(OUT / dst, (RUNS / src).read_text())
    write_atomic(OUT / "shmoo.md", text)
    print("shmoo_report: wrote reports/shmoo.md, shmoo.csv, shmoo_confirm.csv, shmoo_search.csv, shmoo.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
