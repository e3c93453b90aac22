# ============================================================================
# table.py  Crossing results of each bench, one line a value
# ============================================================================

import csv
import sys
from pathlib import Path


def main(argv):
    folder = Path(argv[1])
    benches = argv[2:]
    if not benches:
        print("usage: table.py FOLDER BENCH...", file=sys.stderr)
        return 2
    print(f"{'bench':<14} {'row':<18} {'corner':<14} {'value':>10} unit")
    missing = 0
    for bench in benches:
        values = folder / bench / "spec" / "values.csv"
        if not values.is_file():
            print(f"{bench:<14} {'-':<18} {'-':<14} {'no values':>10}")
            missing += 1
            continue
        with values.open() as handle:
            for row in csv.DictReader(handle):
                print(f"{bench:<14} {row['row']:<18} {row['where']:<14} "
                      f"{row['value']:>10} {row['unit']}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
