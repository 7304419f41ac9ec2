#!/bin/sh
# writes the decode decks, the block power deck and the readiness decode deck from bench/pattern.py
cd "$(dirname "$0")"
deck() {
  # $1 pattern, $2 title, $3 bits, $4 the rig that runs it, $5 the slot of the first bit (2 unless given)
  lead=${5:-2}
  printf '%s\n' "$2" "* written by bench/make_decks.sh" "" ".param amp_mv=10" ".param first_slot=$lead" ".param bits=$3" ""
  python3 pattern.py "$1" "$lead" | tail -n +2
  printf '%s\n' "" ".include $4" ".end"
}
deck prbs5 "tsumi decode, 31-bit prbs5 of ra-ook gaussian pulses at 100 mpps" 31 decode_rig.spice > decode.spice
deck long "tsumi decode, 40 ones then 10 zeros of ra-ook gaussian pulses at 100 mpps" 50 decode_rig.spice > decode_long.spice
deck prbs5 "tsumi power of each block and the signal at each stage, the 31-bit prbs5 of decode" 31 block_power_rig.spice > block_power.spice
deck prbs5 "tsumi decode after power-up, the 31-bit prbs5 of decode with its first pulse 2 us after a 1 us supply ramp" 31 readiness_decode_rig.spice 300 > readiness_decode.spice
deck sync31 "tsumi pulse synchronisation, a preamble of 64 ones then the 31-bit prbs5, clock at any phase" 95 sync_rig.spice 4 > sync.spice
deck sync100 "tsumi pulse synchronisation over a 100-bit burst, a preamble of 64 ones then the prbs5 repeated" 164 sync_rig.spice 4 > sync_long.spice
