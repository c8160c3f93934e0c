#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# hbt_tlimit.py   bias figures with and without the thermal NaN
# ------------------------------------------------------------------------------

# Reruns the bias bench's decks from a signoff sim folder with ngspice, once as
# signoff wrote them and once with the operating point reached on a path that
# never meets the NaN, and prints both sets of figures side by side. That path
# is Newton from a .nodeset of every circuit node at the first run's solution.
# Where that Newton still falls back to gmin stepping and meets the NaN there,
# the run is listed without a comparison.
#
#   signoff sim signoff/beglna.toml bias --corner tt,slow_hot,fast_cold,slow_cold \
#       --samples 0 -j 2 --out build/tlimit
#   python3 doc/hbt_tlimit.py build/tlimit

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

MESSAGE = "The temperature limiting function received NaN"

# node voltages and currents of the operating point, beside the bench's own
EXTRA = """\
let tl_ic1_ma    = ic1*1e3
let tl_iref_ua   = iref_pin*1e6
let tl_vb2       = v(xdut.xamp.xcore.vb2)
let tl_vbe1      = vbe1
let tl_vce1      = vce1
let tl_vce2      = vce2
let tl_vdd       = v(vdd)
echo "ic1_ma = $&tl_ic1_ma"
echo "iref_ua = $&tl_iref_ua"
echo "vb2 = $&tl_vb2"
echo "vbe1 = $&tl_vbe1"
echo "vce1 = $&tl_vce1"
echo "vce2 = $&tl_vce2"
echo "vdd_pin = $&tl_vdd"
"""

FIGURES = ["ic1_ma", "iref_ua", "vb2", "vbe1", "vce1", "vce2", "vce_ref", "vce_qh",
           "mirror_ratio", "iref_headroom_v", "ft_ghz"]


# ==============================================================================
# Runs
# ==============================================================================

def deck_copy(run_dir, name, extra_lines):
    text = (run_dir / "run.sp").read_text()
    marker = "alter vftc dc"
    if marker not in text:
        sys.exit(f"hbt_tlimit: {run_dir / 'run.sp'} is not the bias bench")
    text = text.replace(marker, EXTRA + marker, 1)
    if extra_lines:
        text = text.replace("\n.end\n", f"\n{extra_lines}\n.end\n")
    path = run_dir / name
    path.write_text(text)
    return path


def ngspice(run_dir, deck, startup):
    env = dict(os.environ, SPICE_USERINIT_DIR=str(startup))
    return subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir, env=env,
                          capture_output=True, text=True)


def simulate(run_dir, deck, startup):
    result = ngspice(run_dir, deck, startup)
    if result.returncode != 0 or "failed" in result.stderr:
        return None
    values = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE):
        if name in values:
            sys.exit(f"hbt_tlimit: {deck} printed {name} twice")
        values[name] = float(value)
    missing = [name for name in FIGURES if name not in values]
    if missing:
        sys.exit(f"hbt_tlimit: {deck} printed no {', '.join(missing)}")
    steps = [name for name in ("gmin", "source") if f"{name} stepping" in result.stderr]
    return values, MESSAGE in result.stderr, "+".join(steps) or "direct"


def nodeset(run_dir, startup):
    """.nodeset of every circuit node at the operating point that signoff's deck reaches."""
    text = (run_dir / "run.sp").read_text()
    text = re.sub(r"\.control.*?\.endc", ".control\nop\nprint all\n.endc", text, flags=re.S)
    deck = run_dir / "tlimit_nodes.sp"
    deck.write_text(text)
    result = ngspice(run_dir, deck, startup)
    nodes = [(name, value) for name, value in
             re.findall(r"^(\S+) = (\S+)$", result.stdout, re.MULTILINE)
             if "#" not in name and not name.startswith(("n.", "q."))]
    if result.returncode != 0 or not nodes:
        sys.exit(f"hbt_tlimit: no operating point from {deck}")
    return "\n".join(f".nodeset v({name})={value}" for name, value in nodes)


def clean_path(run_dir, startup):
    """Figures from the nodeset, or None where that run prints the NaN message too."""
    result = simulate(run_dir, deck_copy(run_dir, "tlimit_nodeset.sp", nodeset(run_dir, startup)),
                      startup)
    if result is None:
        sys.exit(f"hbt_tlimit: {run_dir.name}: the run from the nodeset failed")
    return None if result[1] else result


# ==============================================================================
# Table
# ==============================================================================

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="output folder of signoff sim ... bias")
    args = parser.parse_args()


    folder = args.folder.resolve()
    startup = folder / "spice"
    runs = sorted(path for path in (folder / "spec" / "bias").iterdir() if path.is_dir())
    if not runs or not (startup / ".spiceinit").exists():
        sys.exit(f"hbt_tlimit: no bias runs or start-up file under {args.folder}")

    worst = 0.0
    for run_dir in runs:
        as_run = simulate(run_dir, deck_copy(run_dir, "tlimit_as_run.sp", ""), startup)
        if as_run is None or not as_run[1]:
            sys.exit(f"hbt_tlimit: {run_dir.name}: the deck as run failed or printed no NaN message")
        clean = clean_path(run_dir, startup)
        if clean is None:
            print(f"{run_dir.name}: as run ({as_run[2]}, message); the nodeset run "
                  f"falls back to gmin stepping and prints the message too, no comparison")
            continue
        print(f"{run_dir.name}: as run ({as_run[2]}, message) against the nodeset "
              f"({clean[2]}, no message)")
        for name in FIGURES:
            a, b = as_run[0][name], clean[0][name]
            relative = abs(a - b) / max(abs(a), abs(b), 1e-30)
            worst = max(worst, relative)
            print(f"  {name:<16} {a:>14.7g} {b:>14.7g}   {relative:.1e}")
    print(f"largest relative difference {worst:.1e}")


if __name__ == "__main__":
    main()
