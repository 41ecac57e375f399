# Rules broken by the least-area builds, read from signoff's report (design review R13)

import json
import os
import shutil

import pytest

from clatchet.leastarea import ReportError, broken_rules, compare, judge, listed_misses, load_cases, main


@pytest.fixture
def report(root, tmp_path):
    folder = tmp_path / "report"
    shutil.copytree(os.path.join(root, "tests", "cases", "leastarea"), folder)
    return folder


@pytest.fixture
def cases(root):
    return os.path.join(root, "tests", "cases", "leastarea_cases.toml")


def fault_report(folder, cell):
    return folder / "faults" / f"least_area_{cell}" / "run" / "report.json"


def edit(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def test_named_rules_found(report, cases):
    lines, failures = compare(str(report), cases)
    assert failures == []
    assert [line.split(":")[0] for line in lines] == ["cell_a", "cell_b"]


def test_one_site_cell_has_no_case(cases):
    assert load_cases(cases) == {"cell_a": "pSD.j", "cell_b": "Gat.d"}


def test_rules_read_from_the_fault_run(report):
    assert broken_rules(str(report), "cell_a") == ["Cnt.g2", "pSD.j"]


def test_other_rule_fails_and_prints_both(report, cases):
    edit(fault_report(report, "cell_b"),
         lambda data: data["checks"]["drc"]["items"][1].update(name="cell_b/pSD.b"))
    _, failures = compare(str(report), cases)
    assert failures == [f"cell_b: the narrower build breaks pSD.b, but {cases} names Gat.d"]


def test_rule_of_another_cell_does_not_count(report, cases):
    edit(fault_report(report, "cell_b"), lambda data: data["checks"]["drc"]["items"].__setitem__(
        1, {"name": "cell_a/Gat.d", "status": "fail", "text": ""}))
    _, failures = compare(str(report), cases)
    assert failures == [f"cell_b: the narrower build breaks no rule, but {cases} names Gat.d"]


def test_passed_rule_does_not_count(report, cases):
    edit(fault_report(report, "cell_b"), lambda data: data["checks"]["drc"]["items"][1].update(status="pass"))
    _, failures = compare(str(report), cases)
    assert failures == [f"cell_b: the narrower build breaks no rule, but {cases} names Gat.d"]


def test_uncaught_fault_fails(report, cases):
    edit(report / "report.json", lambda data: data["checks"]["faults"]["items"][0].update(status="fail"))
    _, failures = compare(str(report), cases)
    assert failures == ["cell_a: signoff did not catch the least-area fault"]


def test_missing_fault_report_fails(report, cases):
    os.remove(fault_report(report, "cell_a"))
    _, failures = compare(str(report), cases)
    assert len(failures) == 1 and failures[0].startswith("cell_a: ") and failures[0].endswith("is missing")


def test_garbled_fault_report_fails(report, cases):
    fault_report(report, "cell_a").write_text('{"checks": {"drc": ')
    _, failures = compare(str(report), cases)
    assert len(failures) == 1 and "does not parse" in failures[0]


def test_report_without_drc_section_fails(report, cases):
    edit(fault_report(report, "cell_a"), lambda data: data["checks"].pop("drc"))
    _, failures = compare(str(report), cases)
    assert failures == [f"cell_a: {fault_report(report, 'cell_a')} has no items of the check drc"]


def test_unnamed_item_fails(report, cases):
    edit(fault_report(report, "cell_a"), lambda data: data["checks"]["drc"]["items"].append({"status": "fail"}))
    _, failures = compare(str(report), cases)
    assert len(failures) == 1 and "has no name or status" in failures[0]


def test_fault_missing_from_the_top_report_fails(report, cases):
    edit(report / "report.json", lambda data: data["checks"]["faults"]["items"].pop(1))
    _, failures = compare(str(report), cases)
    assert failures == [f"cell_b: {report / 'report.json'} has no fault least_area_cell_b"]


def test_wide_case_without_rule_fails(tmp_path):
    path = tmp_path / "cases.toml"
    path.write_text('[[cell]]\nname = "x"\nsites = 2\nreason = "r"\n')
    with pytest.raises(ReportError, match="cell 'x' is wider than one site and names no rule"):
        load_cases(str(path))


def pending_file(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("# open items\nplan:cell:other   not drawn\n" + "".join(f"{row}\n" for row in rows))
    return str(path)


def test_main_exit_codes(report, cases, tmp_path, capsys):
    pending = pending_file(tmp_path)
    assert main(["--report", str(report), "--cases", cases, "--pending", pending]) == 0
    assert main(["--report", str(tmp_path / "none"), "--cases", cases, "--pending", pending]) == 1
    assert "FAIL cell_a" in capsys.readouterr().out
    assert main(["--report", str(report), "--cases", str(tmp_path / "none.toml"), "--pending", pending]) == 1
    assert main(["--report", str(report), "--cases", cases, "--pending", str(tmp_path / "none")]) == 1


def test_listed_miss_is_printed_and_does_not_fail(report, cases, tmp_path, capsys):
    edit(fault_report(report, "cell_b"),
         lambda data: data["checks"]["drc"]["items"][1].update(name="cell_b/pSD.b"))
    pending = pending_file(tmp_path, "plan:leastarea:cell_b   miss: breaks pSD.b, not Gat.d")
    assert main(["--report", str(report), "--cases", cases, "--pending", pending]) == 0
    assert "MISS (listed in" in capsys.readouterr().out
    assert main(["--report", str(report), "--cases", cases, "--pending", pending_file(tmp_path)]) == 1


def test_listed_row_without_failure_fails(report, cases, tmp_path):
    pending = pending_file(tmp_path, "plan:leastarea:cell_a   miss: once failed")
    assert main(["--report", str(report), "--cases", cases, "--pending", pending]) == 1
    failing, listed = judge([], [], listed_misses(pending))
    assert listed == [] and failing == ["cell_a: listed as a miss (plan:leastarea:cell_a), but its case passes; "
                                        "remove the row"]


def test_listed_miss_covers_only_its_cell(tmp_path):
    misses = listed_misses(pending_file(tmp_path, "plan:leastarea:cell_b   miss: x"))
    failing, listed = judge([], ["cell_a: breaks no rule", "cell_b: breaks no rule"], misses)
    assert failing == ["cell_a: breaks no rule"] and listed == ["cell_b: breaks no rule"]
