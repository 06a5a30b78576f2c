import json
import re
from pathlib import Path

MARKERS = re.compile(r"^\w+: (\d+) of '")


class CountError(RuntimeError):
    pass


def read_report(path: Path, cells) -> dict:
    """Markers of each rule in each cell, {cell: {rule: markers}}, from the drc check of one signoff report.

    Every cell in cells must have been judged, and the check must have run on all of them."""
    path = Path(path)
    if not path.is_file():
        raise CountError(f"{path} is missing; did signoff run?")
    try:
        report = json.loads(path.read_text())
        if "drc" in report["not_run"]:
            raise CountError(f"{path}: the drc check was not run")
        items = report["checks"]["drc"]["items"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise CountError(f"{path} is not a signoff report with a drc check: {error!r}") from None

    found = {}
    for item in items:
        try:
            name, status, text = item["name"], item["status"], item["text"]
        except (KeyError, TypeError):
            raise CountError(f"{path}: unreadable drc item {item!r}") from None
        if status == "error":
            raise CountError(f"{path}: the drc check did not run ({name}: {text})")
        cell, _, rule = name.partition("/")
        if cell not in cells:
            raise CountError(f"{path}: drc item {name} names no cell of the trial")
        found.setdefault(cell, {})
        if status == "pass" and not rule:
            continue
        markers = MARKERS.match(text)
        if status != "fail" or not rule or not markers:
            raise CountError(f"{path}: unreadable drc item {name} ({status}: {text})")
        # one rule may come with two texts, as two items
        found[cell][rule] = found[cell].get(rule, 0) + int(markers[1])

    unjudged = sorted(set(cells) - set(found))
    if unjudged:
        raise CountError(f"{path}: the drc check judged no {', '.join(unjudged)}")
    return found


def by_rule(found: dict) -> dict:
    """{rule: (cells, markers)} over every cell, in the order of the rules' names."""
    totals = {}
    for rules in found.values():
        for rule, markers in rules.items():
            cells, count = totals.get(rule, (0, 0))
            totals[rule] = (cells + 1, count + markers)
    return dict(sorted(totals.items(), key=lambda pair: pair[0].lower()))
