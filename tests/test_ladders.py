# ------------------------------------------------------------------------------
# test_ladders.py   ladders against the field-solver record
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
RECORD  = ROOT / "runs" / "em.txt"
SECTION = 47e-6
COILS   = {"XLp": ("match_in.spice", "lp"), "XLo": ("match_out.spice", "lo"), "XLs": ("match_in.spice", "ls")}


def um(text):
    return float(text) * 1e-6


def record():
    text = RECORD.read_text()
    assert text.rstrip().endswith("# every run and figure made"), "runs/em.txt is not a complete record"
    return text


def ladder_instances():
    """(file, instance, kind, length) of every swcpw and coil instance in ip/ and bench/."""
    found = []
    for path in sorted([*ROOT.glob("ip/*.spice"), *ROOT.glob("bench/*.spice")]):
        for line in path.read_text().splitlines():
            match = re.match(r"^(X\S+)\s+(?:\S+\s+){3}(swcpw|coil)\b(.*)$", line)
            # a length passed on from a subcircuit's own parameter
            if match and "len={" not in match.group(3):
                length = re.search(r"\blen=([0-9.]+)u\b", match.group(3))
                assert length, f"{path.name}: {match.group(1)} has no len=...u"
                found.append((path.name, match.group(1), match.group(2), um(length.group(1))))
    return found


# ==============================================================================
# Sections
# ==============================================================================

def test_section_count():
    text = (ROOT / "ip" / "swcpw.spice").read_text()
    shunts = re.findall(r"^XC\d+\s", text, flags=re.M)
    assert len(shunts) == 12


def test_every_section_under_a_tenth_of_a_wavelength_at_200_ghz():
    instances = ladder_instances()
    assert len(instances) >= 7
    for name, instance, kind, length in instances:
        assert length / 12 <= SECTION, f"{name}: {instance} is {length * 1e6:g} um, over 12 x 47 um"


# ==============================================================================
# Field-solver figures
# ==============================================================================

def test_line_constants_from_the_record():
    text = record()
    row = re.search(r"^\s+30\s+(\S+)\s+\S+\s+(\S+)\s", text, flags=re.M)
    assert row, "no 30 GHz row of the cross-section in runs/em.txt"
    netlist = (ROOT / "ip" / "swcpw.spice").read_text()
    z0 = re.search(r"^\.param scpw_z0\s*=\s*(\S+)", netlist, flags=re.M)
    eeff = re.search(r"^\.param scpw_eeff\s*=\s*(\S+)", netlist, flags=re.M)
    assert z0 and eeff
    assert float(z0.group(1)) == pytest.approx(float(row.group(1)), abs=0.005)
    assert float(eeff.group(1)) == pytest.approx(float(row.group(2)), abs=0.0005)


@pytest.mark.parametrize("instance", sorted(COILS))
def test_coil_solved_at_its_netlist_length(instance):
    file, structure = COILS[instance]
    text = record()
    solved = re.search(rf"structures: {structure} ([0-9.]+) um,", text)
    assert solved, f"runs/em.txt holds no solve of {structure}"
    netlist = (ROOT / "ip" / file).read_text()
    length = re.search(rf"^{instance}\s.*\blen=([0-9.]+)u\b", netlist, flags=re.M)
    assert length
    assert float(length.group(1)) == float(solved.group(1))
