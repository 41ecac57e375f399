# Rules broken by the least-area builds, read from signoff's report
#
# signoff runs every least-area fault and says whether its check caught it.
# This module reads, after that run, which DRC rules the one-site-narrower
# build of each cell broke, and compares them with the rule that
# tests/cases/least_area.toml names for the cell (design review R13). A
# cell whose named rule is not among them, and a report that is missing,
# garbled or lacks a section, fail. A cell whose case failed when it was
# written stays as it is, as a miss listed in signoff/pending under the key
# plan:leastarea:CELL; it is printed and does not fail, and a listed row
# under which nothing fails does.

import argparse
import json
import os
import sys
import tomllib

CASES = os.path.join("tests", "cases", "least_area.toml")
REPORT = os.path.join("build", "signoff", "clatchet")
PENDING = os.path.join("signoff", "pending")
MISS_KEY = "plan:leastarea:"


class ReportError(ValueError):
    pass


def load_cases(path=CASES):
    """Cells with a least-area fault, each with the rule its narrower build must break."""
    if not os.path.isfile(path):
        raise ReportError(f"{path} is missing")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path} does not parse: {error}") from error
    named = {}
    for case in data.get("cell", []):
        if case.get("sites", 1) > 1:
            rule = case.get("narrower_fails")
            if not isinstance(rule, str) or not rule:
                raise ReportError(f"{path}: cell {case.get('name')!r} is wider than one site and names no rule")
            named[case["name"]] = rule
    return named


def read_json(path):
    if not os.path.isfile(path):
        raise ReportError(f"{path} is missing")
    try:
        with open(path) as handle:
            return json.load(handle)
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} does not parse: {error}") from error


def items_of(report, check, path):
    try:
        items = report["checks"][check]["items"]
    except (KeyError, TypeError) as error:
        raise ReportError(f"{path} has no items of the check {check}") from error
    if not isinstance(items, list):
        raise ReportError(f"{path}: the items of the check {check} are not a list")
    for item in items:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str) or "status" not in item:
            raise ReportError(f"{path}: an item of the check {check} has no name or status: {item!r}")
    return items


def broken_rules(folder, cell):
    """Rules that the narrower build of a cell broke, from its fault's own run report."""
    path = os.path.join(folder, "faults", f"least_area_{cell}", "run", "report.json")
    items = items_of(read_json(path), "drc", path)
    rules = []
    for item in items:
        name = item["name"]
        if name == cell and item["status"] == "fail":
            raise ReportError(f"{path}: DRC of {cell} failed with no rule named: {item.get('text', '')}")
        if name.startswith(f"{cell}/") and item["status"] == "fail":
            rules.append(name.split("/", 1)[1])
    return rules


def caught(folder, cell):
    """True when signoff's top-level report says the cell's least-area fault was caught."""
    path = os.path.join(folder, "report.json")
    for item in items_of(read_json(path), "faults", path):
        if item["name"] == f"least_area_{cell}":
            return item["status"] == "pass"
    raise ReportError(f"{path} has no fault least_area_{cell}")


def compare(folder=REPORT, cases=CASES):
    """One line for each cell and the list of failures; a failure names both rules."""
    lines, failures = [], []
    for cell, rule in sorted(load_cases(cases).items()):
        try:
            rules = broken_rules(folder, cell)
            if not caught(folder, cell):
                failures.append(f"{cell}: signoff did not catch the least-area fault")
        except ReportError as error:
            failures.append(f"{cell}: {error}")
            continue
        if rule in rules:
            lines.append(f"{cell}: the narrower build breaks {rule}, as named (all broken: {', '.join(rules)})")
        else:
            found = ", ".join(rules) if rules else "no rule"
            failures.append(f"{cell}: the narrower build breaks {found}, but {cases} names {rule}")
    return lines, failures


def listed_misses(path=PENDING):
    """Cells whose least-area case is a listed miss, with the row's reason."""
    if not os.path.isfile(path):
        raise ReportError(f"{path} is missing")
    misses = {}
    with open(path) as handle:
        for line in handle:
            if line.startswith(MISS_KEY):
                key, _, reason = line.strip().partition(" ")
                misses[key[len(MISS_KEY):]] = reason.strip()
    return misses


def judge(lines, failures, misses):
    """Failures that fail the check: those of unlisted cells, and listed rows under which nothing fails."""
    failing, listed = [], []
    failed = set()
    for failure in failures:
        cell = failure.split(":", 1)[0]
        failed.add(cell)
        (listed if cell in misses else failing).append(failure)
    for cell in sorted(set(misses) - failed):
        failing.append(f"{cell}: listed as a miss ({MISS_KEY}{cell}), but its case passes; remove the row")
    return failing, listed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m clatchet.leastarea",
                                     description="Compare the rules that the least-area builds broke in the last "
                                                 "signoff run with those that the cases name.")
    parser.add_argument("--report", default=REPORT, help="signoff's output folder of the library")
    parser.add_argument("--cases", default=CASES)
    parser.add_argument("--pending", default=PENDING)
    options = parser.parse_args(argv)
    try:
        lines, failures = compare(options.report, options.cases)
        failing, listed = judge(lines, failures, listed_misses(options.pending))
    except ReportError as error:
        print(f"least-area rules: error: {error}")
        return 1
    for line in lines:
        print(f"least-area rule: {line}")
    for line in listed:
        print(f"least-area rule: MISS (listed in {options.pending}) {line}")
    for line in failing:
        print(f"least-area rule: FAIL {line}")
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())
