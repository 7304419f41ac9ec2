"""Writes the PWL symbol lines of the decode decks: data times polarity, one 10 ns slot each."""

import random
import sys

SLOT = 10e-9
EDGE = 10e-12


def prbs5():
    state = [1, 1, 1, 1, 1]
    bits = []
    for _ in range(31):
        bits.append(state[4])
        state = [state[4] ^ state[2]] + state[:4]
    return bits


def polarities(count, seed=5):
    draw = random.Random(seed)
    return [draw.choice([1, -1]) for _ in range(count)]


def pwl(symbols, lead=2):
    points = ["0 0", f"{lead * SLOT - EDGE:.7g} 0"]
    for index, symbol in enumerate(symbols):
        start = (lead + index) * SLOT
        points.append(f"{start + EDGE:.7g} {symbol}")
        points.append(f"{start + SLOT - EDGE:.7g} {symbol}")
    end = (lead + len(symbols)) * SLOT
    points.append(f"{end:.7g} 0")
    lines = []
    for first in range(0, len(points), 6):
        lines.append("+ " + " ".join(points[first:first + 6]))
    return "\n".join(lines)


if __name__ == "__main__":
    name = sys.argv[1] if len(sys.argv) > 1 else "prbs5"
    lead = int(sys.argv[2]) if len(sys.argv) > 2 else 2
    if name == "prbs5":
        bits = prbs5()
    elif name == "long":
        bits = [1] * 40 + [0] * 10
    elif name.startswith("sync"):
        # a preamble of 64 ones, then the prbs5 repeated to the given count of data bits
        count = int(name[4:] or 31)
        bits = [1] * 64 + (prbs5() * 4)[:count]
    else:
        raise SystemExit(f"unknown pattern {name}")
    signs = polarities(len(bits))
    print(f"* {name} symbols")
    print("vsym sym 0 pwl")
    print(pwl([bit * sign for bit, sign in zip(bits, signs)], lead))
