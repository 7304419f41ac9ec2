#!/bin/sh
# writes the two decode decks from bench/pattern.py
cd "$(dirname "$0")"
deck() {
  printf '%s\n' "$2" "* written by bench/make_decks.sh" "" ".param amp_mv=10" ".param first_slot=2" ".param bits=$3" ""
  python3 pattern.py "$1" | tail -n +2
  printf '%s\n' "" ".include decode_rig.spice" ".end"
}
deck prbs5 "tsumi decode, 31-bit prbs5 of ra-ook gaussian pulses at 100 mpps" 31 > decode.spice
deck long "tsumi decode, 40 ones then 10 zeros of ra-ook gaussian pulses at 100 mpps" 50 > decode_long.spice
