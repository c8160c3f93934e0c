# ------------------------------------------------------------------------------
# test_bench_copies.py   benches that copy lines of the macro
# ------------------------------------------------------------------------------

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def subcircuit(path, name):
    lines, inside = [], False
    for line in (ROOT / path).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return lines
        elif inside and words and not line.startswith("*"):
            lines.append(" ".join(words))
    raise AssertionError(f"{name} not found in {path}")


def test_c2_port_follows_the_macro():
    macro = set(subcircuit("ip/beglna.spice", "beglna"))
    copied = [line for line in subcircuit("bench/c2_port.spice", "core_port")
              if not line.startswith("Lfeed")]
    assert len(copied) >= 6
    assert [line for line in copied if line not in macro] == []


SUPPLY = ("Xtvdd", "XCdd", "XRdd", "XCddp")


def test_model_benches_follow_the_macro_supply():
    macro = {words[0]: ["0" if word == "vss" else word for word in words]
             for words in (line.split() for line in subcircuit("ip/beglna.spice", "beglna"))
             if words[0] in SUPPLY}
    assert sorted(macro) == sorted(SUPPLY)
    for bench in ("model_match_out", "model_stage", "model_wake"):
        copied = {words[0]: words
                  for words in (line.split() for line in (ROOT / "bench" / f"{bench}.spice")
                                .read_text().splitlines())
                  if words and words[0] in SUPPLY}
        assert copied == macro, bench
