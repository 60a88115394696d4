"""What a Liberty file spends its bytes on (obtrace specification §6.3's size bound).

spend(text) reads the text line by line and counts every byte once, under one of:

- nldm: the cell_rise, cell_fall, rise_transition and fall_transition groups;
- vectors: the output_current_rise and output_current_fall groups (CCS vectors);
- receiver: receiver_capacitance groups and the tables in them (a pin's or a timing group's);
- templates: lu_table_template and output_current_template groups;
- comments: comment lines (the filter record, the model file, what was left out);
- whitespace: each line's indentation, its line break and the padding of continued value lines;
- other: the rest (the header, pins, pg_pins, timing group heads and their attributes).

The counts are of the text as written, whatever wrote it: they add up to the file's size.
"""
from __future__ import annotations

import re
from pathlib import Path

from . import LibertyError

KINDS = ("nldm", "vectors", "receiver", "templates", "comments", "whitespace", "other")
_GROUP_KIND = {
    "cell_rise": "nldm", "cell_fall": "nldm", "rise_transition": "nldm", "fall_transition": "nldm",
    "output_current_rise": "vectors", "output_current_fall": "vectors",
    "receiver_capacitance": "receiver",
    "receiver_capacitance1_rise": "receiver", "receiver_capacitance1_fall": "receiver",
    "receiver_capacitance2_rise": "receiver", "receiver_capacitance2_fall": "receiver",
    "lu_table_template": "templates", "output_current_template": "templates",
}
_OPEN = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*\(")


def spend(text: str, where: str = "Liberty text") -> dict[str, int]:
    """Bytes of text by kind (KINDS); they add up to len(text.encode()). A brace that closes a
    group never opened raises LibertyError naming the line."""
    out = dict.fromkeys(KINDS, 0)
    stack: list[str | None] = []          # the kind each open group counts under (None: not set)
    in_comment = False
    for number, line in enumerate(text.splitlines(keepends=True), 1):
        body = line.rstrip("\r\n")
        stripped = body.strip()
        out["whitespace"] += len(line.encode()) - len(stripped.encode())
        if not stripped:
            continue
        if in_comment or stripped.startswith("/*"):
            out["comments"] += len(stripped.encode())
            in_comment = "*/" not in stripped[2 if not in_comment else 0:]
            continue
        kind = next((k for k in reversed(stack) if k), None)
        m = _OPEN.match(stripped)
        if m and "{" in stripped:
            kind = _GROUP_KIND.get(m.group(1), kind)
        if stripped.endswith("\\"):
            # a continued line: its trailing backslash is form, as the indentation is
            stripped = stripped[:-1].rstrip()
            out["whitespace"] += len(body.strip().encode()) - len(stripped.encode())
        out[kind or "other"] += len(stripped.encode())
        for ch in stripped:
            if ch == "{":
                stack.append(_GROUP_KIND.get(m.group(1)) if m else None)
                m = None                   # a second brace on the line opens an unnamed group
            elif ch == "}":
                if not stack:
                    raise LibertyError(f"{where} line {number}: '}}' closes no group")
                stack.pop()
    return out


def spend_file(path: Path) -> dict[str, int]:
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file not found: {path}")
    return spend(path.read_text(), str(path))
