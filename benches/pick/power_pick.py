#!/usr/bin/env python3
"""Read power on the worse data pattern, and the energy of one read, from the windows a deck logs;
where the deck also meters each block's supply, the energy of a read block by block."""

import math
import sys

from runlog import PickError, run

# the blocks' powers are averaged one by one, so their sum may differ from the total by rounding
SUM_TOLERANCE = 0.005


def positive(words, line):
    try:
        value = float(words[-1])
    except ValueError:
        raise PickError(f"garbled line: {line!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise PickError(f"not a positive number: {line!r}")
    return value


def parse_windows(text):
    """({pattern: power_mw}, period_ns) from power_reads and power_period_ns lines."""
    powers = {}
    period = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("power_reads", "power_period_ns"):
            continue
        value = positive(words, line)
        if words[0] == "power_reads":
            if len(words) != 3 or words[1] in powers:
                raise PickError(f"garbled or repeated line: {line!r}")
            powers[words[1]] = value
        else:
            if len(words) != 2:
                raise PickError(f"garbled line: {line!r}")
            period = value
    if len(powers) < 2:
        raise PickError(f"{len(powers)} data patterns logged, two or more expected")
    if period is None:
        raise PickError("no read period logged")
    return powers, period


def parse_blocks(text, powers):
    """({pattern: {block: power_mw}}, {pattern: rbl_swing_v}, vdd) from power_block, rbl_swing and
    power_vdd_v lines; empty when the deck meters no block. Every pattern must log the same blocks,
    adding up to its total power."""
    blocks, swings, vdd = {}, {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("power_block", "rbl_swing", "power_vdd_v"):
            continue
        value = positive(words, line)
        if words[0] == "power_block":
            if len(words) != 4 or words[2] in blocks.setdefault(words[1], {}):
                raise PickError(f"garbled or repeated line: {line!r}")
            blocks[words[1]][words[2]] = value
        elif words[0] == "rbl_swing":
            if len(words) != 3 or words[1] in swings:
                raise PickError(f"garbled or repeated line: {line!r}")
            swings[words[1]] = value
        else:
            if len(words) != 2:
                raise PickError(f"garbled line: {line!r}")
            vdd = value
    if not blocks and not swings:
        return {}, {}, vdd
    if set(blocks) != set(powers):
        raise PickError(f"blocks logged for {sorted(blocks)}, power for {sorted(powers)}")
    names = {tuple(sorted(split)) for split in blocks.values()}
    if len(names) != 1:
        raise PickError(f"the patterns log different blocks: {sorted(names)}")
    for pattern, split in blocks.items():
        total = sum(split.values())
        if abs(total - powers[pattern]) > SUM_TOLERANCE * powers[pattern]:
            raise PickError(f"{pattern}: the blocks add up to {total:.6g} mW, the supplies to {powers[pattern]:.6g} mW")
    if set(swings) != set(powers):
        raise PickError(f"RBL swing logged for {sorted(swings)}, power for {sorted(powers)}")
    if vdd is None:
        raise PickError("no supply voltage logged")
    return blocks, swings, vdd


def figures(powers, period_ns, blocks=None, swings=None, vdd=None):
    worst = max(powers, key=powers.get)
    result = {f"power_{name}_mw": value for name, value in sorted(powers.items())}
    result["power_mw"] = powers[worst]
    # mW times ns is pJ
    result["energy_per_read_pj"] = powers[worst] * period_ns
    for block, value in (blocks or {}).get(worst, {}).items():
        result[f"energy_{block}_pj"] = value * period_ns
    if swings and "bitlines" in blocks[worst]:
        # the column supply's charge a read for each volt of RBL swing, pJ / V / V = pF
        charge_pc = blocks[worst]["bitlines"] * period_ns / vdd
        result["bitline_charge_ff"] = charge_pc / swings[worst] * 1000
    return result, worst


def pick(text):
    powers, period = parse_windows(text)
    blocks, swings, vdd = parse_blocks(text, powers)
    return figures(powers, period, blocks, swings, vdd)[0]


def main(argv):
    return run(argv, "power_pick", pick)

if __name__ == "__main__":
    sys.exit(main(sys.argv))
