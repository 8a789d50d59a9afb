import os
import time
from concurrent.futures import ThreadPoolExecutor

import pytest

from spice_runs import simulate
from when_groups import (CORNERS, EDGES, Arc, Corner, delay_deck, edge_times, group_misses, label, library_arcs,
                         members, misses_table, read_delays, slowest, step_ps, table_points, when_test)

# A run takes seconds on a free core; the timeout leaves room for a loaded machine.
TIMEOUT_S = 600
SLOW = CORNERS["slow_1p08V_m40C"]

# The characteriser grouped these S0 states of culvert_mux4_1 without screening them at the fastest point,
# and wrote the group's cell_fall there from a member 6.5 % quicker than the slowest. Their groups are
# looked up by state, because a rebuild may group them otherwise.
NAMED_CELL = "culvert_mux4_1"
NAMED_RELATED = "S0"
NAMED_POINT = (0, 0)
NAMED_EDGE = "cell_fall"
NAMED_STATES = [
    "A0=0 A1=0 A2=1 A3=0 S1=1",
    "A0=1 A1=0 A2=0 A3=0 S1=0",
    "A0=1 A1=0 A2=0 A3=1 S1=0",
    "A0=1 A1=0 A2=1 A3=0 S1=0",
    "A0=1 A1=0 A2=1 A3=0 S1=1",
    "A0=1 A1=0 A2=1 A3=1 S1=0",
    "A0=1 A1=1 A2=1 A3=0 S1=1",
]
NAMED_WHEN = ("(!A0&!A1&A2&!A3&S1)|(A0&!A1&!A2&!A3&!S1)|(A0&!A1&!A2&A3&!S1)|(A0&!A1&A2&!A3&!S1)"
              "|(A0&!A1&A2&!A3&S1)|(A0&!A1&A2&A3&!S1)|(A0&A1&A2&!A3&S1)")


def state_of(text):
    return {pin: int(bit) for pin, bit in (pair.split("=") for pair in text.split())}


# RUNS
def workers():
    return int(os.environ.get("JOBS") or os.cpu_count())


def run_members(folder, corner, jobs):
    """JOBS are (arc, state, point); one ngspice run each, the delays come back in the same order."""
    def run(number, job):
        arc, state, point = job
        bits = "".join(str(bit) for bit in state.values())
        text = simulate(folder / f"{arc.related}_{arc.pin}_{bits}_{number}", "delay.sp",
                        delay_deck(corner, arc, state, point), TIMEOUT_S)
        return read_delays(text, [point])

    with ThreadPoolExecutor(max_workers=workers()) as pool:
        return list(pool.map(run, range(len(jobs)), jobs))


def compare(folder, corner, arcs, points_of, edges=EDGES):
    jobs = [(arc, state, point) for arc in arcs for state in members(arc.when, arc.others) for point in points_of(arc)]
    start = time.monotonic()
    results = run_members(folder, corner, jobs)
    misses = []
    for arc in arcs:
        delays = {}
        for (owner, state, _), found in zip(jobs, results):
            if owner is arc:
                delays.setdefault(label(state), {}).update(found)
        misses += group_misses(corner, arc, delays, points_of(arc), edges)
    return misses, f"{len(jobs)} ngspice runs in {time.monotonic() - start:.0f} s"


# A corner whose Liberty cannot be read still gets a case, so the reason shows as a failure.
def cases():
    found = []
    for corner in CORNERS.values():
        try:
            cells = list(library_arcs(corner))
        except (AssertionError, ValueError):
            found.append(pytest.param(corner, None, id=f"unreadable-{corner.name}"))
            continue
        found += [pytest.param(corner, cell, id=f"{cell}-{corner.name}") for cell in cells]
    return found


# GROUP TABLES
@pytest.mark.parametrize("corner, cell", cases())
def test_when_group_tables_hold_for_the_slowest_member(tmp_path, corner, cell):
    arcs = library_arcs(corner)
    assert cell in arcs, f"{corner.liberty} has no conditional arcs of {cell}"
    misses, effort = compare(tmp_path, corner, arcs[cell], table_points)
    assert not misses, f"{len(misses)} misses, {effort}:\n" + "\n".join(misses)


