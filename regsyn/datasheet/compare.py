"""Datasheet staleness check."""

import argparse
import re
import sys
from pathlib import Path

from regsyn.datasheet import DatasheetError

# A number as the datasheet prints it, with its sign and decimals. Digits inside a name, as in met4 or dac_dnl_c01,
# belong to the words, which must match exactly.
NUMBER = re.compile(r"(?<![\w.])[-+]?\d+(?:\.\d+)?(?![\w.])")


def table_lines(path):
    """The lines of every Markdown table in a datasheet, in order, without the rules under their headings."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = [(number, line.strip()) for number, line in enumerate(path.read_text().splitlines(), 1)
             if line.startswith("|") and not re.fullmatch(r"\|(?:-+\|)+", line.strip())]
    if not lines:
        raise DatasheetError(f"{path} holds no table")
    return lines


def unit_of(text):
    """One unit of a printed number's last digit."""
    _, _, decimals = text.partition(".")
    return 10.0 ** -len(decimals)


def differences(new, committed):
    """Each table line where the new datasheet differs from the committed one: in its words, or in a number by more
    than one unit of the committed number's last printed digit."""
    new_lines, old_lines = table_lines(new), table_lines(committed)
    found = []
    if len(new_lines) != len(old_lines):
        found.append(f"{new} has {len(new_lines)} table lines and {committed} {len(old_lines)}")
    for (new_number, new_line), (old_number, old_line) in zip(new_lines, old_lines):
        new_words, old_words = NUMBER.split(new_line), NUMBER.split(old_line)
        new_values, old_values = NUMBER.findall(new_line), NUMBER.findall(old_line)
        if new_words != old_words or len(new_values) != len(old_values):
            found.append(f"{new}:{new_number} reads '{new_line}' where {committed}:{old_number} reads '{old_line}'")
            continue
        for new_value, old_value in zip(new_values, old_values):
            if abs(float(new_value) - float(old_value)) > unit_of(old_value) * (1 + 1e-9):
                found.append(f"{new}:{new_number} prints {new_value} where {committed}:{old_number} prints "
                             f"{old_value}, in '{old_line}'")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m regsyn.datasheet.compare",
                                     description="Fail when a number in the datasheet's tables moved from the "
                                                 "committed copy.")
    parser.add_argument("new", help="the datasheet just written")
    parser.add_argument("committed", help="the committed datasheet")
    args = parser.parse_args(argv)
    try:
        found = differences(args.new, args.committed)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for line in found:
        print(f"datasheet: {line}")
    if found:
        print(f"datasheet: {len(found)} table lines moved; run make datasheet and commit {args.committed}")
        return 1
    print(f"datasheet: every table of {args.new} agrees with {args.committed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
