#!/usr/bin/env bash
# The kit's own KLayout LVS deck on built test cells, a second opinion beside sign-off LVS (Magic + netgen).
# Usage: checks/lvs_klayout.sh KIT CELL...
# Prints "lvs-klayout CELL: match" or "lvs-klayout CELL: MISMATCH (reason)" per cell, and each run's time.
# Exits 0 only if every cell matches; 1 on a mismatch; 2 when it cannot run (tool, file, crash, no verdict).
set -uo pipefail
cd "$(dirname "$0")/.." || exit 2

fail() {
    echo "lvs-klayout: $*" >&2
    exit 2
}

kit_fact() {
    tclsh checks/kitfacts.tcl "$@" || fail "cannot read kit fact '$*' from kits/"
}

# The kits there are, from kits/*.tcl
known_kits() {
    local f names=()
    for f in kits/*.tcl; do names+=("$(basename "$f" .tcl)"); done
    echo "${names[*]}"
}

# The deck's place under $PDK_ROOT is a kit fact (klayout_lvs); a kit without one has no deck wired.
klayout_lvs_deck() {
    local kit=$1 deck
    [[ $kit =~ ^[A-Za-z0-9_]+$ && -f kits/$kit.tcl ]] \
        || fail "unknown kit '$kit' (no kits/$kit.tcl); the kits are: $(known_kits)"
    deck=$(tclsh checks/kitfacts.tcl "$kit" klayout_lvs 2>/dev/null) \
        || fail "kit '$kit' has no KLayout LVS deck wired here (no klayout_lvs in kits/$kit.tcl)"
    echo "$PDK_ROOT/$deck"
}

require_tools() {
    [ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT" ] || fail "PDK_ROOT is not set to a kit folder"
    [ -n "${PYTHON_EXE:-}" ] && [ -x "$PYTHON_EXE" ] || fail "PYTHON_EXE is not set to a Python (the deck's)"
    command -v tclsh >/dev/null || fail "tclsh is not on PATH; it reads the kit file"
    command -v klayout >/dev/null || fail "klayout is not on PATH; the deck runs it"
    "$PYTHON_EXE" -c 'import klayout.db' 2>/dev/null || fail "$PYTHON_EXE has no klayout module"
}

# Element letter of each kit device that the schematics call, as "model letter" lines.
device_letters() {
    local kit=$1 cap nfet pfet
    cap=$(kit_fact "$kit" cap device) && nfet=$(kit_fact "$kit" nfet device) &&
        pfet=$(kit_fact "$kit" pfet device) || exit 2
    printf '%s C\n%s M\n%s M\n' "$cap" "$nfet" "$pfet"
}

# The deck's reader makes devices only from element letters: an X call to a kit device becomes an empty
# black box that its simplify step purges, so the schematic is rewritten with C and M lines here.
schematic_for_deck() {
    local letters=$1 schematic=$2 out=$3
    awk -v letters="$letters" '
        BEGIN { n = split(letters, rows, "\n")
                for (i = 1; i <= n; i++) { split(rows[i], row, " "); letter[row[1]] = row[2] } }
        /^[Xx]/ { model = ""
                  for (i = NF; i > 1; i--) if ($i !~ /=/) { model = $i; break }
                  if (model in letter) $1 = letter[model] substr($1, 2) }
        { print }' "$schematic" > "$out" || fail "cannot write $out"
}

# The comparer's own first message, then the devices and nets it could not match, from the deck's database.
mismatch_reason() {
    "$PYTHON_EXE" - "$1" <<'PY' || echo "reason unreadable; see $1"
import re, sys
import klayout.db as db


def nets_of(device):
    terminals = device.device_class().terminal_definitions()
    return "/".join(device.net_for_terminal(t.id()).name or "?" for t in terminals)


def differing(layout, schematic):
    names = [p.name for p in layout.device_class().parameter_definitions() if p.is_primary]
    values = [(n, schematic.parameter(n), layout.parameter(n)) for n in names]
    return " ".join(f"{n}={s:g} vs {l:g}" for n, s, l in values if s != l)


def lone_devices(pairs):
    layout_only = [("layout", a) for a, b, _ in pairs if b is None]
    return layout_only + [("schematic", b) for a, b, _ in pairs if a is None]


# Unpaired devices on the same nets, and paired ones not matched, differ only in their parameters.
def twins(xref, pairs):
    lone = lone_devices(pairs)
    same_nets = [(a, b) for side_a, a in lone for side_b, b in lone
                 if (side_a, side_b) == ("layout", "schematic") and nets_of(a) == nets_of(b)]
    return same_nets + [(a, b) for a, b, status in pairs if a and b and status != xref.Match]


def circuit_reasons(xref, pair):
    pairs = [(d.first(), d.second(), d.status()) for d in xref.each_device_pair(pair)]
    unequal = twins(xref, pairs)
    named = {(side, d.expanded_name()) for a, b in unequal for side, d in (("layout", a), ("schematic", b))}
    lone = [f"{side} {d.expanded_name()} on {nets_of(d)}"
            for side, d in lone_devices(pairs) if (side, d.expanded_name()) not in named]
    differ = [f"{b.expanded_name()} {differing(a, b)}" for a, b in unequal]
    nets = sorted({(n.first() or n.second()).name for n in xref.each_net_pair(pair)
                   if n.status() != xref.Match})
    return ([f"parameters differ, schematic vs layout: {', '.join(differ)}"] * bool(differ)
            + [f"unpaired devices: {', '.join(lone)}"] * bool(lone)
            + [f"nets not matched: {' '.join(nets)}"] * bool(nets))


path = sys.argv[1]
message = r"M\([EW] B\('((?:[^'\\]|\\.)*)'\)\)"
said = [w.replace("\\'", "'") for w in re.findall(message, open(path).read())]
reasons = said[:1] + [f"+{len(said) - 1} more messages"] * (len(said) > 1)
lvs = db.LayoutVsSchematic()
lvs.read(path)
xref = lvs.xref()
for pair in xref.each_circuit_pair():
    if pair.first() is None or pair.second() is None:
        side = "layout" if pair.first() else "schematic"
        reasons.append(f"circuit {(pair.first() or pair.second()).name} only in {side}")
    else:
        reasons += circuit_reasons(xref, pair)
print("; ".join(reasons) or f"comparer gave no reason; see {path}")
PY
}

# The deck exits 0 on a mismatch too, so its layout log is read for the verdict.
verdict() {
    local log=$1
    if grep -q "Congratulations! Netlists match." "$log" 2>/dev/null; then
        echo match
    elif grep -q "ERROR : Netlists don't match" "$log" 2>/dev/null; then
        echo mismatch
    else
        echo unparsed
    fi
}

# The deck's last lines, so a crash says why without opening its output
deck_error() {
    local lines
    lines=$(grep -v '^[[:space:]]*$' "$1" 2>/dev/null | tail -n 4 | cut -c1-200 | paste -sd '|' -)
    echo "${lines:-the deck printed nothing}"
}

# Top cell present and not empty; prints the reason when it is not
top_cell_problem() {
    "$PYTHON_EXE" - "$1" "$2" <<'PY'
import sys
import klayout.db as db

path, name = sys.argv[1], sys.argv[2]
layout = db.Layout()
try:
    layout.read(path)
except RuntimeError as error:
    print(f"{path} is not readable as GDS: {str(error)[:160]}")
    sys.exit(0)
cell = layout.cell(name)
if cell is None:
    print(f"cell {name} is not in {path}")
elif cell.bbox().empty():
    print(f"top cell {name} in {path} is empty")
PY
}

# Runs the deck on one cell; prints its result line and returns 0 match, 1 mismatch, 2 cannot run.
check_cell() {
    local kit=$1 cell=$2 deck=$3 letters=$4
    # A cell name is a bare word, so the run folder cleared below stays under build/.
    [[ $cell =~ ^[A-Za-z0-9_]+$ ]] || { echo "lvs-klayout $cell: ERROR (bad cell name)"; return 2; }
    local gds=build/$kit/gds/$cell.gds schematic=design/$kit/$cell.spice run=build/$kit/lvs-klayout/$cell
    [ -f "$gds" ] || { echo "lvs-klayout $cell: ERROR (no $gds; make layout KIT=$kit)"; return 2; }
    [ -f "$schematic" ] || { echo "lvs-klayout $cell: ERROR (no $schematic)"; return 2; }
    local problem
    problem=$(top_cell_problem "$gds" "$cell") || problem="cannot read $gds"
    [ -z "$problem" ] || { echo "lvs-klayout $cell: ERROR ($problem)"; return 2; }
    # A stale log from an earlier run must never be read as this run's verdict.
    rm -rf "$run" && mkdir -p "$run" || fail "cannot make $run"
    schematic_for_deck "$letters" "$schematic" "$run/$cell.cdl"
    local start=$EPOCHREALTIME status=0
    "$PYTHON_EXE" "$deck" --layout="$gds" --netlist="$run/$cell.cdl" --topcell="$cell" \
        --run_dir="$run" --run_mode=deep > "$run/run_lvs.out" 2>&1 || status=$?
    awk -v cell="$cell" -v start="$start" -v end="$EPOCHREALTIME" \
        'BEGIN { printf "lvs-klayout time %s: %.1f s wall\n", cell, end - start }'
    if [ "$status" -ne 0 ]; then
        echo "lvs-klayout $cell: ERROR (deck exited $status; last lines: $(deck_error "$run/run_lvs.out"))"
        echo "lvs-klayout: the deck's output is in $run/run_lvs.out" >&2
        return 2
    fi
    case $(verdict "$run/$cell.log") in
        match) echo "lvs-klayout $cell: match"; return 0 ;;
        mismatch) echo "lvs-klayout $cell: MISMATCH ($(mismatch_reason "$run/$cell.lvsdb"))"; return 1 ;;
        *) echo "lvs-klayout $cell: ERROR (no verdict in $run/$cell.log)"; return 2 ;;
    esac
}

main() {
    [ $# -ge 2 ] || fail "usage: checks/lvs_klayout.sh KIT CELL..."
    local kit=$1 deck letters worst=0 status
    shift
    require_tools
    deck=$(klayout_lvs_deck "$kit") || exit 2
    [ -f "$deck" ] || fail "the kit's deck is missing: $deck"
    letters=$(device_letters "$kit") || exit 2
    for cell in "$@"; do
        check_cell "$kit" "$cell" "$deck" "$letters"
        status=$?
        [ "$status" -gt "$worst" ] && worst=$status
    done
    exit "$worst"
}

main "$@"
