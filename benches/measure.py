#!/usr/bin/env python3
"""Figures that the Tayro decks can't compute themselves, from the tables that they write.

Run after a deck, in the project's root, as `python3 benches/measure.py BENCH`; it reads the run folder
from SIGNOFF_DIR and the supply from SIGNOFF_VDD, and prints `name = number` lines. For the power bench it
also reads the figures that the deck printed in its log, run.log, to check the block probes against the supplies.
"""

import itertools
import json
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy

SAMPLE_BEFORE_EDGE_NS = 0.5
UNDECIDED = (0.1, 0.9)
ENABLES = ("pre_n", "wm", "s1", "s2", "s3", "wd", "wl_en", "se")
# half the supply, plus or minus 5% of it
HYSTERESIS = 0.05
WORD_LINE_CLOSED_V = 0.1
# Device thresholds for the ordered edges, in V, from DC sweeps of the kit's nfet_01v8 and pfet_01v8 at each device's
# size: the gate voltage at 100 nA times W/L, no body bias, the lowest of the five process corners at 85 C, less
# 4 sigma of the kit's mismatch. The bus switches had 0.99 V across them, the precharge and the tail of SE 1.98 V.
# A value under a device's own only lengthens its conducting spans, so one set serves every corner.
THRESHOLD_V = {"T1": 0.43, "T2 nfet": 0.47, "T2 pfet": 0.33, "T3": 0.35, "pull-down": 0.46, "precharge": 0.24, "SE": 0.43}
# where the pull-down must still conduct, the highest instead: fs, -40 C, 50 mV across it, plus 4 sigma
PULL_DOWN_HOLDS_V = 0.83
RECYCLER = "xgroup3.xrecycler"
EVERY_GROUP = (0, 1, 2, 3)
# the slice decks simulate only the group at the far end of the word line, whose tanks are the slice's own ports
FAR_GROUP = (3,)
SLICE_TANKS = ("t1", "t2", "t3")
# the power bench's block probes must add up to their supply's own figure within this share of it
PROBE_TOLERANCE = 0.005
# the power bench's energy figures: e_write_SUPPLY_fj for a supply, e_write_SUPPLY_BLOCK_fj for a block on its probe
ENERGY_FIGURE = re.compile(r"e_(write|read)_(vdd|vddb|vddc)(?:_(\w+))?_fj")
# the supplies that the power row adds up; VDDC, the controller's, stays outside it
POWER_SUPPLIES = ("vdd", "vddb")


class MeasureError(Exception):
    pass


