import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
REVIEW = ROOT / "doc" / "design_review.rst"

IDS = [f"DR{number}" for number in range(1, 26)] + ["S1", "S2", "S3"]
COLUMNS = ["id", "failing case", "severity", "fix or reason for none", "covered by", "state"]
SEVERITIES = ("high", "medium", "low")
STATES = ("fixed", "open", "held")


# docutils is not a dependency of the project, so list-tables are parsed here
def list_tables(text):
    lines = text.splitlines()
    tables = []
    index = 0
    while index < len(lines):
        if lines[index].rstrip() != ".. list-table::":
            index += 1
            continue
        index += 1

        options = {}
        while index < len(lines):
            match = re.match(r"^\s+:([\w-]+):\s*(.*)$", lines[index])
            if not match:
                break
            options[match[1]] = match[2].strip()
            index += 1

        rows = []
        row_indent = None
        while index < len(lines) and (not lines[index].strip() or lines[index][0] == " "):
            line = lines[index]
            index += 1
            if not line.strip():
                continue

            row = re.match(r"^( +)\* -(?: (.*))?$", line)
            if row:
                if row_indent is None:
                    row_indent = len(row[1])
                elif len(row[1]) != row_indent:
                    raise ValueError(f"line {index}: row at another indent: {line!r}")
                rows.append([row[2] or ""])
                continue

            if row_indent is None:
                raise ValueError(f"line {index}: not a row of the list-table: {line!r}")
            cell = re.match(rf"^ {{{row_indent + 2}}}-(?: (.*))?$", line)
            if cell:
                rows[-1].append(cell[1] or "")
            elif line.startswith(" " * (row_indent + 4)):
                rows[-1][-1] = (rows[-1][-1] + " " + line.strip()).strip()
            else:
                raise ValueError(f"line {index}: not a row or cell of the list-table: {line!r}")

        tables.append((options, [[cell.strip() for cell in row] for row in rows]))
    return tables


def problems(text, ids=IDS):
    found = []
    tables = list_tables(text)
    if not tables:
        return ["no list-table"]

    seen = []
    for number, (options, rows) in enumerate(tables, 1):
        if options.get("header-rows") != "1":
            found.append(f"table {number}: header-rows is not 1")
        widths = options.get("widths", "").split()
        if len(widths) != len(COLUMNS) or not all(width.isdigit() for width in widths):
            found.append(f"table {number}: widths do not give {len(COLUMNS)} columns")
        if not rows or rows[0] != COLUMNS:
            found.append(f"table {number}: header is not {', '.join(COLUMNS)}")
            continue

        for row in rows[1:]:
            name = row[0] or "a row"
            if len(row) != len(COLUMNS):
                found.append(f"{name}: {len(row)} cells")
                continue
            if not all(row):
                found.append(f"{name}: empty cell")
            if row[0] not in ids:
                found.append(f"{name}: unknown id")
            if row[2] not in SEVERITIES:
                found.append(f"{name}: severity {row[2]!r}")
            if not re.match(rf"({'|'.join(STATES)})\b", row[5]):
                found.append(f"{name}: state does not start with {', '.join(STATES)}")
            seen.append(row[0])

    for name in ids:
        count = seen.count(name)
        if count != 1:
            found.append(f"{name}: {count} rows")
    if not found and seen != list(ids):
        found.append("rows out of order")
    return found


def review_problems(path=REVIEW):
    return problems(path.read_text())


def table(rows, header=COLUMNS, widths="5 30 7 24 20 24", header_rows="1"):
    lines = [".. list-table::"]
    if header_rows is not None:
        lines.append(f"   :header-rows: {header_rows}")
    if widths is not None:
        lines.append(f"   :widths: {widths}")
    lines.append("")
    for row in [header] + rows:
        for position, cell in enumerate(row):
            marker = "   * -" if position == 0 else "     -"
            lines.append(f"{marker} {cell}".rstrip())
    return "\n".join(lines) + "\n"


def row(name, severity="high", state="open as glade:cell:ring"):
    return [name, "the ring stops", severity, "a headroom rule", "the tune bench", state]


SMALL = ["DR1", "DR2"]


# the project's table
def test_review_table():
    assert review_problems() == []


def test_missing_review_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        review_problems(tmp_path / "design_review.rst")


