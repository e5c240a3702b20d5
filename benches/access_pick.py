#!/usr/bin/env python3
"""Read access and clock to Q, the slowest bit of every read, from the edges a deck logs."""

import sys

from runlog import PickError, number, run


def parse_edges(text):
    """{read: {"rwl": t, "clk": t or None, "q": {bit: t}}} from access_read and access_bit lines."""
    reads = {}
    expected = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "access_read":
            # access_read READ TCLK TRWL, or access_read READ TRWL where no clock drives the bench
            if len(words) not in (3, 4):
                raise PickError(f"garbled line: {line!r}")
            read = int(number(words[1], line))
            times = [number(word, line) for word in words[2:]]
            clock = times[0] if len(times) == 2 else None
            reads[read] = {"clk": clock, "rwl": times[-1], "q": {}}
        elif words[0] == "access_bit":
            if len(words) != 4:
                raise PickError(f"garbled line: {line!r}")
            read, bit = int(number(words[1], line)), int(number(words[2], line))
            if read not in reads:
                raise PickError(f"a bit of read {read} before its read line")
            if bit in reads[read]["q"]:
                raise PickError(f"bit {bit} of read {read} logged twice")
            reads[read]["q"][bit] = number(words[3], line)
        elif words[0] == "access_reads_done":
            if len(words) != 2:
                raise PickError(f"garbled line: {line!r}")
            expected = int(number(words[1], line))
    if expected is None:
        raise PickError("the deck did not finish its reads")
    if sorted(reads) != list(range(expected)) or expected < 1:
        raise PickError(f"reads {sorted(reads)} logged, {expected} announced")
    widths = {len(read["q"]) for read in reads.values()}
    if len(widths) != 1 or 0 in widths:
        raise PickError("the reads do not all log the same bits")
    return reads


def figures(reads):
    """The slowest Q edge of all reads, from RWL and, where logged, from CLK. An edge that was not
    found is logged as -1 and fails here, as does a Q edge ahead of its wordline."""
    access = []
    clock_to_q = []
    for number_, read in sorted(reads.items()):
        rwl, clock = read["rwl"], read["clk"]
        if rwl <= 0 or (clock is not None and not 0 < clock < rwl):
            raise PickError(f"read {number_}: clock or wordline edge missing or out of order")
        for bit, edge in sorted(read["q"].items()):
            if edge <= rwl:
                raise PickError(f"read {number_}, bit {bit}: no Q edge after the wordline")
            access.append(edge - rwl)
            if clock is not None:
                clock_to_q.append(edge - clock)
    result = {"t_access_ns": max(access) * 1e9}
    if clock_to_q:
        if len(clock_to_q) != len(access):
            raise PickError("some reads log a clock edge and some do not")
        result["clk_to_q_ns"] = max(clock_to_q) * 1e9
    return result


def main(argv):
    return run(argv, "access_pick", lambda text: figures(parse_edges(text)))

if __name__ == "__main__":
    sys.exit(main(sys.argv))