def read_table(path):
    """A wrdata table written with wr_singlescale and wr_vecnames: {lower-case name: array}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = [name.lower() for name in lines[0].split()]
    if len(names) < 2 or names[0] != "time":
        raise MeasureError(f"{path}: the first line must name time and the vectors, not {lines[0][:60]!r}")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not rows or any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: every row must hold {len(names)} numbers")
    values = numpy.array(rows)
    if numpy.any(numpy.diff(values[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return {name: values[:, index] for index, name in enumerate(names)}


def vector(table, name):
    for key in (name.lower(), f"v({name.lower()})"):
        if key in table:
            return table[key]
    raise MeasureError(f"the table has no vector {name}")


def level_at(time, signal, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(numpy.interp(when, time, signal))


def crossing(time, signal, level, after, before):
    """The first time in (after, before) at which the signal crosses level, either way, by linear interpolation."""
    inside = numpy.nonzero((time > after) & (time < before))[0]
    if len(inside) < 2:
        raise MeasureError(f"no samples between {after:.4g} and {before:.4g} s")
    above = signal[inside] > level
    changes = numpy.nonzero(above[1:] != above[:-1])[0]
    if not len(changes):
        return None
    first, second = inside[changes[0]], inside[changes[0] + 1]
    return float(time[first] + (level - signal[first]) * (time[second] - time[first]) / (signal[second] - signal[first]))


def bit_errors(table, reads, period_ns, vdd, bits=range(16)):
    """Bits of each read that differ from the word written, sampled just before the next clock edge.

    A level between 10% and 90% of the supply is undecided and counts as an error.
    """
    time, errors = vector(table, "time"), 0
    for read in reads:
        if read.get("word") is None:
            raise MeasureError(f"the read of cycle {read.get('cycle')} has no expected word")
        when = (read["edge_ns"] + period_ns - SAMPLE_BEFORE_EDGE_NS) * 1e-9
        for bit in bits:
            level = level_at(time, vector(table, f"q{bit}"), when) / vdd
            expected = read["word"] >> bit & 1
            errors += UNDECIDED[0] < level < UNDECIDED[1] or (level >= UNDECIDED[1]) != bool(expected)
    return int(errors)


def word_read(table, read, period_ns, vdd, bits=range(16)):
    """The word on Q just before the clock edge after the read; an undecided bit fails."""
    when = (read["edge_ns"] + period_ns - SAMPLE_BEFORE_EDGE_NS) * 1e-9
    word = 0
    for bit in bits:
        level = level_at(vector(table, "time"), vector(table, f"q{bit}"), when) / vdd
        if UNDECIDED[0] < level < UNDECIDED[1]:
            raise MeasureError(f"q{bit} is undecided ({level * vdd:.3f} V) in the read at {read['edge_ns']} ns")
        word |= (level >= UNDECIDED[1]) << bit
    return word


def clock_to_q(table, reads, period_ns, vdd, bits=range(16)):
    """The worst delay from the clock's rise to a Q crossing half the supply, over the given reads and every bit."""
    time, clock, worst = vector(table, "time"), vector(table, "clk"), 0.0
    for read in reads:
        edge = read["edge_ns"] * 1e-9
        start = crossing(time, clock, vdd / 2, edge - 1e-9, edge + 2e-9)
        if start is None:
            raise MeasureError(f"the clock does not rise near {read['edge_ns']} ns")
        for bit in bits:
            end = crossing(time, vector(table, f"q{bit}"), vdd / 2, start, edge + period_ns * 1e-9)
            if end is None:
                raise MeasureError(f"q{bit} does not toggle in the read at {read['edge_ns']} ns")
            worst = max(worst, end - start)
    return worst * 1e9


def logic_levels(signal, vdd):
    """0 or 1 at every sample: a level changes only once it is past half the supply by the hysteresis."""
    marks = numpy.where(signal > vdd * (0.5 + HYSTERESIS), 1, numpy.where(signal < vdd * (0.5 - HYSTERESIS), 0, -1))
    if marks[0] < 0:
        marks[0] = signal[0] > vdd / 2
    held = numpy.maximum.accumulate(numpy.where(marks >= 0, numpy.arange(len(marks)), 0))
    return marks[held]


def rising_edges(time, signal, vdd):
    """The times at which the signal rises through half the supply, one for each low to high change of its level."""
    levels = logic_levels(signal, vdd)
    edges = []
    for index in numpy.nonzero((levels[1:] == 1) & (levels[:-1] == 0))[0] + 1:
        below = index - 1
        while below > 0 and signal[below] > vdd / 2:
            below -= 1
        low, high = signal[below], signal[below + 1]
        edges.append(float(time[below] + (vdd / 2 - low) * (time[below + 1] - time[below]) / (high - low)))
    return edges


def falling_edges(time, signal, vdd):
    return rising_edges(time, vdd - signal, vdd)


def expected_changes(access):
    """How often each enable changes in one access."""
    counts = dict.fromkeys(ENABLES, 0)
    kind = access["kind"]
    if kind == "read":
        counts.update(pre_n=2, wl_en=2, se=2)
    elif kind == "write":
        counts.update(pre_n=2, wm=2, wd=2, wl_en=2)
        if access["recycle"]:
            counts.update(s1=4, s2=4, s3=4)
    elif kind != "idle":
        raise MeasureError(f"unknown access kind {kind!r}")
    return counts


