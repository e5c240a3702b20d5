#!/usr/bin/env python3
"""Read access and clock to Q, the slowest bit of every read, SAE's margin over the latch's decision,
and the bitline precharge ahead of each read, from the lines a deck logs."""

import sys

from runlog import PickError, number, run


def parse_edges(text):
    """{read: {"rwl": t, "clk": t or None, "sae": (rise, fall) or None, "q": {bit: t},
    "precharge": {bit: VDD - V(RBL) in mV}}} from access_read, access_sae, access_bit and precharge_bit lines."""
    reads = {}
    expected = None
    precharge = []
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
            reads[read] = {"clk": clock, "rwl": times[-1], "sae": None, "pre_n": None, "q": {}, "precharge": {}}
        elif words[0] == "access_sae":
            if len(words) != 4:
                raise PickError(f"garbled line: {line!r}")
            read = int(number(words[1], line))
            if read not in reads or reads[read]["sae"] is not None:
                raise PickError(f"SAE of read {read} logged twice or before its read line")
            reads[read]["sae"] = (number(words[2], line), number(words[3], line))
        elif words[0] == "access_precharge":
            if len(words) != 4:
                raise PickError(f"garbled line: {line!r}")
            read = int(number(words[1], line))
            if read not in reads or reads[read]["pre_n"] is not None:
                raise PickError(f"PRE_N of read {read} logged twice or before its read line")
            reads[read]["pre_n"] = (number(words[2], line), number(words[3], line))
        elif words[0] == "precharge_bit":
            if len(words) != 4:
                raise PickError(f"garbled line: {line!r}")
            precharge.append((int(number(words[1], line)), int(number(words[2], line)), number(words[3], line)))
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
    for key in ("sae", "pre_n"):
        if len({read[key] is None for read in reads.values()}) != 1:
            raise PickError(f"some reads log {key.upper()} and some do not")
    for read, bit, droop in precharge:
        if read not in reads or bit in reads[read]["precharge"]:
            raise PickError(f"precharge of read {read}, bit {bit}: no such read, or logged twice")
        reads[read]["precharge"][bit] = droop
    if precharge and {len(read["precharge"]) for read in reads.values()} != {widths.pop()}:
        raise PickError("the precharge lines do not cover every bit of every read")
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
    result.update(sense_figures(reads))
    result.update(precharge_figures(reads))
    return result


def sense_figures(reads):
    """SAE's width, the latch and hold latch's decision (SAE rising to the last Q edge of the read),
    and SAE's fall after that Q edge, the smallest over all reads. SAE must rise after the
    wordline falls and fall after it rises."""
    if next(iter(reads.values()))["sae"] is None:
        return {}
    widths, decisions, margins = [], [], []
    for number_, read in sorted(reads.items()):
        rise, fall = read["sae"]
        if not read["rwl"] < rise < fall:
            raise PickError(f"read {number_}: SAE edge missing or out of order")
        last_q = max(read["q"].values())
        if last_q <= rise:
            raise PickError(f"read {number_}: a Q edge ahead of SAE")
        widths.append(fall - rise)
        decisions.append(last_q - rise)
        margins.append(fall - last_q)
    result = {
        "rwl_to_sae_ns": max(read["sae"][0] - read["rwl"] for read in reads.values()) * 1e9,
        "sae_width_ns": min(widths) * 1e9,
        "sense_decide_ns": max(decisions) * 1e9,
        "sae_margin_ns": min(margins) * 1e9,
    }
    if next(iter(reads.values()))["pre_n"] is not None:
        result.update(precharge_timing(reads))
    return result


def precharge_timing(reads):
    """PRE_N rising ahead of the wordline, and PRE_N falling, which turns the precharge on, after SAE
    falls, the smallest of each over all reads. A PRE_N that falls while SAE is high gives a negative
    figure."""
    ahead, after = [], []
    for number_, read in sorted(reads.items()):
        off, on = read["pre_n"]
        if not 0 < off < read["sae"][0] < on:
            raise PickError(f"read {number_}: PRE_N edge missing or out of order")
        ahead.append(read["rwl"] - off)
        after.append(on - read["sae"][1])
    return {"pre_n_off_before_rwl_ns": min(ahead) * 1e9, "pre_n_on_after_sae_ns": min(after) * 1e9}


def precharge_figures(reads):
    """The largest distance of a read bitline from VDD, either side, as the precharge ends, in mV."""
    levels = [abs(below) for read in reads.values() for below in read["precharge"].values()]
    if not levels:
        return {}
    return {"rbl_precharge_mv": max(levels)}


def main(argv):
    return run(argv, "access_pick", lambda text: figures(parse_edges(text)))

if __name__ == "__main__":
    sys.exit(main(sys.argv))
