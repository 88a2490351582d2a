# ============================================================================
# test_pending.py : the pending list and the judging of listed misses
# ============================================================================
from pathlib import Path

import pytest

from conftest import PendingError, judge, read_pending

ROOT = Path(__file__).resolve().parent.parent


def test_committed_list_reads():
    rows = read_pending((ROOT / "signoff" / "pending").read_text())
    assert rows, "signoff/pending lists nothing"


def test_rows_and_comments():
    rows = read_pending("# heading\n\nkit:edtree_sel_1:tt   slower than the kit\n")
    assert rows == {"kit:edtree_sel_1:tt": "slower than the kit"}


@pytest.mark.parametrize("text", ["kit:edtree_sel_1:tt\n", "reason without a key\n",
                                  "a:b one\na:b two\n"])
def test_garbled_list_refused(text):
    with pytest.raises(PendingError):
        read_pending(text)


def test_unlisted_miss_fails():
    with pytest.raises(pytest.fail.Exception, match="too slow"):
        judge({}, "kit:c:tt", "too slow")


def test_listed_miss_is_reported_as_expected():
    with pytest.raises(pytest.xfail.Exception, match="listed miss kit:c:tt"):
        judge({"kit:c:tt": "why"}, "kit:c:tt", "too slow")


def test_listed_row_that_is_met_fails():
    with pytest.raises(pytest.fail.Exception, match="remove its row"):
        judge({"kit:c:tt": "why"}, "kit:c:tt", None)


def test_unlisted_pass_passes():
    judge({}, "kit:c:tt", None)