def sequence_errors(table, prefix, accesses, first_edge_ns, period_ns, vdd):
    """Enables high at a rising clock edge, and accesses in which an enable changes a wrong number of times.

    A clock edge that belongs to no access in the list is an idle cycle, in which no enable may change.
    Returns the count and a line for each error.
    """
    time = vector(table, "time")
    edges = rising_edges(time, vector(table, "clk"), vdd)
    if not edges:
        raise MeasureError("the clock never rises")
    owners = {}
    for edge in edges:
        index = round((edge * 1e9 - first_edge_ns) / period_ns)
        if 0 <= index < len(accesses) and abs(edge * 1e9 - first_edge_ns - index * period_ns) < period_ns / 4:
            owners[edge] = index
    missing = sorted(set(range(len(accesses))) - set(owners.values()))
    if missing:
        raise MeasureError(f"no clock edge starts access {missing[0]}")
    errors = []
    for name in ENABLES:
        levels = logic_levels(vector(table, f"{prefix}.{name}"), vdd)
        changes = time[numpy.nonzero(levels[1:] != levels[:-1])[0] + 1]
        for number, edge in enumerate(edges):
            end = edges[number + 1] if number + 1 < len(edges) else time[-1] + 1.0
            if levels[numpy.searchsorted(time, edge, side="right") - 1]:
                errors.append(f"{name} is high at the clock edge at {edge * 1e9:.2f} ns")
            access = accesses[owners[edge]] if edge in owners else {"kind": "idle"}
            wanted = expected_changes(access)[name]
            found = int(numpy.count_nonzero((changes > edge) & (changes < end)))
            if found != wanted:
                errors.append(f"{name} changes {found} times in the {access['kind']} at {edge * 1e9:.2f} ns, not {wanted}")
    return len(errors), errors


def finite_vector(table, name):
    signal = vector(table, name)
    if not numpy.all(numpy.isfinite(signal)):
        raise MeasureError(f"{name} holds a value that is not a number")
    return signal


def spans_past(time, signal, level, above=True):
    """(start, stop) of each stretch in which the signal is above level, or below it, with the ends interpolated."""
    past = signal > level if above else signal < level
    changes = numpy.nonzero(past[1:] != past[:-1])[0]
    step = time[changes + 1] - time[changes]
    crossings = time[changes] + (level - signal[changes]) * step / (signal[changes + 1] - signal[changes])
    bounds = [float(time[0])] * bool(past[0]) + [float(when) for when in crossings] + [float(time[-1])] * bool(past[-1])
    return list(zip(bounds[0::2], bounds[1::2]))


def merged(spans):
    union = []
    for start, stop in sorted(spans):
        if union and start <= union[-1][1]:
            union[-1] = (union[-1][0], max(union[-1][1], stop))
        else:
            union.append((start, stop))
    return union


def meet(first, second):
    return first[0] < second[1] and second[0] < first[1]


class Switches(NamedTuple):
    """Node names of one recycler: the instance that holds the switch gates, its bus, and its T1, T2 and T3 tanks."""
    gates: str
    bus: str
    tanks: tuple


def nfet_spans(time, gate, source, threshold):
    """When an nfet conducts: its gate a threshold above its source, the lower of its two channel nodes."""
    return spans_past(time, gate - source - threshold, 0.0)


def pfet_spans(time, gate, source, threshold):
    """When a pfet conducts: its gate a threshold below its source, the higher of its two channel nodes."""
    return spans_past(time, source - threshold - gate, 0.0)


def switch_spans(table, switches):
    """When each step switch and the pull-down of one recycler conduct, each judged at its own threshold."""
    time, bus = vector(table, "time"), finite_vector(table, switches.bus)
    t1, t2, t3 = (finite_vector(table, tank) for tank in switches.tanks)

    def gate(node):
        return finite_vector(table, f"{switches.gates}.{node}")

    t2_spans = (nfet_spans(time, gate("s2_gate"), numpy.minimum(bus, t2), THRESHOLD_V["T2 nfet"])
                + pfet_spans(time, gate("s2_n"), numpy.maximum(bus, t2), THRESHOLD_V["T2 pfet"]))
    return {"T1": nfet_spans(time, gate("s1_gate"), numpy.minimum(bus, t1), THRESHOLD_V["T1"]),
            "T2": merged(t2_spans),
            "T3": pfet_spans(time, gate("s3_n"), numpy.maximum(bus, t3), THRESHOLD_V["T3"]),
            "pull-down": nfet_spans(time, gate("wd_gate"), 0.0, THRESHOLD_V["pull-down"])}


