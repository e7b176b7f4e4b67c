#!/bin/sh
# Run the probe decks: each committed deck is a template; fill in $PDK_ROOT
# and the corner, and run it in its own folder build/probes/DECK-CORNER/.
#   benches/probes/run.sh [DECK ...]      (default: every deck here)
#   CORNERS="tt" benches/probes/run.sh tg_chain
# Each folder gets the filled deck, its log, DECK.results (the name = value
# lines) and run.txt (command, date, simulator).
set -eu
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
here=$(cd "$(dirname "$0")" && pwd)
top=$(cd "$here/../.." && pwd)
decks=${*:-"gdi_swing tg_chain"}
corners=${CORNERS:-"tt ss"}

for deck in $decks; do
  for corner in $corners; do
    # the project's two corners: process, supply, temperature
    case $corner in
      tt) vdd=1.8; temp=25 ;;
      ss) vdd=1.6; temp=100 ;;
      *) echo "unknown corner $corner" >&2; exit 2 ;;
    esac
    dir=$top/build/probes/$deck-$corner
    mkdir -p "$dir"
    # the kit's ngspice settings: BSIM nf/W compatibility, no model checks
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > "$dir/.spiceinit"
    sed -e "s|\$PDK_ROOT|$PDK_ROOT|g" -e "s|@CORNER@|$corner|g" \
        -e "s|@VDD@|$vdd|g" -e "s|@TEMP@|$temp|g" "$here/$deck.sp" > "$dir/$deck.sp"
    {
      echo "command = benches/probes/run.sh $deck (CORNERS=$corner)"
      echo "date = $(date -u '+%Y-%m-%d %H:%M UTC')"
      echo "simulator = $(ngspice -v 2>/dev/null | grep -o 'ngspice-[0-9]*' | head -1)"
      echo "corner = $corner, vdd = $vdd V, temp = $temp C"
    } > "$dir/run.txt"
    echo "run $deck at $corner"
    start=$(date +%s)
    (cd "$dir" && ngspice -b "$deck.sp" > "$deck.log" 2>&1) || { tail -20 "$dir/$deck.log"; exit 1; }
    echo "seconds = $(( $(date +%s) - start ))" >> "$dir/run.txt"
    if grep -q -i '^error' "$dir/$deck.log"; then
      grep -i '^error' "$dir/$deck.log" | head -5 >&2; exit 1
    fi
    grep -E '^[A-Za-z0-9_.]+ = ' "$dir/$deck.log" > "$dir/$deck.results"
  done
done
