#!/usr/bin/env bash
# Netlist one schematic
# Usage: xschem/netlist.sh cell|bench KIT NAME OUTPUT
#   cell   xschem/NAME.sch as a .subckt for design/KIT/NAME.spice (make schematics)
#   bench  xschem/tb_NAME.sch as a deck for benches/NAME.sp (make benches)
# xschem carries on past a garbled schematic, a missing symbol or a failed attribute and still exits 0,
# so any message beyond its start-up lines fails the run, as xschem/netlist.tcl's own checks do.
set -uo pipefail
cd "$(dirname "$0")/.."

if [ $# -ne 4 ]; then
    echo "usage: xschem/netlist.sh cell|bench KIT NAME OUTPUT" >&2
    exit 2
fi
mode=$1 kit=$2 name=$3 output=$4
command -v xschem >/dev/null || { echo "netlist: FAIL $name ($kit): xschem is not on PATH" >&2; exit 1; }

# Run xschem without a display and read everything it says. It gets a home folder of its own under
# build/: it crashes without HOME, and it writes its start-up files there.
mkdir -p "build/xschem/$kit" build/xschem/home
log="build/xschem/$kit/$mode-$name.log"
HOME="$PWD/build/xschem/home" LSL_KIT=$kit LSL_MODE=$mode LSL_NAME=$name LSL_OUTPUT=$output \
    xschem --rcfile xschem/xschemrc -x -q -r --pipe --script xschem/netlist.tcl >"$log" 2>&1
status=$?

# Keep only what a clean run would not print
unexpected=$(grep -v -E '^(Using run time directory XSCHEM_SHAREDIR|Sourcing .*(init file|xschemrc)$|Created .*/build/xschem/home/\.xschem dir|netlist: xschem/)' "$log")
if [ $status -ne 0 ] || [ -n "$unexpected" ]; then
    echo "netlist: FAIL $name ($kit): xschem exit status $status" >&2
    [ -n "$unexpected" ] && echo "$unexpected" >&2
    rm -f "$output"
    exit 1
fi
grep '^netlist: ' "$log"