def overlap_errors(table, switches):
    """A line for each pair of pulses, on two of T1, T2, T3 and the pull-down, that conduct at the same time."""
    errors = []
    for (first, first_spans), (second, second_spans) in itertools.combinations(switch_spans(table, switches).items(), 2):
        for one, other in itertools.product(first_spans, second_spans):
            if meet(one, other):
                errors.append(f"{first} and {second} conduct together from {max(one[0], other[0]) * 1e9:.3f}"
                              f" to {min(one[1], other[1]) * 1e9:.3f} ns")
    return errors


def switch_gap(table, switches):
    """The least time from one switch's pulse ending to another switch's next pulse starting, in seconds.

    Negative where two pulses overlap; None if no switch hands over to another.
    """
    pulses = sorted((span, name) for name, spans in switch_spans(table, switches).items() for span in spans)
    gaps = []
    for index, ((start, stop), name) in enumerate(pulses):
        following = [other for other, other_name in pulses[index + 1:] if other_name != name and other[0] >= start]
        if following:
            gaps.append(min(other[0] for other in following) - stop)
    return min(gaps) if gaps else None


def precharge_spans(table, prefix, switches, vdd, first_edge):
    """When the precharge conducts (PRE_N a threshold below VDDBL, which every bench holds at vdd), and the T3 switch
    and the sense amplifiers' tails (SE a threshold above VSS) that it must never meet.

    An SE pulse that ends before the first clock edge (first_edge, in s) is left out: the uic start lifts SE above the
    tail's threshold for up to 0.1 ns at 0 s, before any read, while the idle precharge is on.
    """
    time = vector(table, "time")
    precharging = pfet_spans(time, finite_vector(table, f"{prefix}.pre_n"), vdd, THRESHOLD_V["precharge"])
    sensing = nfet_spans(time, finite_vector(table, f"{prefix}.se"), 0.0, THRESHOLD_V["SE"])
    pulses = {"T3 switch": switch_spans(table, switches)["T3"], "SE": [span for span in sensing if span[1] > first_edge]}
    return precharging, pulses


def precharge_errors(table, prefix, switches, vdd, first_edge):
    """A line for each T3 switch pulse and each SE pulse that meets the precharge on."""
    precharging, pulses = precharge_spans(table, prefix, switches, vdd, first_edge)
    errors = []
    for name, spans in pulses.items():
        for span in spans:
            if any(meet(span, on) for on in precharging):
                errors.append(f"the precharge is on during the {name} pulse from {span[0] * 1e9:.3f} to {span[1] * 1e9:.3f} ns")
    return errors


def precharge_gap(table, prefix, switches, vdd, first_edge):
    """The least time between the precharge and a T3 switch or SE pulse, either way round, in seconds.

    Negative where they overlap; None if there is no such pulse or no precharge.
    """
    precharging, pulses = precharge_spans(table, prefix, switches, vdd, first_edge)
    gaps = [pulse[0] - on[1] if on[0] <= pulse[0] else on[0] - pulse[1]
            for spans in pulses.values() for pulse in spans for on in precharging]
    return min(gaps) if gaps else None


def writes(accesses, first_edge_ns, period_ns, words=16):
    """(access, start, stop) of each write, its window running from its clock edge to the next, in s."""
    found = []
    for index, access in enumerate(accesses):
        if access.get("kind") != "write":
            continue
        if access.get("address") not in range(words) or access.get("recycle") not in (0, 1):
            raise MeasureError(f"access {index} is a write without a valid address and mode")
        start = (first_edge_ns + index * period_ns) * 1e-9
        found.append((access, start, start + period_ns * 1e-9))
    return found


