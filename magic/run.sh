#!/bin/sh

fail() {
    echo "magic/run.sh: $*" >&2
    exit 1
}

[ $# -eq 2 ] || fail "usage: magic/run.sh gds|lef CELL"
here=$(cd "$(dirname "$0")" && pwd)
case $1 in
    gds|lef) script=$here/$1.tcl ;;
    *) fail "unknown script \"$1\"; expected gds or lef" ;;
esac
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set; Magic needs \$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
rcfile=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
[ -r "$rcfile" ] || fail "the kit's Magic rc file $rcfile is missing"
command -v magic >/dev/null 2>&1 || fail "magic is not on PATH"

# If the script dies before its own exit, for instance on a Tcl syntax error,
# Magic falls back to reading commands from stdin and would exit 0 at its end.
# Feeding it "exit 3" turns that case into a failure.
echo "exit 3" | NEWT_CELL=$2 magic -dnull -noconsole -rcfile "$rcfile" "$script"
status=$?
[ $status -eq 3 ] && fail "magic stopped before the end of $script for cell $2 (see the messages above)"
exit $status
