"""Runner of the own rule deck."""
from __future__ import annotations

import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from isophase.kit import LAYERS
from isophase.rules import ROOT, Rules, cell_args, load

DECK = ROOT / "rules" / "isophase.lydrc"
TIMEOUT_S = 600          # a hung KLayout is a failed run, never a pass
USAGE = "usage: python -m isophase.deck [--rules TABLE] [-v] CELL... | --all"

# Kit layers and the kit's junction capacitor. isophase.kit lists the layers that the project draws
# on, and the diode marker that the deck finds a capacitor by comes only from the kit's dpantenna
# PCell, so it is added here.

# Rule names that the deck's report may carry
RULES = ("template.boundary", "rails.supply", "rails.clock", "rails.clock.keepout", "variants",
         "ring.closed", "ring.contacts_min", "ring.contact_gap_max", "harden.s_qq",
         "cells.supply_use", "match", "roles.latch", "roles.capacitors")


class DeckError(Exception):
    """The deck could not judge a cell: the message says why. Never a pass."""


@dataclass(frozen=True)
class Violation:
    cell: str
    rule: str
    x: float
    y: float
    message: str

    def __str__(self) -> str:
        return f"deck: {self.cell} {self.rule} at ({self.x:.3f}, {self.y:.3f}) um: {self.message}"


@dataclass
class Result:
    cell: str
    violations: list
    info: list


def kind(cell: str, r: Rules) -> str:
    """The cell's kind from the rule table; interface cells are listed by base or full name."""
    base = cell.rsplit("_", 1)[0]
    if cell in r["cells.interface"] or base in r["cells.interface"]:
        return "interface"
    if cell in r["cells.logic"]:
        return "logic"
    if cell in r["cells.physical"]:
        return "physical"
    raise DeckError(f"{cell}: in no cell list of the rule table (cells.logic, cells.physical, cells.interface)")


def variant(cell: str, k: str) -> str:
    if k == "physical":
        return "none"
    v = cell.rsplit("_", 1)[-1]
    if v not in ("p0", "p1"):
        raise DeckError(f"{cell}: a {k} cell's name must end in _p0 or _p1")
    return v


def roles(cell: str, r: Rules, k: str) -> tuple[str, dict, dict]:
    """(table key, latch, capacitors) of the cell's device roles. A logic cell must have them, other
    cells have none unless listed."""
    base = cell if k == "physical" else cell.rsplit("_", 1)[0]
    key = f"roles.{base}"
    entry = r.t.get("roles", {}).get(base)
    if entry is None:
        if k == "logic":
            raise DeckError(f"{cell}: no {key} in the rule table (a logic cell lists its latch devices and capacitors)")
        return key, {}, {}

    # Check names, since the deck reads them as NAME:VALUE lists
    if not isinstance(entry, dict) or not all(isinstance(entry.get(table), dict) for table in ("latch", "capacitors")):
        raise DeckError(f"{cell}: {key} needs the tables latch and capacitors")
    word = re.compile(r"^[A-Za-z0-9_]+$")
    for table in ("latch", "capacitors"):
        for name, value in entry[table].items():
            if not (isinstance(value, str) and word.match(name) and word.match(value)):
                raise DeckError(f"{cell}: {key}.{table}.{name} = {value!r} is not a name")
    for name, pin in entry["latch"].items():
        if pin not in ("PHI", "PHIB"):
            raise DeckError(f"{cell}: {key}.latch.{name} = {pin!r} is not PHI or PHIB")
    return key, entry["latch"], entry["capacitors"]


def _pairs(d: dict) -> str:
    return ",".join(f"{a}:{b}" for a, b in d.items()) or "none"


def rd_vars(cell: str, r: Rules, gds: Path, schematic: Path, report: Path, k: str | None = None) -> dict:
    """The deck's -rd variables, numbers from the rule table and layers from the kit; k defaults to kind()."""
    k = k or kind(cell, r)
    v = variant(cell, k)

    # Take p0's rail pins for a physical cell: the deck checks no rail label on it
    rail_pin = {rail: pin for pin, rail in r[f"variants.{'p0' if v == 'none' else v}"].items()}
    key, latch, capacitors = roles(cell, r, k)
    return {
        "input": str(gds), "top_cell": cell, "report": str(report), "schematic": str(schematic),
        "kind": k, "variant": v,
        "layers": ",".join(f"{name}:{l}/{d}" for name, (l, d) in LAYERS.items()),
        "height": r.height, "site_width": r.site_width,
        "supply_width": r["rails.supply.width"], "clock_width": r["rails.clock.width"],
        "y_a": r.y_a, "keepout": r["rails.clock.keepout"],
        "ring_width": r["ring.width"], "contacts_min": r["ring.contacts_min"],
        "contact_gap_max": r["ring.contact_gap_max"], "s_qq": r["harden.s_qq"],
        "vdd": r["rails.supply.vdd_net"], "vss": r["rails.supply.vss_net"],
        "rail_a_pin": rail_pin["A"], "rail_b_pin": rail_pin["B"], "pin_phi": "PHI", "pin_phib": "PHIB",
        "nmos": r["devices.nmos"], "pmos": r["devices.pmos"], "capacitor": r["devices.capacitor"],
        "roles": key, "latch": _pairs(latch), "capacitors": _pairs(capacitors),
    }


