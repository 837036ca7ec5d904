# Open items list

import pytest

from kimta import cli, pending

from conftest import CASES, ROOT


def test_committed_list_reads():
    rows = pending.read(ROOT / "signoff" / "pending")
    print(f"{len(rows)} open items")
    assert rows and all(reason for _, reason in rows)


def test_empty_list_reads(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# no open items\n\n")
    assert pending.read(path) == []


@pytest.mark.parametrize("case, message", [("pending_bad_key.txt", ":4: 'opamp' is not"),
                                           ("pending_short_reason.txt", ":3: row unmet:kickback needs a reason")])
def test_garbled_list_fails(case, message):
    with pytest.raises(pending.PendingError, match=message):
        pending.read(CASES / case)


def test_missing_or_unreadable_list_fails(tmp_path, capsys):
    with pytest.raises(pending.PendingError, match="not found"):
        pending.read(tmp_path / "pending")
    (tmp_path / "pending").write_bytes(b"unmet:x \xff\xfe three words here\n")
    with pytest.raises(pending.PendingError, match="unreadable"):
        pending.read(tmp_path / "pending")
    assert cli.main(["pending", "--file", str(tmp_path / "absent")]) == 1
    assert "not found" in capsys.readouterr().err
