import sys
from collections import Counter
from xml.etree import ElementTree

# One rule of each deck that run_drc.py runs, so a report that lacks either deck is refused
EXPECTED_RULES = {"M1.b", "TM2.a", "LU.b", "V1.b1", "MIM.e"}


class ReportError(ValueError):
    pass


def violations(path, top_cell):
    """Violation count by rule in a KLayout DRC report of top_cell."""
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise ReportError(f"{path}: cannot read: {error.strerror}") from None
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: not a KLayout report: {error}") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise ReportError(f"{path}: not a KLayout report database")
    if root.findtext("top-cell") != top_cell:
        raise ReportError(f"{path}: report on {root.findtext('top-cell')!r}, not {top_cell!r}")
    rules = {(category.findtext("name") or "").strip("'\"") for category in root.iterfind(".//categories/category")}
    absent = sorted(EXPECTED_RULES - rules)
    if absent:
        raise ReportError(f"{path}: the decks did not declare {absent}")
    return Counter((item.findtext("category") or "?").strip("'\"") for item in root.iterfind("items/item"))


def main(argv):
    if len(argv) != 2:
        print("usage: python -m ankpsr.layout.drc_report REPORT TOPCELL", file=sys.stderr)
        return 2
    try:
        found = violations(*argv)
    except ReportError as error:
        print(f"drc: {error}", file=sys.stderr)
        return 1
    for rule, count in sorted(found.items()):
        print(f"drc: {rule}: {count}")
    print(f"drc: {argv[1]}: {sum(found.values())} violations")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