def parse(text: str, cell: str) -> Result:
    """Reads the deck's report, which must close with 'end<TAB>N', N its count of violation lines."""
    violations, info, end = [], [], None
    for i, line in enumerate(text.splitlines(), 1):
        if end is not None:
            raise DeckError(f"{cell}: deck report line {i} after its closing line: {line!r}")
        fields = line.split("\t")
        if fields[0] == "info" and len(fields) == 2:
            info.append(fields[1])
        elif fields[0] == "end" and len(fields) == 2 and fields[1].isdigit():
            end = int(fields[1])
        elif fields[0] in RULES and len(fields) == 4:
            try:
                x, y = float(fields[1]), float(fields[2])
            except ValueError:
                raise DeckError(f"{cell}: deck report line {i} unreadable: {line!r}") from None
            violations.append(Violation(cell, fields[0], x, y, fields[3]))
        else:
            raise DeckError(f"{cell}: deck report line {i} unreadable: {line!r}")
    if end is None:
        raise DeckError(f"{cell}: deck report has no closing line (the deck did not finish)")
    if end != len(violations):
        raise DeckError(f"{cell}: deck report closes with {end} violations but holds {len(violations)}")
    return Result(cell, violations, info)


def run(cell: str, r: Rules | None = None, gds: Path | None = None, schematic: Path | None = None,
        deck: Path = DECK, k: str | None = None) -> Result:
    """Runs the deck on one cell, by default build/gds/CELL.gds against cells/CELL.spice.

    k is the cell's kind, from the rule table unless given (drawn test cases name theirs).
    """
    # Inputs
    r = r or load()
    gds = Path(gds) if gds else ROOT / "build" / "gds" / f"{cell}.gds"
    schematic = Path(schematic) if schematic else ROOT / "cells" / f"{cell}.spice"
    if not gds.is_file():
        raise DeckError(f"{cell}: layout {gds} missing")
    if not schematic.is_file():
        raise DeckError(f"{cell}: schematic {schematic} missing")
    if not Path(deck).is_file():
        raise DeckError(f"{deck}: rule deck missing")

    # KLayout run
    with tempfile.TemporaryDirectory(prefix="isophase-deck-") as tmp:
        report = Path(tmp) / "report.tsv"
        cmd = ["klayout", "-b", "-r", str(deck)]
        for key, val in rd_vars(cell, r, gds.resolve(), schematic.resolve(), report, k).items():
            cmd += ["-rd", f"{key}={val}"]

        # Give KLayout a HOME where none is set, for its settings
        try:
            p = subprocess.run(cmd, capture_output=True, text=True, timeout=TIMEOUT_S,
                               env={**os.environ, "HOME": os.environ.get("HOME") or tmp})
        except FileNotFoundError:
            raise DeckError("klayout: not on PATH") from None
        except subprocess.TimeoutExpired:
            raise DeckError(f"{cell}: klayout did not finish within {TIMEOUT_S} s") from None

        # Fail on a non-zero exit or an ERROR line
        if p.returncode != 0 or "ERROR" in p.stderr:
            tail = "\n".join((p.stdout + p.stderr).strip().splitlines()[-6:])
            raise DeckError(f"{cell}: klayout exited {p.returncode}:\n{tail}")
        if not report.is_file():
            raise DeckError(f"{cell}: the deck wrote no report")
        return parse(report.read_text(), cell)


def main(argv=None) -> int:
    # Options
    argv = list(sys.argv[1:] if argv is None else argv)
    verbose = "-v" in argv
    argv = [a for a in argv if a != "-v"]
    table = None
    if "--rules" in argv:
        i = argv.index("--rules")
        if i + 1 >= len(argv):
            print("deck: ERROR: --rules needs a file", file=sys.stderr)
            return 1
        table = argv[i + 1]
        del argv[i:i + 2]

    # Rule table and cells
    try:
        r = load(table)
        cells = cell_args(argv, r)
    except Exception as e:          # a garbled rule table fails the deck, never passes it
        print(f"deck: ERROR: {e}", file=sys.stderr)
        return 1
    if not cells:
        print(USAGE, file=sys.stderr)
        return 2

    # Each cell, then the summary; exit 1 on any violation and on any cell not judged
    bad = errors = 0
    for c in cells:
        try:
            result = run(c, r)
        except DeckError as e:
            print(f"deck: {c}: ERROR: {e}", file=sys.stderr)
            errors += 1
            continue
        if verbose:
            for m in result.info:
                print(f"deck: {c} info: {m}")
        for v in result.violations:
            print(v)
        bad += bool(result.violations)
        print(f"deck: {c}: {'clean' if not result.violations else f'{len(result.violations)} violations'}")
    print(f"deck: {len(cells)} cells, {len(cells) - bad - errors} clean, {bad} with violations, {errors} not judged")
    return 1 if bad or errors else 0


if __name__ == "__main__":
    sys.exit(main())
