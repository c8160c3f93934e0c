# ------------------------------------------------------------------------------
# test_density.py   reader of the kit's density report
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import density  # noqa: E402

METALS = ("M1", "M2", "M3", "M4", "M5", "TM1", "TM2")
FILL   = ("M1.j", "5.16. M1.j: Min. global Metal1 density [%]: 35.00.")
MAXIMUM = ("TM2.d", "5.25. TM2.d: Max. global TopMetal2 density [%]: 70.00.")
SLIT   = ("Slt.i_TM2", "Min. topmetal2:slit density for any Metal plate bigger than 35µm x 35µm [%] is 6.00%.")


def report(rules, cell="beglna_macro", items=None):
    categories = "".join(f"<category><name>{name}</name><description>{text}</description>"
                         f"<categories></categories></category>" for name, text in rules)
    if items is None:
        items = [name for name, _ in rules]
    entries = "".join(f"<item><category>'{name}'</category><cell>{cell}</cell></item>" for name in items)
    return (f"<?xml version='1.0' encoding='utf-8'?><report-database><top-cell>{cell}</top-cell>"
            f"<categories>{categories}</categories><cells></cells><items>{entries}</items></report-database>")


def log(metals=METALS, finished=True):
    lines = [f"x : Executing rule Slt.i_{metal}" for metal in metals]
    if finished:
        lines.append("x : Density Report")
    return "\n".join(lines) + "\n"


def run(tmp_path, report_text, log_text):
    (tmp_path / "r.lyrdb").write_text(report_text)
    (tmp_path / "r.log").write_text(log_text)
    return subprocess.run([sys.executable, str(ROOT / "layout" / "density.py"), str(tmp_path / "r.lyrdb"),
                           str(tmp_path / "r.log"), "beglna_macro"], capture_output=True, text=True)


def test_fill_rules_pass_and_are_printed(tmp_path):
    result = run(tmp_path, report([FILL]), log())
    assert result.returncode == 0
    assert "left to the chip's fill: 5.16. M1.j" in result.stdout


def test_slit_error_fails(tmp_path):
    result = run(tmp_path, report([FILL, SLIT]), log())
    assert result.returncode != 0
    assert "Slt.i is broken" in result.stderr


def test_maximum_density_is_not_fill(tmp_path):
    result = run(tmp_path, report([FILL, MAXIMUM]), log())
    assert result.returncode != 0


def test_errors_counted_per_rule(tmp_path):
    (tmp_path / "r.lyrdb").write_text(report([FILL, SLIT], items=["M1.j", "Slt.i_TM2", "Slt.i_TM2"]))
    (tmp_path / "r.log").write_text(log())
    found, _ = density.read(tmp_path / "r.lyrdb", tmp_path / "r.log", "beglna_macro")
    assert found == {"M1.j": 1, "Slt.i_TM2": 2}


@pytest.mark.parametrize("report_text, log_text", [
    (report([FILL]), log(metals=METALS[:-1])),
    (report([FILL]), log(finished=False)),
    (report([FILL], cell="lna_core"), log()),
    ("<report-database><items>", log()),
    ("", log()),
])
def test_unreadable_or_partial_run_fails(tmp_path, report_text, log_text):
    result = run(tmp_path, report_text, log_text)
    assert result.returncode != 0


def test_missing_report_fails(tmp_path):
    (tmp_path / "r.log").write_text(log())
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "density.py"), str(tmp_path / "none.lyrdb"),
                             str(tmp_path / "r.log"), "beglna_macro"], capture_output=True, text=True)
    assert result.returncode != 0
