"""Sequential-cell study report tests."""
import shutil

from isophase.rules import ROOT
from isophase.studies import seqform, seqform_report

NAMES = ("seqform_forms.csv", "seqform_search.csv", "seqform_map.csv", "seqform_drawn.csv")


def _setup(tmp_path, monkeypatch):
    """Copies of the committed runs in tmp_path, with the study's files pointed there."""
    runs, out = tmp_path / "runs", tmp_path / "out"
    runs.mkdir()
    out.mkdir()
    for name in NAMES:
        shutil.copy(ROOT / "reports" / name, runs / name)
    monkeypatch.setattr(seqform, "FORMS_CSV", runs / NAMES[0])
    monkeypatch.setattr(seqform, "SEARCH_CSV", runs / NAMES[1])
    monkeypatch.setattr(seqform, "MAP_CSV", runs / NAMES[2])
    monkeypatch.setattr(seqform, "DRAWN_CSV", runs / NAMES[3])
    monkeypatch.setattr(seqform_report, "OUT", out)
    return runs, out


def test_report_from_the_committed_runs(tmp_path, monkeypatch):
    runs, out = _setup(tmp_path, monkeypatch)
    print("writing the sequential-cell report from the committed runs")
    assert seqform_report.main([]) == 0
    md = (out / "seqform.md").read_text()
    assert "## Results in short" in md and "## Forms" in md and "## Map" in md and "## Sizing search" in md
    assert "| latch | T |" in md and "| plain | SR |" in md
    assert "## The drawn cell" in md and "| isq_srff_p0 extracted |" in md
    assert (out / "seqform_map.png").stat().st_size > 1000


def test_committed_report_is_current(tmp_path, monkeypatch):
    runs, out = _setup(tmp_path, monkeypatch)
    print("comparing reports/seqform.md with a fresh one")
    assert seqform_report.main([]) == 0
    assert (out / "seqform.md").read_text() == (ROOT / "reports" / "seqform.md").read_text()


def test_report_refuses_a_missing_run(tmp_path, monkeypatch):
    runs, out = _setup(tmp_path, monkeypatch)
    (runs / NAMES[2]).unlink()
    print("report without the map")
    assert seqform_report.main([]) == 1
    assert not (out / "seqform.md").exists()


def test_report_refuses_a_row_with_an_error(tmp_path, monkeypatch):
    runs, out = _setup(tmp_path, monkeypatch)
    lines = (runs / NAMES[0]).read_text().splitlines()
    head = [l for l in lines if l.startswith("#")]
    body = [l for l in lines if not l.startswith("#")]

    # an error column, filled in the first row only
    body = [body[0] + ",error", body[1] + ",boom"] + [l + "," for l in body[2:]]
    (runs / NAMES[0]).write_text("\n".join(head + body) + "\n")
    print("report with a failed run in the form table")
    assert seqform_report.main([]) == 1
    assert not (out / "seqform.md").exists()


def test_report_refuses_a_run_file_without_its_run_line(tmp_path, monkeypatch):
    runs, out = _setup(tmp_path, monkeypatch)
    txt = "\n".join(l for l in (runs / NAMES[1]).read_text().splitlines() if not l.startswith("# run:"))
    (runs / NAMES[1]).write_text(txt + "\n")
    print("report with a search file that lost its run line")
    assert seqform_report.main([]) == 1
    assert not (out / "seqform.md").exists()


def test_report_lists_a_search_sizing_whose_run_failed(tmp_path, monkeypatch):
    runs, out = _setup(tmp_path, monkeypatch)
    lines = (runs / NAMES[1]).read_text().splitlines()
    head = [l for l in lines if l.startswith("#")]
    body = [l for l in lines if not l.startswith("#")]
    if "error" not in body[0].split(","):
        body = [body[0] + ",error"] + [l + "," for l in body[1:]]
    cols = body[0].split(",")
    last = body[-1].split(",")
    last[cols.index("error")] = "srff tt: no output"
    last[cols.index("margin_mv")] = ""
    (runs / NAMES[1]).write_text("\n".join(head + body[:-1] + [",".join(last)]) + "\n")
    print("report with a search sizing whose run failed")
    assert seqform_report.main([]) == 0
    md = (out / "seqform.md").read_text()
    assert "could not be judged because an ngspice run of theirs stopped" in md
