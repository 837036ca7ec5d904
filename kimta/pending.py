# Open items of signoff/pending

import re
from pathlib import Path

# NAME:CHECK or NAME:CHECK:ITEM for signoff's rows, unbuilt:ITEM and unmet:ITEM for the project's own
KEY = re.compile(r"^[A-Za-z0-9_*.-]+(:[A-Za-z0-9_*.\[\]-]+){1,2}$")
LEAST_REASON_WORDS = 3


class PendingError(ValueError):
    pass


def read(path):
    """Rows of a pending file as (key, reason), failing on a missing file or a row it cannot read."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} not found; the open items must be listed even when there are none")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PendingError(f"{path}: unreadable ({error})") from None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        parts = stripped.split(None, 1)
        if not KEY.match(parts[0]):
            raise PendingError(f"{path}:{number}: '{parts[0]}' is not NAME:CHECK or NAME:CHECK:ITEM")
        reason = parts[1].strip() if len(parts) > 1 else ""
        if len(reason.split()) < LEAST_REASON_WORDS:
            raise PendingError(f"{path}:{number}: row {parts[0]} needs a reason of {LEAST_REASON_WORDS} or more words")
        rows.append((parts[0], reason))
    return rows