def word_line_gaps(table, prefix, accesses, first_edge_ns, period_ns, vdd, events):
    """How long the written row's word line is below 0.1 V before each event of each write.

    events(access, start, stop) gives the write's events as (what, missing, edges): the first of edges is the event,
    and missing is the error line when there is none. The gap runs from the end of the word line's last stretch above
    0.1 V that overlaps the write and starts before the event, so it is negative when the line is still above 0.1 V
    then. Returns the error lines and the smallest gap to each kind of event in s, None where no write has it.
    """
    time = vector(table, "time")
    errors, gaps = [], {}
    for access, start, stop in writes(accesses, first_edge_ns, period_ns):
        name = f"wl{access['address']}"
        line = finite_vector(table, f"{prefix}.{name}")
        where = f"in the write at {start * 1e9:.2f} ns"
        if not numpy.any(line[(time >= start) & (time < stop)] > vdd / 2):
            errors.append(f"{name} does not open {where}")
            continue
        above = [span for span in spans_past(time, line, WORD_LINE_CLOSED_V) if span[1] > start and span[0] < stop]
        for event, missing, edges in events(access, start, stop):
            gaps.setdefault(event, [])
            if not edges:
                errors.append(f"{missing} {where}")
                continue
            before = [span[1] for span in above if span[0] < edges[0]]
            if not before:
                errors.append(f"{name} opens only after {event} {where}")
                continue
            gaps[event].append(edges[0] - before[-1])
            if gaps[event][-1] <= 0:
                errors.append(f"{name} is above {WORD_LINE_CLOSED_V} V when {event} {where}, {gaps[event][-1] * 1e12:.0f} ps")
    return errors, {event: min(found, default=None) for event, found in gaps.items()}


def word_line_margins(table, prefix, accesses, first_edge_ns, period_ns, vdd):
    """The word line's gaps to the lines: to WD falling through half the supply, and to S1 rising through it for the
    up-step of a recycling write. Returns the error lines and the smallest gap to each edge in s, None where no write
    has that edge."""
    time = vector(table, "time")
    wd_falls = falling_edges(time, finite_vector(table, f"{prefix}.wd"), vdd)
    s1_rises = rising_edges(time, finite_vector(table, f"{prefix}.s1"), vdd)

    def events(access, start, stop):
        found = [("WD falls", "WD does not fall", [edge for edge in wd_falls if start < edge < stop][:1])]
        if access["recycle"]:
            found.append(("the S1 up-step starts", "S1 has no up-step", [edge for edge in s1_rises if start < edge < stop][1:2]))
        return found

    errors, gaps = word_line_gaps(table, prefix, accesses, first_edge_ns, period_ns, vdd, events)
    return errors, gaps.get("WD falls"), gaps.get("the S1 up-step starts")


def device_margins(table, prefix, switches, accesses, first_edge_ns, period_ns, vdd):
    """The word line's gaps to the devices: to the pull-down letting go of the bus (its gate below the pull-down's
    highest threshold), and to T1 starting the up-step of a recycling write (its second pulse in the write, by the
    rule of switch_spans). Returns the error lines and the smallest gap to each in s, None where no write has it."""
    time = vector(table, "time")
    holding = nfet_spans(time, finite_vector(table, f"{switches.gates}.wd_gate"), 0.0, PULL_DOWN_HOLDS_V)
    t1 = switch_spans(table, switches)["T1"]

    def events(access, start, stop):
        lets_go = [span[1] for span in holding if start < span[1] < stop][:1]
        found = [("the pull-down lets go", "the pull-down does not let go", lets_go)]
        if access["recycle"]:
            up_step = [span[0] for span in t1 if start < span[0] < stop][1:2]
            found.append(("T1 starts the up-step", "T1 has no up-step", up_step))
        return found

    errors, gaps = word_line_gaps(table, prefix, accesses, first_edge_ns, period_ns, vdd, events)
    return errors, gaps.get("the pull-down lets go"), gaps.get("T1 starts the up-step")


def bus_open_word_line(table, prefix, groups, accesses, first_edge_ns, period_ns, vdd):
    """The highest level of the named groups' buses, over every write, while the written row's word line is open."""
    time = vector(table, "time")
    buses = [finite_vector(table, f"{prefix}.xgroup{group}.bus") for group in groups]
    if not buses:
        raise MeasureError("no group bus is named")
    levels = []
    for access, start, stop in writes(accesses, first_edge_ns, period_ns):
        line = finite_vector(table, f"{prefix}.wl{access['address']}")
        open_line = (time >= start) & (time < stop) & (line > vdd / 2)
        if numpy.any(open_line):
            levels += [float(numpy.max(bus[open_line])) for bus in buses]
    if not levels:
        raise MeasureError("no write opens its word line")
    return max(levels)


