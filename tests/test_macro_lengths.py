# ------------------------------------------------------------------------------
# test_macro_lengths.py   drawn lines against the ladders of ip/
# ------------------------------------------------------------------------------

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOG  = ROOT / "build" / "gds" / "beglna_magic.log"

# name printed by layout/beglna.tcl, instance of its ladder in ip/
LINES = {"tli1": "Xtli1", "Ls": "XLs", "Lp": "XLp", "tlo1": "Xtlo1", "Lo": "XLo", "tlo2": "Xtlo2", "tvdd": "Xtvdd"}


def ladder_lengths():
    found = {}
    for path in sorted(ROOT.glob("ip/*.spice")):
        for line in path.read_text().splitlines():
            match = re.match(r"^(X\S+)\s.*\blen=([0-9.]+)u\b", line)
            if match and match.group(1) in LINES.values():
                assert match.group(1) not in found, f"{match.group(1)} twice in ip/"
                found[match.group(1)] = float(match.group(2))
    return found


def drawn_lengths(text):
    drawn = {}
    for line in text.splitlines():
        if not line.startswith("beglna.tcl: line "):
            continue
        match = re.fullmatch(r"beglna\.tcl: line (\S+) len=([0-9.]+)", line.strip())
        assert match, f"cannot read '{line}'"
        assert match.group(1) not in drawn, f"{match.group(1)} drawn twice"
        drawn[match.group(1)] = float(match.group(2))
    return drawn


def test_log_is_there():
    assert LOG.is_file(), f"{LOG.relative_to(ROOT)} is missing: run make gds"


def test_every_ladder_in_ip():
    assert set(ladder_lengths()) == set(LINES.values())


def test_every_line_drawn_at_its_ladder_length():
    assert LOG.is_file(), f"{LOG.relative_to(ROOT)} is missing: run make gds"
    ladders = ladder_lengths()
    drawn = drawn_lengths(LOG.read_text())
    for name, instance in LINES.items():
        assert name in drawn, f"{name} was not drawn"
        assert abs(drawn[name] - ladders[instance]) < 0.005, \
            f"{name} is drawn {drawn[name]} um long, its ladder {instance} is {ladders[instance]} um"
    assert set(drawn) == set(LINES), f"lines drawn without a ladder: {sorted(set(drawn) - set(LINES))}"


def test_reader_refuses_a_garbled_line():
    try:
        drawn_lengths("beglna.tcl: line Lp len=three hundred\n")
    except AssertionError:
        return
    raise AssertionError("a garbled line was read")


def test_reader_takes_each_line_once():
    assert drawn_lengths("beglna.tcl: line Lp len=306.00\nbeglna.tcl: line Lo len=372.00\n") == {"Lp": 306.0, "Lo": 372.0}
