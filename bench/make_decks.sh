#!/bin/sh
# writes the decode decks and the block power deck from bench/pattern.py
cd "$(dirname "$0")"
deck() {
  # $1 pattern, $2 title, $3 bits, $4 the rig that runs it
  printf '%s\n' "$2" "* written by bench/make_decks.sh" "" ".param amp_mv=10" ".param first_slot=2" ".param bits=$3" ""
  python3 pattern.py "$1" | tail -n +2
  printf '%s\n' "" ".include $4" ".end"
}
deck prbs5 "tsumi decode, 31-bit prbs5 of ra-ook gaussian pulses at 100 mpps" 31 decode_rig.spice > decode.spice
deck long "tsumi decode, 40 ones then 10 zeros of ra-ook gaussian pulses at 100 mpps" 50 decode_rig.spice > decode_long.spice
deck prbs5 "tsumi power of each block and the signal at each stage, the 31-bit prbs5 of decode" 31 block_power_rig.spice > block_power.spice
