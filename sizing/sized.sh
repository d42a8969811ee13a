#!/bin/sh
# Bench figures of one size on its own layout, beside size's prediction of
# it. The size is set into a copy of the committed tree under build/sized
# with the figures that size predicts for it (device tables of this tree),
# and the nominal retention and read benches run at tt and sf through plain
# ngspice, ending with compare:
#   sizing/sized.sh "0.42 0.35 0.42 0.25 -0.95" -tret 1m
# The first word lists MW W and L, MR W and L (um) and VNEG (V), and the
# others are options of bugram size.
set -eu
cd "$(dirname "$0")/.."
root=$(pwd)
[ $# -gt 0 ] || { echo "usage: sizing/sized.sh \"MW_W MW_L MR_W MR_L VNEG\" [size options]" >&2; exit 1; }
[ -d build/tables ] || { echo "sized: no device tables in build/tables; run bugram size once first" >&2; exit 1; }
size=$1
shift
copy=build/sized
rm -rf "$copy"
mkdir -p "$copy"
git archive HEAD | tar -x -C "$copy"
cd "$copy"
cat >predict.tcl <<'TCL'
lappend auto_path tcl
package require bugram
set arguments [lassign $argv tables size]
set options [::bugram::size::Options [concat $arguments [list -tables $tables]]]
set result [::bugram::size::predict $options [concat $size 0]]
::bugram::size::write designs/gc2t.tcl $options $result
puts -nonewline [::bugram::size::report $options $result]
TCL
tclsh predict.tcl "$root/build/tables" "$size" "$@"
make layout >build.txt 2>&1 || { echo "sized: the layout failed, see $copy/build.txt" >&2; exit 1; }
bin/bugram bench gc2t -corners tt,sf -mc 0 -benches "retention read" -path ngspice
