#!/usr/bin/env bash
# Magic DRC verdict of built cells
# Usage: checks/magic_drc.sh KIT CELL...
# Reads build/KIT/gds/CELL.drc, which layout/build.tcl writes beside each GDS, and prints one line a cell.
# Exits 0 only if every cell has a report that reads zero errors; 1 otherwise.
set -uo pipefail
cd "$(dirname "$0")/.." || exit 1

[ $# -ge 2 ] || { echo "magic-drc: usage: checks/magic_drc.sh KIT CELL..." >&2; exit 1; }
kit=$1
shift
status=0
for cell in "$@"; do
    report=build/$kit/gds/$cell.drc

    # Read the report's first line
    if [ ! -f "$report" ]; then
        echo "magic-drc $cell: FAIL (no $report; make layout KIT=$kit)"
        status=1
        continue
    fi
    first=$(head -n 1 "$report")
    if [[ ! $first =~ ^magic_drc\ $cell\ ([0-9]+)$ ]]; then
        echo "magic-drc $cell: FAIL (unparsed report $report: '${first:0:80}')"
        status=1
        continue
    fi

    # Judge the count
    errors=${BASH_REMATCH[1]}
    if [ "$errors" -ne 0 ]; then
        echo "magic-drc $cell: FAIL ($errors errors: $(tail -n +2 "$report" | head -n 5 | paste -sd ';' -))"
        status=1
    else
        echo "magic-drc $cell: 0 errors"
    fi
done
exit $status