def named_groups(arcs):
    found = []
    for text in NAMED_STATES:
        state = state_of(text)
        holding = [arc for arc in arcs if set(arc.others) == set(state) and when_test(arc.when, arc.others)(state)]
        assert len(holding) == 1, f"{text} is in {len(holding)} {NAMED_RELATED} groups of {NAMED_CELL}"
        if holding[0] not in found:
            found.append(holding[0])
    return found


def test_slow_select_groups_at_the_fastest_point(tmp_path):
    arcs = [arc for arc in library_arcs(SLOW).get(NAMED_CELL, []) if arc.related == NAMED_RELATED]
    misses, effort = compare(tmp_path, SLOW, named_groups(arcs), lambda arc: [NAMED_POINT], (NAMED_EDGE,))
    assert not misses, f"{len(misses)} misses, {effort}:\n" + "\n".join(misses)


# SHORT CASES
# comparison
@pytest.mark.parametrize("table_ns, limit_ns", [(1.0, 0.05), (0.01, 0.002)], ids=["relative", "floor"])
@pytest.mark.parametrize("sign", (1, -1), ids=["table_low", "table_high"])
def test_just_past_the_limit_misses(table_ns, limit_ns, sign):
    assert not misses_table(table_ns, table_ns + sign * 0.99 * limit_ns)
    assert misses_table(table_ns, table_ns + sign * 1.01 * limit_ns)


def small_arc(values_ns):
    tables = {name: ([0.0186], [0.001], [[value]]) for name, value in values_ns.items()}
    return Arc("culvert_probe", "X", "S", "negative_unate", "A", ("A",), tables)


ARC = small_arc({"cell_rise": 0.30, "cell_fall": 0.34, "rise_transition": 0.05, "fall_transition": 0.05})


@pytest.mark.parametrize("order", [("A=0", "A=1"), ("A=1", "A=0")])
def test_slowest_member_is_compared(order):
    values = {"A=0": 0.30, "A=1": 0.34}
    assert slowest({member: values[member] for member in order}) == ("A=1", 0.34)

    delays = {member: {(edge, (0, 0)): values[member] for edge in EDGES} for member in order}
    misses = group_misses(SLOW, ARC, delays, [(0, 0)])
    assert len(misses) == 1 and "cell_rise: table 300.0 ps, slowest 340.0 ps (+13.3 %) in A=1" in misses[0], misses


# when
def test_when_members():
    assert members("(!A0&A1)|(A0&!A1)", ("A0", "A1")) == [{"A0": 0, "A1": 1}, {"A0": 1, "A1": 0}]
    assert members("A | B & !C", ("A", "B", "C")) == members("A|(B&(!C))", ("A", "B", "C"))
    assert members("~A0&A1", ("A0", "A1")) == members("!A0&A1", ("A0", "A1")) == [{"A0": 0, "A1": 1}]
    assert members("!(A&B)", ("A", "B")) == [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}]
    assert [label(state) for state in members(NAMED_WHEN, ("A0", "A1", "A2", "A3", "S1"))] == NAMED_STATES


@pytest.mark.parametrize("text, message", [
    ("A0&!A0", "no state"),
    ("", "ends too early"),
    ("A0&", "ends too early"),
    ("(A0|A1", "ends too early"),
    ("(A0|A1(", "unbalanced"),
    ("A0)", "cannot read"),
    ("A0 A1", "cannot read"),
    ("A0*A1", "cannot read"),
    ("A0+A1", "cannot read"),
    ("A0^A1", "cannot read"),
    ("A0'", "cannot read"),
    ("1", "cannot read"),
    ("A0&S", "names 'S'"),
])
def test_bad_when_fails(text, message):
    with pytest.raises(ValueError, match=message):
        members(text, ("A0", "A1"))


# Liberty
def test_missing_liberty_fails():
    with pytest.raises(AssertionError, match="culvert_nokit_corner.lib is missing, run make library"):
        library_arcs(Corner("nokit_corner", "mos_tt", 1.2, 27))