def cells_not_at_rail(table, when):
    """The count that the deck's cells_off_rail source gives at the given time.

    A count caught between two samples is rounded up, since a cell crosses a limit there.
    """
    count = level_at(vector(table, "time"), vector(table, "cells_off_rail"), when)
    if not numpy.isfinite(count) or count < -0.01:
        raise MeasureError(f"cells_off_rail reads {count} at {when:.4g} s")
    return int(numpy.ceil(count - 0.01))


def tank_currents(table, groups=4):
    """The mean current into each tank while stopped_window is 1, in nA: {(rail, group): current}."""
    time, window = vector(table, "time"), vector(table, "stopped_window")
    if not numpy.all((window == 0) | (window == 1)):
        raise MeasureError("stopped_window holds a value other than 0 and 1")
    inside = numpy.nonzero(window)[0]
    if len(inside) < 2 or numpy.any(numpy.diff(inside) != 1):
        raise MeasureError("stopped_window must mark one run of at least two samples")
    span = time[inside[-1]] - time[inside[0]]
    currents = {}
    for rail in (1, 2, 3):
        for group in range(groups):
            current = vector(table, f"tank_t{rail}_{group}")[inside]
            if not numpy.all(numpy.isfinite(current)):
                raise MeasureError(f"tank_t{rail}_{group} is not finite in the stopped window")
            charge = numpy.sum((current[1:] + current[:-1]) / 2 * numpy.diff(time[inside]))
            currents[rail, group] = float(charge / span * 1e9)
    return currents


def largest_by_rail(currents):
    """The signed current of largest magnitude on each rail, over the groups."""
    rails = sorted({rail for rail, _ in currents})
    return {rail: max((value for (key, _), value in currents.items() if key == rail), key=abs) for rail in rails}


