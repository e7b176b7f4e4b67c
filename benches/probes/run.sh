#!/bin/sh
# Probe deck runner

set -eu
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
here=$(cd "$(dirname "$0")" && pwd)
top=$(cd "$here/../.." && pwd)

# take the decks named (default: both) at the corners in CORNERS (default: tt ss)
decks=${*:-"gdi_swing tg_chain"}
corners=${CORNERS:-"tt ss"}

for deck in $decks; do
  for corner in $corners; do
    # set the corner's supply and temperature
    case $corner in
      tt) vdd=1.8; temp=25 ;;
      ss) vdd=1.6; temp=100 ;;
      *) echo "unknown corner $corner" >&2; exit 2 ;;
    esac

    # fill in the deck in its own folder, with the kit's ngspice settings
    dir=$top/build/probes/$deck-$corner
    mkdir -p "$dir"
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > "$dir/.spiceinit"
    sed -e "s|\$PDK_ROOT|$PDK_ROOT|g" -e "s|@CORNER@|$corner|g" \
        -e "s|@VDD@|$vdd|g" -e "s|@TEMP@|$temp|g" "$here/$deck.sp" > "$dir/$deck.sp"

    # record the run
    {
      echo "command = benches/probes/run.sh $deck (CORNERS=$corner)"
      echo "date = $(date -u '+%Y-%m-%d %H:%M UTC')"
      echo "simulator = $(ngspice -v 2>/dev/null | grep -o 'ngspice-[0-9]*' | head -1)"
      echo "corner = $corner, vdd = $vdd V, temp = $temp C"
    } > "$dir/run.txt"

    # run ngspice with stderr in DECK.err, because ngspice buffers stdout and not
    # stderr, and one log would interleave the two
    echo "run $deck at $corner"
    start=$(date +%s)
    (cd "$dir" && ngspice -b "$deck.sp" > "$deck.log" 2> "$deck.err") || {
      tail -20 "$dir/$deck.log" "$dir/$deck.err"; exit 1; }
    echo "seconds = $(( $(date +%s) - start ))" >> "$dir/run.txt"

    # fail on an error in either log
    if grep -q -i '^error' "$dir/$deck.log" "$dir/$deck.err"; then
      grep -i '^error' "$dir/$deck.log" "$dir/$deck.err" | head -5 >&2; exit 1
    fi

    # keep the name = value lines
    grep -E '^[A-Za-z0-9_.]+ = ' "$dir/$deck.log" > "$dir/$deck.results"
  done
done
