# ------------------------------------------------------------------------------
# density.py   slit rule from the kit's density deck
# ------------------------------------------------------------------------------

# The macro leaves metal fill to the chip, so the deck's rules of a minimum
# global density are listed as left to the chip and pass here. The slit
# rule Slt.i, and any other rule the deck reports, must hold. The deck
# writes no category for a rule that found nothing, so its log must show
# Slt.i run on every metal.

import sys
import xml.etree.ElementTree as ElementTree

METALS = ("M1", "M2", "M3", "M4", "M5", "TM1", "TM2")


def read(report_path, log_path, cell):
    """The deck's violations as {rule: count}; raises ValueError on a report
    or log that does not show a whole run on cell."""
    try:
        root = ElementTree.parse(report_path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ValueError(f"cannot read {report_path}: {error}")
    if root.tag != "report-database" or root.find("items") is None:
        raise ValueError(f"{report_path} is not a KLayout report")
    top = root.findtext("top-cell")
    if top != cell:
        raise ValueError(f"{report_path} checks cell {top}, not {cell}")

    try:
        with open(log_path) as handle:
            log = handle.read()
    except OSError as error:
        raise ValueError(f"cannot read {log_path}: {error}")
    missing = [metal for metal in METALS if f"Executing rule Slt.i_{metal}" not in log]
    if missing:
        raise ValueError(f"{log_path}: Slt.i did not run on {', '.join(missing)}")
    if "Density Report" not in log:
        raise ValueError(f"{log_path}: the deck did not finish")

    described = {}
    for category in root.iter("category"):
        name = category.findtext("name")
        if name:
            described[name] = (category.findtext("description") or "").strip()
    found = {}
    for item in root.find("items").findall("item"):
        name = (item.findtext("category") or "").strip().strip("'")
        if not name:
            raise ValueError(f"{report_path}: an item names no rule")
        found[name] = found.get(name, 0) + 1
    return found, described


def main():
    report_path, log_path, cell = sys.argv[1:4]
    try:
        found, described = read(report_path, log_path, cell)
    except ValueError as error:
        sys.exit(f"density.py: {error}")

    fill = {name for name in found if "Min. global" in described.get(name, "")}
    broken = {name: count for name, count in found.items() if name not in fill}
    for name in sorted(fill):
        print(f"density.py: left to the chip's fill: {described[name]}")
    if broken:
        for name, count in sorted(broken.items()):
            print(f"density.py: {count} errors of {described.get(name) or name}")
        slit = any(name.startswith("Slt.i") for name in broken)
        sys.exit("density.py: FAIL, " + ("the slit rule Slt.i is broken" if slit else "a rule other than fill is broken"))
    print(f"density.py: PASS, no Slt.i error on {', '.join(METALS)}")


if __name__ == "__main__":
    main()
