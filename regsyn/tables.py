"""Study result tables."""

from pathlib import Path


def check_rows(columns, rows):
    """Fail on a row whose cell count differs from the columns'."""
    for index, row in enumerate(rows):
        if len(row) != len(columns):
            raise ValueError(f"row {index} has {len(row)} cells for {len(columns)} columns: {row}")


def text_table(columns, rows):
    """A table for the terminal: cells padded to each column's widest, a rule under the heading."""
    check_rows(columns, rows)
    widths = [max(len(str(line[column])) for line in [columns, *rows]) for column in range(len(columns))]
    lines = [" | ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip()
             for line in [columns, *rows]]
    lines.insert(1, "-+-".join("-" * width for width in widths))
    return "\n".join(lines)


def rst_table(columns, rows, caption, notes):
    """A reStructuredText list-table with a caption, after comment lines that say where it came from."""
    check_rows(columns, rows)
    lines = []
    for note in notes:
        lines += [f".. {note}", ""]
    lines += [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for line in [columns, *rows]:
        lines.append(f"   * - {line[0]}")
        lines += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(lines) + "\n"


def shown(path, root):
    """A path as the reader would type it: from the project's root when it lies inside, else whole."""
    path = Path(path).resolve()
    root = Path(root).resolve()
    return str(path.relative_to(root)) if path.is_relative_to(root) else str(path)
