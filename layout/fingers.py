"""Fold the fingers of Magic's extraction back into one device each, for simulation.

Magic writes every finger of a drawn transistor as its own instance, so the extracted LNA core
carries 176 BSIM4 instances where its schematic has nine, and a transient of the receiver runs
about five times slower. Fingers in parallel (same gate, bulk, model, w and l, and the same two
diffusion nets in either order) are electrically one device of m = N: this writes each group as
one instance with m = N, its diffusion areas and perimeters the group's mean, so the summed
junction capacitance is unchanged, and mult = N, which the kit's mismatch term divides by
(sqrt(l w mult)), so each group keeps the mismatch of N fingers rather than of one. Every
wiring capacitor and resistor line is copied as it stands.

usage: python3 layout/fingers.py EXTRACTED.spice OUT.spice
"""
import re
import sys

FET = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")


def params(text):
    """'ad=0.62 pd=3.5 w=3.1' -> dict of floats; a token without '=' is an error."""
    out = {}
    for token in text.split():
        key, sep, value = token.partition("=")
        if not sep:
            raise ValueError(f"unparsed parameter {token!r}")
        out[key.lower()] = float(value)
    return out


def fold(lines):
    """The netlist's lines with parallel fingers folded; returns (lines, fingers in, devices out)."""
    groups = {}
    order = []
    out = []
    fingers = 0
    for line in lines:
        match = FET.match(line.strip())
        if not match:
            out.append(line.rstrip("\n"))
            continue
        name, d, g, s, b, model, rest = match.groups()
        p = params(rest)
        if "m" in p or "mult" in p or p.get("nf", 1) != 1:
            raise ValueError(f"{name}: already multiplied, not a single finger")
        if s < d:  # one order for the two diffusion nets, with their areas swapped to follow
            d, s = s, d
            p["ad"], p["as"], p["pd"], p["ps"] = p["as"], p["ad"], p["ps"], p["pd"]
        key = (d, g, s, b, model, p["w"], p["l"])
        if key not in groups:
            groups[key] = (name, [])
            order.append(key)
            out.append(key)  # placeholder, written once the group is complete
        groups[key][1].append(p)
        fingers += 1
    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        d, g, s, b, model, w, l = item
        name, members = groups[item]
        n = len(members)
        mean = {k: sum(m[k] for m in members) / n for k in ("ad", "pd", "as", "ps")}
        text.append(
            f"{name} {d} {g} {s} {b} {model} ad={mean['ad']:.6g} pd={mean['pd']:.6g} "
            f"as={mean['as']:.6g} ps={mean['ps']:.6g} w={w:g} l={l:g} mult={n} m={n}"
        )
    return text, fingers, len(order)


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1])
    with open(argv[1]) as f:
        lines = f.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"{argv[1]}: no subcircuit")
    text, fingers, devices = fold(lines)
    if fingers == 0:
        sys.exit(f"{argv[1]}: no transistors found")
    with open(argv[2], "w") as f:
        f.write(f"* written by layout/fingers.py from {argv[1]}: {fingers} fingers as {devices} devices\n")
        f.write("\n".join(text) + "\n")
    print(f"{argv[2]}: {fingers} fingers as {devices} devices")


if __name__ == "__main__":
    main(sys.argv)
