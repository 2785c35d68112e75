#!/usr/bin/env bash
# Writes the planted-fault patches of tests/faults/ against the current schematics and layout
# script (make fault-patches). Each fault is a header and a set of sed edits on a scratch copy.
set -euo pipefail
cd "$(dirname "$0")/.."
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

# fault NAME HEADER FILE SED [FILE SED ...]
fault() {
    local name=$1 header=$2
    shift 2
    rm -rf "$scratch/tree"
    mkdir "$scratch/tree"
    cp -r xschem layout "$scratch/tree/"
    (
        cd "$scratch/tree"
        git init -q && git add -A && git -c user.name=faults -c user.email=faults@localhost commit -qm base
        while [ $# -gt 0 ]; do
            cp "$1" "$1.before"
            sed -i "$2" "$1"
            if cmp -s "$1" "$1.before"; then
                echo "fault $name: '$2' changed nothing in $1" >&2
                exit 1
            fi
            rm "$1.before"
            shift 2
        done
        { printf '%s\nWritten by tools/fault_patches.sh; make fault-patches renews it.\n\n' "$header"; git diff; } > "$OLDPWD/tests/faults/$name.patch"
    )
    echo "wrote tests/faults/$name.patch"
}

fault itest_mirror "Deliberate test bug: the ITEST test mirror is drawn at twice its unit count.
Each of the eight MTEST fingers is drawn as two, in the schematic and in the layout script
together, so MTEST has eight tail units instead of four, ITEST reads the whole tail current,
and the trim search aims the tail at about half its value and pins at code 0000 with the
target out of range. The trimmed UGBW then falls below the ugbw_spread row at tt and ss, and
the in_range row fails at every corner." \
    xschem/weaktel_bias.sch 's/{name=MTEST\([1-8]\) W=2 L=2 nf=1 /{name=MTEST\1 W=4 L=2 nf=2 /' \
    xschem/weaktel_bias.sch 's/^T {MTEST1 to MTEST8: eight single 2\/2$/T {MTEST1 to MTEST8: sixteen 2\/2 fingers/' \
    xschem/weaktel_bias.sch 's/^fingers, four tail units. Single fingers$/in pairs, eight tail units. Single fingers/' \
    layout/weaktel_bias.tcl 's/^set test_fingers 8$/set test_fingers 16/'

fault cmfb_ratio "Deliberate test bug: the CMFB mirror diode is one unit off its count.
MDIO has three load fingers instead of two, in the schematic and in the layout script together,
so LVS stays clean while the loads copy the diode current at 8/3 instead of 8/2 and the output
CM moves away from VCM_REF." \
    xschem/weaktel_cmfb.sch 's/{name=MDIO W=16 L=1 nf=2 /{name=MDIO W=24 L=1 nf=3 /' \
    xschem/weaktel_cmfb.sch 's/^T {a quarter of one load, same finger} /T {three fingers of the load finger} /' \
    layout/weaktel_core.tcl 's/^set diode_fingers 2$/set diode_fingers 3/'

fault pair_finger "Deliberate test bug: one input-pair finger is wired to the wrong gate.
The first finger of MINP in the top row of the common-centroid pair takes its gate from INN,
in the layout script only, so the drawn core no longer matches its schematic." \
    layout/weaktel_core.tcl 's/^set pair_top    {{MINP INP} /set pair_top    {{MINP INN} /'
