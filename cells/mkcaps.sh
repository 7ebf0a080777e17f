#!/bin/sh
# ---------------------------------------------------------------------------
# mkcaps.sh           Types out the capacitor array's device table
# ---------------------------------------------------------------------------
# Usage: cells/mkcaps.sh > cells/cap_array.cell
set -eu

unit() {
    # name nets width first-comment rest-comment count
    i=1
    while [ $i -le $6 ]; do
        comment=$5
        [ $i -eq 1 ] && comment=$4
        printf "X%-8s %-11s cap_mim_m3_1 W=%s L=%s ; %s\n" "$1$i" "$2" "$3" "$3" "$comment"
        i=$((i + 1))
    done
}

cat <<'EOF'
* ---------------------------------------------------------------------------
* cap_array.cell      MIM capacitors of the channel, both sides
* ---------------------------------------------------------------------------
* Typed out by cells/mkcaps.sh: edit the script and rerun it.
.subckt cap_array sump sumn cinp cinn outp outn vsp vsn vss

* Top plates (c0) face the summing and shunt nodes, bottom plates the input
* switches, outputs and vss, so their substrate load lands on driven nets.

* input capacitors
EOF
unit CINP "sump cinp" 14 "Cin unit, 10 x 400 fF sets the gain against one Cf unit" "Cin unit" 10
unit CINN "sumn cinn" 14 "Cin unit, common centroid with the p side" "Cin unit" 10

cat <<'EOF'

* feedback capacitors
EOF
unit CFP "sump outp" 14 "Cf, one unit beside the centre of the Cin block" "" 1
unit CFN "sumn outn" 14 "Cf, the p unit turned half a turn about the centre" "" 1

cat <<'EOF'

* damping capacitors across the pseudo-resistors
EOF
unit CDP "sump vsp" 14 "Cd unit, 7 x 400 fF damps the stabilizer loop" "Cd unit" 7
unit CDN "sumn vsn" 14 "Cd unit, matched to the p side" "Cd unit" 7

cat <<'EOF'

* shunt capacitors
* The kit's generator draws at most 30 by 30 um, so each 5 pF of the shunt
* is four 25 um units, 1.27 pF each with their edges.
EOF
unit CSP "vsp vss" 25 "Cs unit, 40 x 1.27 pF sets the stabilizer's integrator" "Cs unit" 40
unit CSN "vsn vss" 25 "Cs unit, matched to the p side" "Cs unit" 40

echo ".ends"
