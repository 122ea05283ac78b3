import io

import pytest

from hvst import report


def pending(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_pending_keys_skip_comments_and_blank_lines(tmp_path):
    path = pending(tmp_path, "# items\nhvst:routed   no block\n\nplan:study:rings:energy:C  2.05 times\n")
    assert report.pending_keys(path) == ["hvst:routed", "plan:study:rings:energy:C"]


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(report.ReportError, match="cannot read the pending list"):
        report.pending_keys(tmp_path / "pending")


def test_row_without_a_reason_fails(tmp_path):
    with pytest.raises(report.ReportError, match="line 2: a row needs a key and its reason"):
        report.pending_keys(pending(tmp_path, "hvst:routed  no block\nplan:study:rings:energy:C\n"))


@pytest.mark.parametrize("keys, open_count, error_count", [
    (["plan:study:rings:energy:C"], 1, 1),
    (["plan:study:rings:energy:G"], 0, 2),
    (["plan:study:rings:*:C"], 1, 1),
    (["plan:study:rings:energy:*", "plan:study:rings:fall_charge:*"], 2, 0),
    ([], 0, 2),
])
def test_only_listed_failures_stand_open(keys, open_count, error_count):
    failures = [("plan:study:rings:energy:C", "energy of C"), ("plan:study:rings:fall_charge:G", "charge of G")]
    found, rest = report.listed(failures, keys)
    assert (len(found), len(rest)) == (open_count, error_count)


@pytest.mark.parametrize("order", [0, 1])
def test_verdict_fails_on_any_unlisted_failure_in_either_order(order):
    failures = [("plan:study:rings:energy:C", "energy of C"), ("compare", "period moved 2%")]
    failures = failures if order == 0 else failures[::-1]
    out, errors = io.StringIO(), io.StringIO()
    assert report.verdict(failures, ["plan:study:rings:energy:C"], out, errors) == 1
    assert "open: energy of C (listed as plan:study:rings:energy:C" in out.getvalue()
    assert errors.getvalue() == "error: period moved 2%\n"


def test_verdict_passes_when_every_failure_is_listed():
    out, errors = io.StringIO(), io.StringIO()
    assert report.verdict([("plan:study:rings:energy:C", "energy of C")], ["plan:study:rings:*"], out, errors) == 0
    assert report.verdict([], [], out, errors) == 0
    assert errors.getvalue() == ""
