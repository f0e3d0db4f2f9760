"""Shmoo report tests."""
import shutil

from isophase.rules import ROOT
from isophase.studies import shmoo_report


def _setup(tmp_path, monkeypatch):
    """Copies of the committed runs in tmp_path, with the report's folders pointed there."""
    runs, out = tmp_path / "runs", tmp_path / "out"
    runs.mkdir()
    out.mkdir()
    for src, dst in (("shmoo.csv", "grid.csv"), ("shmoo_confirm.csv", "confirm.csv"), ("shmoo_search.csv", "search.csv")):
        shutil.copy(ROOT / "reports" / src, runs / dst)
    monkeypatch.setattr(shmoo_report, "RUNS", runs)
    monkeypatch.setattr(shmoo_report, "OUT", out)
    return runs, out


def test_report_from_the_committed_runs(tmp_path, monkeypatch):
    runs, out = _setup(tmp_path, monkeypatch)
    print("writing the shmoo report from the committed runs")
    assert shmoo_report.main([]) == 0
    md = (out / "shmoo.md").read_text()
    assert "## Results in short" in md and "| f_op |" in md and "make studies" in md
    assert (out / "shmoo.png").stat().st_size > 1000


def test_report_refuses_a_missing_run(tmp_path, monkeypatch):
    runs, out = _setup(tmp_path, monkeypatch)
    (runs / "confirm.csv").unlink()
    assert shmoo_report.main([]) == 1
    assert not (out / "shmoo.md").exists()


def test_report_refuses_a_grid_row_with_an_error(tmp_path, monkeypatch):
    runs, out = _setup(tmp_path, monkeypatch)
    lines = (runs / "grid.csv").read_text().splitlines()
    head = [l for l in lines if l.startswith("#")]
    body = [l for l in lines if not l.startswith("#")]
    cols = body[0].split(",")
    row = ["" for _ in cols]
    row[cols.index("corner")], row[cols.index("vpc_v")], row[cols.index("f_mhz")] = "typ_1p20V_25C", "1.2", "0.5"

    # Add an error column, filled in the first row only
    body = [body[0] + ",error", body[1] + ",boom"] + [l + "," for l in body[2:]]
    (runs / "grid.csv").write_text("\n".join(head + body) + "\n")
    assert shmoo_report.main([]) == 1
    assert not (out / "shmoo.md").exists()


def test_report_refuses_a_run_file_without_its_run_line(tmp_path, monkeypatch):
    runs, out = _setup(tmp_path, monkeypatch)
    txt = "\n".join(l for l in (runs / "search.csv").read_text().splitlines() if not l.startswith("# run:"))
    (runs / "search.csv").write_text(txt + "\n")
    assert shmoo_report.main([]) == 1
    assert not (out / "shmoo.md").exists()