def deck_values(path):
    """{name: number} of the lines 'name = number' in a deck's log, as its measures print them; the last of each name.

    A name that holds no number (a failed measure) fails.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    values = {}
    for name, word in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", path.read_text(errors="replace")):
        try:
            values[name.lower()] = float(word)
        except ValueError:
            values[name.lower()] = None
    failed = sorted(name for name, value in values.items() if ENERGY_FIGURE.fullmatch(name) and value is None)
    if failed:
        raise MeasureError(f"{path}: {', '.join(failed)} holds no number")
    return values


def energies(values):
    """The energy figures of the power bench, in fJ an access, by supply and by block.

    Returns ({supply: {"write": fJ, "read": fJ}}, {(supply, block): {"write": fJ, "read": fJ}}); each figure needs
    its write and its read, and both supplies of the row and at least one block on each must be there.
    """
    figures = {}
    for name, value in values.items():
        found = ENERGY_FIGURE.fullmatch(name)
        if found:
            kind, supply, block = found.groups()
            if value is None or not numpy.isfinite(value):
                raise MeasureError(f"{name} is not a number")
            figures.setdefault((supply, block), {})[kind] = value
    for (supply, block), figure in figures.items():
        missing = sorted({"write", "read"} - set(figure))
        if missing:
            raise MeasureError(f"the deck prints no e_{missing[0]}_{supply}{'_' + block if block else ''}_fj")
    supplies = {supply: figure for (supply, block), figure in figures.items() if block is None}
    blocks = {key: figure for key, figure in figures.items() if key[1] is not None}
    for supply in POWER_SUPPLIES:
        if supply not in supplies:
            raise MeasureError(f"the deck prints no e_write_{supply}_fj and e_read_{supply}_fj")
        if not any(where == supply for where, _ in blocks):
            raise MeasureError(f"the deck prints no block on {supply}")
    return supplies, blocks


def probe_mismatches(supplies, blocks, tolerance=PROBE_TOLERANCE):
    """A line for each supply and access whose blocks do not add up to the supply's own figure within the tolerance.

    Every supply with a probe is checked, and so is the sum of the supplies of the power row.
    """
    lines = []
    for kind in ("write", "read"):
        pairs = [(supply.upper(), figure[kind], sum(parts[kind] for (where, _), parts in blocks.items() if where == supply))
                 for supply, figure in supplies.items() if any(where == supply for where, _ in blocks)]
        pairs.append((" and ".join(POWER_SUPPLIES).upper(), sum(supplies[supply][kind] for supply in POWER_SUPPLIES),
                      sum(parts[kind] for (where, _), parts in blocks.items() if where in POWER_SUPPLIES)))
        for supply, total, probed in pairs:
            if not abs(probed - total) <= tolerance * abs(total):
                lines.append(f"the probes on {supply} add up to {probed:.1f} fJ a {kind}, against {total:.1f} fJ on the supply")
    return lines


def expectations(name):
    return json.loads(Path("tests/cases", f"{name}.expect.json").read_text())


def run_folder():
    if "SIGNOFF_DIR" not in os.environ or "SIGNOFF_VDD" not in os.environ:
        raise MeasureError("SIGNOFF_DIR and SIGNOFF_VDD must be set, as signoff sets them for a post script")
    return Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])


def checks(name, prefix, groups, stimulus=None, tanks=None):
    """Reads the bench's table, prints the start state, the enable sequence, the ordered edges and the bus under the
    open word line, and returns the table. A bench that runs another bench's stimulus names it, and a bench whose far
    group's tanks are not the core's t1_3, t2_3 and t3_3 names them."""
    folder, vdd = run_folder()
    table, expect = read_table(folder / f"{name}.dat"), expectations(stimulus or name)
    accesses, timing = expect["accesses"], (expect["first_edge_ns"], expect["period_ns"])
    print(f"cells_not_at_rail = {cells_not_at_rail(table, expect['start_state_ns'] * 1e-9)}")
    count, errors = sequence_errors(table, prefix, accesses, *timing, vdd)
    for error in errors[:20]:
        print(f"measure.py: {error}", file=sys.stderr)
    print(f"sequence_errors = {count}")

    # ordered edges
    far = FAR_GROUP[0]
    switches = Switches(f"{prefix}.{RECYCLER}", f"{prefix}.xgroup{far}.bus",
                        tanks or tuple(f"{prefix}.t{rail}_{far}" for rail in (1, 2, 3)))
    first_edge = timing[0] * 1e-9
    errors = overlap_errors(table, switches) + precharge_errors(table, prefix, switches, vdd, first_edge)
    line_errors, wd_gap, s1_gap = word_line_margins(table, prefix, accesses, *timing, vdd)
    device_errors, wd_gate_gap, s1_gate_gap = device_margins(table, prefix, switches, accesses, *timing, vdd)
    errors += line_errors + device_errors
    for error in errors[:20]:
        print(f"measure.py: {error}", file=sys.stderr)
    print(f"order_errors = {len(errors)}")
    hand_overs = (("switch_gap_ps", switch_gap(table, switches)),
                  ("precharge_gap_ps", precharge_gap(table, prefix, switches, vdd, first_edge)))
    for figure, gap in hand_overs:
        if gap is not None:
            print(f"{figure} = {gap * 1e12:.1f}")

    # margins and bus, over the writes
    written = writes(accesses, *timing)
    recycled = any(access["recycle"] for access, _, _ in written)
    for figure, gap, wanted in (("wd_after_word_line_ps", wd_gap, bool(written)),
                                ("wd_gate_after_word_line_ps", wd_gate_gap, bool(written)),
                                ("s1_after_word_line_ps", s1_gap, recycled),
                                ("s1_gate_after_word_line_ps", s1_gate_gap, recycled)):
        if wanted and gap is None:
            raise MeasureError(f"no write gives {figure}")
        if gap is not None:
            print(f"{figure} = {gap * 1e12:.1f}")
    if written:
        print(f"bus_open_word_line_v = {bus_open_word_line(table, prefix, groups, accesses, *timing, vdd):.4f}")
    return table, expect, vdd


def macro():
    table, expect, vdd = checks("macro", "xdut.xcore", EVERY_GROUP)
    print(f"bit_errors = {bit_errors(table, expect['reads'], expect['period_ns'], vdd)}")


def read():
    table, expect, vdd = checks("read", "xdut", FAR_GROUP, tanks=SLICE_TANKS)
    # the last two reads toggle every Q of the far group
    far = range(12, 16)
    print(f"clk_to_q_ns = {clock_to_q(table, expect['reads'][-2:], expect['period_ns'], vdd, far):.4f}")
    print(f"bit_errors = {bit_errors(table, expect['reads'], expect['period_ns'], vdd, far)}")


def standby():
    table, _, _ = checks("standby", "xdut.xcore", EVERY_GROUP)
    currents = tank_currents(table)
    for (rail, group), current in currents.items():
        print(f"tank_t{rail}_{group}_idle_na = {current:.5f}")
    for rail, current in largest_by_rail(currents).items():
        print(f"tank_t{rail}_idle_na = {current:.5f}")
    print(f"tank_idle_max_na = {max(abs(current) for current in currents.values()):.5f}")


def block_energies(values, period_ns):
    """Prints the energy of each block on its probe, per write and per read and as power over the alternating pairs,
    and the sums of the probes against the supplies; fails when a sum is off its supply or avg_uw by more than
    PROBE_TOLERANCE. values are the deck's printed figures."""
    supplies, blocks = energies(values)
    # fJ over ns is uW: a pair of one write and one read takes two periods
    pair_ns = 2 * period_ns
    for (supply, block), figure in blocks.items():
        print(f"{block}_write_fj = {figure['write']:.1f}")
        print(f"{block}_read_fj = {figure['read']:.1f}")
        print(f"{block}_uw = {(figure['write'] + figure['read']) / pair_ns:.2f}")
    if "vddc" in supplies:
        print(f"controller_uw = {(supplies['vddc']['write'] + supplies['vddc']['read']) / pair_ns:.2f}")
    row = [key for key in blocks if key[0] in POWER_SUPPLIES]
    for kind in ("write", "read"):
        print(f"probe_sum_{kind}_fj = {sum(blocks[key][kind] for key in row):.1f}")
        print(f"supply_{kind}_fj = {sum(supplies[supply][kind] for supply in POWER_SUPPLIES):.1f}")
    probed_uw = sum(blocks[key]["write"] + blocks[key]["read"] for key in row) / pair_ns
    print(f"probe_sum_uw = {probed_uw:.2f}")
    if values.get("avg_uw") is None:
        raise MeasureError("the deck prints no avg_uw")
    mismatches = probe_mismatches(supplies, blocks)
    if not abs(probed_uw - values["avg_uw"]) <= PROBE_TOLERANCE * abs(values["avg_uw"]):
        mismatches.append(f"the probes add up to {probed_uw:.2f} uW, against avg_uw = {values['avg_uw']:.2f}")
    for line in mismatches:
        print(f"measure.py: {line}", file=sys.stderr)
    if mismatches:
        raise MeasureError(f"the probes do not add up to the supplies within {PROBE_TOLERANCE:.1%}")


def power():
    checks("power", "xdut.xcore", EVERY_GROUP)
    folder, _ = run_folder()
    block_energies(deck_values(folder / "run.log"), expectations("power")["period_ns"])


def demo():
    folder, vdd = run_folder()
    table, expect = read_table(folder / "demo.dat"), expectations("demo")
    for read in expect["reads"]:
        print(f"word_{read['address']}_written = {read['word']}")
        print(f"word_{read['address']}_read = {word_read(table, read, expect['period_ns'], vdd)}")


def main(argv):
    benches = {"macro": macro, "read": read, "standby": standby, "demo": demo}
    benches["power"] = power
    benches["energy"] = lambda: checks("energy", "xdut", EVERY_GROUP)
    benches |= {name: lambda name=name: checks(name, "xdut", FAR_GROUP, tanks=SLICE_TANKS) for name in ("column", "startup")}
    benches["margins"] = lambda: checks("margins", "xdut", FAR_GROUP, stimulus="column", tanks=SLICE_TANKS)
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: measure.py {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    try:
        benches[argv[1]]()
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