# reader
def test_cells_over_several_lines():
    text = """Review
======

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 24 20 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - state
   * - DR1
     - the ring stops
       at the top of the range
     - high
     - a headroom rule
     - the tune bench

       at every corner
     - open as ``glade:cell:ring``
   * - DR2
     - a dead state
     - medium
     - a descending staircase
     - the tune bench
     - held until the VCO is built

Text after the table.
"""
    options, rows = list_tables(text)[0]
    assert options == {"header-rows": "1", "widths": "5 30 7 24 20 24"}
    assert rows[1][1] == "the ring stops at the top of the range"
    assert rows[1][4] == "the tune bench at every corner"
    assert problems(text, SMALL) == []


def test_garbled_line_in_table():
    text = table([row("DR1"), row("DR2")]).replace("     - high", "    - high", 1)
    with pytest.raises(ValueError):
        list_tables(text)


def test_row_at_another_indent():
    text = table([row("DR1"), row("DR2")]).replace("   * - DR2", "  * - DR2")
    with pytest.raises(ValueError):
        list_tables(text)


def test_no_list_table():
    assert problems("| id | failing case |\n| --- | --- |\n| DR1 | the ring stops |\n", SMALL) == ["no list-table"]


# rows
def test_small_table_passes():
    assert problems(table([row("DR1"), row("DR2")]), SMALL) == []


def test_two_tables_share_the_ids():
    assert problems(table([row("DR1")]) + "\n" + table([row("DR2")]), SMALL) == []


def test_missing_id():
    assert problems(table([row("DR1")]), SMALL) == ["DR2: 0 rows"]


def test_repeated_id():
    assert problems(table([row("DR1"), row("DR1"), row("DR2")]), SMALL) == ["DR1: 2 rows"]


def test_repeated_id_across_tables():
    text = table([row("DR1"), row("DR2")]) + "\n" + table([row("DR2")])
    assert problems(text, SMALL) == ["DR2: 2 rows"]


def test_unknown_id():
    assert "DR26: unknown id" in problems(table([row("DR1"), row("DR2"), row("DR26")]), SMALL)


def test_rows_out_of_order():
    assert problems(table([row("DR2"), row("DR1")]), SMALL) == ["rows out of order"]


@pytest.mark.parametrize("column", range(1, 6))
def test_empty_cell(column):
    emptied = row("DR2")
    emptied[column] = ""
    assert "DR2: empty cell" in problems(table([row("DR1"), emptied]), SMALL)


def test_empty_id():
    emptied = row("DR2")
    emptied[0] = ""
    assert "a row: empty cell" in problems(table([row("DR1"), emptied]), SMALL)


@pytest.mark.parametrize("cells", [5, 7])
def test_wrong_cell_count(cells):
    changed = (row("DR2") + ["extra"])[:cells]
    assert problems(table([row("DR1"), changed]), SMALL) == [f"DR2: {cells} cells", "DR2: 0 rows"]


@pytest.mark.parametrize("severity", ["critical", "High", "high-ish", "medium low"])
def test_bad_severity(severity):
    assert problems(table([row("DR1"), row("DR2", severity=severity)]), SMALL) == [f"DR2: severity {severity!r}"]


@pytest.mark.parametrize("severity", SEVERITIES)
def test_every_severity(severity):
    assert problems(table([row("DR1"), row("DR2", severity=severity)]), SMALL) == []


@pytest.mark.parametrize("state", ["closed", "opened as glade:cell:ring", "Open", "not built: open", "fixedly"])
def test_bad_state(state):
    assert problems(table([row("DR1"), row("DR2", state=state)]), SMALL) == [
        "DR2: state does not start with fixed, open, held"
    ]


@pytest.mark.parametrize("state", ["fixed", "open as glade:cell:vco", "held: 4 of 24 samples trapped"])
def test_every_state(state):
    assert problems(table([row("DR1"), row("DR2", state=state)]), SMALL) == []


# table options and header
def test_missing_header_rows():
    assert problems(table([row("DR1"), row("DR2")], header_rows=None), SMALL) == ["table 1: header-rows is not 1"]


def test_missing_widths():
    assert problems(table([row("DR1"), row("DR2")], widths=None), SMALL) == ["table 1: widths do not give 6 columns"]


def test_five_widths():
    assert problems(table([row("DR1"), row("DR2")], widths="5 30 7 24 20"), SMALL) == [
        "table 1: widths do not give 6 columns"
    ]


def test_wrong_header():
    header = COLUMNS[:2] + ["impact"] + COLUMNS[3:]
    found = problems(table([row("DR1"), row("DR2")], header=header), SMALL)
    assert found[0] == "table 1: header is not id, failing case, severity, fix or reason for none, covered by, state"
