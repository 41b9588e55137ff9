#!/bin/sh
# Writes tests/faults/NAME.patch from tests/faults/NAME.source. The source
# patches the layout generator of one cell. The fault patch adds the layout
# that the patched generator writes, so that signoff plants the fault without
# running the generator, which for newt_dfrbp_1 routes the cell for minutes.
set -eu

[ $# -eq 1 ] || { echo "usage: tests/faults/layout_fault.sh NAME" >&2; exit 2; }
name=$1
root=$(cd "$(dirname "$0")/../.." && pwd)
source=$root/tests/faults/$name.source
target=$root/tests/faults/$name.patch
[ -r "$source" ] || { echo "layout_fault.sh: $source is missing" >&2; exit 1; }
cell=$(sed -n 's|^--- a/cells/\([A-Za-z0-9_]*\)/draw_layout\.tcl.*|\1|p' "$source" | head -n 1)
[ -n "$cell" ] || { echo "layout_fault.sh: $source patches no cells/CELL/draw_layout.tcl" >&2; exit 1; }
folder=cells/$cell
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Committed files and patched copies
for side in a b; do
    mkdir -p "$work/$side/$folder"
    for file in draw_layout.tcl $cell.spice $cell.mag; do
        git -C "$root" show "HEAD:$folder/$file" > "$work/$side/$folder/$file"
    done
    mkdir -p "$work/$side/tech"
    git -C "$root" show HEAD:tech/draw.tcl > "$work/$side/tech/draw.tcl"
done
patch -s -p1 -d "$work/b" < "$source"
tclsh "$work/b/$folder/draw_layout.tcl" "$work/b/$folder/$cell.mag"

# Header of the source, then every changed file
{
    echo "Deliberate test bug, written by tests/faults/layout_fault.sh $name from $name.source; do not edit."
    sed -n '/^--- /q;p' "$source"
    cd "$work"
    for file in draw_layout.tcl $cell.spice $cell.mag; do
        diff -u --label "a/$folder/$file" --label "b/$folder/$file" "a/$folder/$file" "b/$folder/$file" || true
    done
} > "$target"
echo "layout_fault.sh: wrote $target"
