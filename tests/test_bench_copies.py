# ------------------------------------------------------------------------------
# test_bench_copies.py   benches that repeat lines of the macro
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
    assert len(copied) == 5
    from_macro = [line for line in copied if line in macro]
    assert len(from_macro) == 3

    # Rser's path, c2 to the output line, is match_out's own: the output leaf
    # with its straps, and c2's access
    output = {line.split()[0]: line.split() for line in subcircuit("ip/match_out.spice", "match_out")}
    path = [line.split() for line in copied if line not in macro]
    assert sorted(words[0] for words in path) == ["Xac2", "Xnet"]
    for words in path:
        own = output[words[0]]
        kind = own.index("output_network" if words[0] == "Xnet" else "access")
        assert words[kind:] == own[kind:]
        assert len(words) == len(own)