def test_other_corner_settings_fail():
    with pytest.raises(AssertionError, match="is characterised at"):
        library_arcs(Corner(SLOW.name, SLOW.section, 1.2, SLOW.temp))
    with pytest.raises(AssertionError, match="is characterised at"):
        library_arcs(Corner(SLOW.name, SLOW.section, SLOW.vdd, 27))


# ngspice output
POINTS = [(0, 0), (3, 3)]
GOOD = """cell_rise_0_0 = 3.166427e-10
cell_fall_0_0 = 3.502400e-10
cell_rise_3_3 = 6.605200e-10
cell_fall_3_3 = 7.110300e-10
"""


def test_good_output_reads():
    assert read_delays(GOOD, POINTS) == pytest.approx(
        {("cell_rise", (0, 0)): 0.3166427, ("cell_fall", (0, 0)): 0.35024,
         ("cell_rise", (3, 3)): 0.66052, ("cell_fall", (3, 3)): 0.71103})


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("cell_fall_3_3 = 7.110300e-10\n", ""), "printed no cell_fall_3_3"),
    (GOOD.replace("3.502400e-10", "3.5024*&"), "garbled value of cell_fall_0_0"),
    (GOOD.replace("3.166427e-10", "3.166427e-10 targ=  1.378646e-08"), "garbled value of cell_rise_0_0"),
    (GOOD.replace("6.605200e-10", "nan"), "garbled value of cell_rise_3_3"),
    (GOOD + GOOD, "printed cell_rise_0_0 2 times"),
    ("", "printed no cell_rise_0_0"),
])
def test_bad_output_fails(text, message):
    with pytest.raises(AssertionError, match=message):
        read_delays(text, POINTS)


# deck
def test_deck_edges_follow_the_sense():
    state = state_of(NAMED_STATES[2])
    arcs = [arc for arc in library_arcs(SLOW)[NAMED_CELL]
            if arc.related == NAMED_RELATED and when_test(arc.when, arc.others)(state)]
    assert len(arcs) == 1 and arcs[0].sense == "negative_unate"
    deck = delay_deck(SLOW, arcs[0], state, (0, 0))
    assert "vin_0_0 in_0_0 0 pwl(0 0 0.100000n 0 0.131000n 1.08 " in deck
    assert "x_0_0 side_a0 side_a1 side_a2 side_a3 in_0_0 side_s1 out_0_0 vdd 0 culvert_mux4_1\n" in deck
    assert "vside_a3 side_a3 0 1.08\nvside_s1 side_s1 0 0\n" in deck
    assert ("meas tran measured_cell_fall_0_0 trig v(in_0_0) val=0.54 rise=1 targ v(out_0_0) val=0.54 fall=1\n"
            in deck)
    assert deck.count("\nmeas tran ") == 2 and "mos_ss\n" in deck and ".temp -40\n" in deck
    assert "cload_6_6 out_6_6 0 0.3p\n" in delay_deck(SLOW, arcs[0], state, (6, 6))


def test_window_covers_the_slowest_point():
    arc = small_arc({"cell_rise": 1.0, "cell_fall": 1.5, "rise_transition": 0.5, "fall_transition": 0.2})
    rise, fall, stop = edge_times(arc, (0, 0))
    assert fall - rise == pytest.approx(0.0186 / 0.6 + 2 * (1.5 + 0.5))
    assert stop - fall == pytest.approx(fall - rise)


# The step follows the faster of the ramp and the output edge, within its range.
@pytest.mark.parametrize("ramp_ns, transition_ns, step", [
    (0.0186, 0.05, 1.03),
    (0.0186, 0.012, 0.5),
    (2.5074, 1.0, 10.0),
    (2.5074, 0.06, 2.0),
])
def test_step_follows_the_faster_edge(ramp_ns, transition_ns, step):
    arc = small_arc({"cell_rise": 0.3, "cell_fall": 0.3, "rise_transition": 2 * transition_ns,
                     "fall_transition": transition_ns})
    arc.tables = {name: ([ramp_ns], values[1], values[2]) for name, values in arc.tables.items()}
    assert step_ps(arc, (0, 0)) == step
