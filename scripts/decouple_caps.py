#!/usr/bin/env python3
"""Decouple an extracted netlist's smallest coupling capacitors to ground.

A coupling capacitor under the threshold, between two nets of which neither is the ground net,
is taken out and its value added to a grounded capacitor at each of its two nets (the other net
held still, as a Miller factor of one). Each net then sees the same capacitance as before, while
the circuit matrix loses the off-diagonal entries. Devices, resistors, larger capacitors and their
order are kept, so that mismatch draws stay those of the full extraction.

The decoupled capacitance is printed; the script fails when it is more than --max-share of the
netlist's capacitance, so that a changed layout can't move a large part of it unseen.

Run: python3 scripts/decouple_caps.py build/extracted/ladder.spice -o build/extracted/ladder_core.spice
"""

import argparse
import sys
from pathlib import Path

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


class NetlistError(Exception):
    pass


def value(text, number):
    """A capacitor value: a plain number, or one with a SPICE scale suffix."""
    word = text.lower()
    scale = 1.0
    if word and word[-1] in SUFFIXES:
        scale = SUFFIXES[word[-1]]
        word = word[:-1]
    try:
        farads = float(word) * scale
    except ValueError:
        raise NetlistError(f"line {number}: capacitor value '{text}' is not a number") from None
    if not farads > 0:
        raise NetlistError(f"line {number}: capacitor value '{text}' is not positive")
    return farads


def joined(lines):
    """Lines with '+' continuations joined, each with its first line's number."""
    out = []
    for number, line in enumerate(lines, 1):
        text = line.rstrip("\n")
        if text.startswith("+"):
            if not out:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            out[-1] = (out[-1][0], out[-1][1] + " " + text[1:].strip())
        else:
            out.append((number, text))
    return out


def decouple(lines, ground, below):
    """Return (output lines, total capacitance, decoupled capacitance, caps removed)."""
    entries = joined(lines)
    if not any(text.lower().startswith(".subckt") for _, text in entries):
        raise NetlistError("no .subckt line: not an extracted cell")
    if not any(text.lower().startswith(".ends") for _, text in entries):
        raise NetlistError("no .ends line: the netlist is cut short")

    kept = []  # [number, text, capacitor fields or None]
    grounded = {}  # net -> index in kept of its grounded capacitor
    lumped = {}  # net -> capacitance to add
    total = 0.0
    removed = 0
    for number, text in entries:
        fields = text.split()
        if fields and fields[0][0] in "cC":
            if len(fields) != 4:
                raise NetlistError(f"line {number}: capacitor '{text}' is not 'Cname a b value'")
            name, a, b, raw = fields
            farads = value(raw, number)
            total += farads
            if a == b:
                raise NetlistError(f"line {number}: capacitor {name} has both ends on {a}")
            if ground not in (a, b) and farads < below:
                lumped[a] = lumped.get(a, 0.0) + farads
                lumped[b] = lumped.get(b, 0.0) + farads
                removed += 1
                continue
            kept.append([number, text, [name, a, b, farads]])
            if ground in (a, b):
                net = b if a == ground else a
                grounded.setdefault(net, len(kept) - 1)
        else:
            kept.append([number, text, None])

    if total == 0:
        raise NetlistError("the netlist holds no capacitors")

    extra = []
    for net in sorted(lumped):
        if net in grounded:
            entry = kept[grounded[net]]
            name, a, b, farads = entry[2]
            entry[2][3] = farads + lumped[net]
            entry[1] = f"{name} {a} {b} {entry[2][3]:.6g}"
        else:
            extra.append(f"Cdecoupled{len(extra)} {net} {ground} {lumped[net]:.6g}")

    out = []
    for number, text, _ in kept:
        if text.lower().startswith(".ends") and extra:
            out.append("* grounded capacitors for nets that had none, from decoupled ones")
            out.extend(extra)
            extra = []
        out.append(text)
    return out, total, sum(lumped.values()) / 2, removed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("-o", "--output", type=Path, required=True)
    parser.add_argument("--ground", default="vss", help="the ground net, default vss")
    parser.add_argument("--below", type=float, default=5e-17,
                        help="decouple capacitors under this many farads, default 0.05 fF")
    parser.add_argument("--max-share", type=float, default=0.05,
                        help="largest share of the capacitance that may be decoupled, default 0.05")
    args = parser.parse_args(argv)

    try:
        lines = args.netlist.read_text().splitlines()
        out, total, moved, removed = decouple(lines, args.ground, args.below)
    except (OSError, NetlistError) as error:
        print(f"decouple_caps: {error}", file=sys.stderr)
        return 1
    share = moved / total
    print(f"decoupled {removed} capacitors under {args.below:.3g} F: "
          f"{moved * 1e15:.2f} fF of {total * 1e15:.1f} fF, share = {share:.4f}")
    if share > args.max_share:
        print(f"decouple_caps: share {share:.4f} is over the allowed {args.max_share}",
              file=sys.stderr)
        return 1
    header = [
        f"* generated by scripts/decouple_caps.py from {args.netlist}: do not edit",
        f"* {removed} coupling capacitors under {args.below:.3g} F moved to {args.ground} at both"
        f" ends ({share:.2%} of {total * 1e15:.1f} fF)",
    ]
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text("\n".join(header + out) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
