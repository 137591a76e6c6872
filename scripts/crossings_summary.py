# ============================================================================
#  crossings_summary.py    collect the crossing runs into one text
# ============================================================================
"""Usage: crossings_summary.py DIR BENCH..."""

import csv
import sys
from pathlib import Path


def section(folder, bench):
    lines = [f"{'=' * 78}", f"  {bench}", f"{'=' * 78}"]
    status = folder / f"{bench}.status"
    log = folder / f"{bench}.log"
    if not log.is_file():
        return lines + ["MISSING: no log, the bench did not run", ""], False
    lines.append(status.read_text().strip() if status.is_file() else "MISSING: no exit status")
    lines.append("")
    lines += [line.rstrip() for line in log.read_text().splitlines() if line.strip()]

    values = folder / bench / "spec" / "values.csv"
    if values.is_file():
        with values.open(newline="") as handle:
            rows = list(csv.reader(handle))
        if rows:
            widths = [max(len(row[i]) for row in rows if i < len(row)) for i in range(len(rows[0]))]
            lines.append("")
            for row in rows:
                lines.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    else:
        lines += ["", "MISSING: no values table"]
    return lines + [""], status.is_file()


# Nothing is judged here. A bench without a log is listed as missing and
# makes the exit status 1, so a run that never happened cannot read as quiet.
def main(argv):
    if len(argv) < 3:
        sys.exit("usage: crossings_summary.py DIR BENCH...")
    folder = Path(argv[1])
    complete = True
    for bench in argv[2:]:
        lines, found = section(folder, bench)
        complete = complete and found
        print("\n".join(lines))
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
