import subprocess

import pytest

from layout_facts import REPO
from spice_runs import check_run, pdk_root, read_figures, simulate

# The high-Z bench reads the current through Z from the source that holds Z. This deck takes the
# same current from the other four ports instead: every copy of the cell has its own VDD, VSS,
# A and TE_B sources, and what they carry into the cell must leave it through Z.
CORNER = "mos_tt"
VDD = 1.2
TEMP = 125
BENCH = REPO / "benches/ebufn4_highz.sp"
NETLIST = REPO / "build/extracted/culvert_ebufn_4.spice"
CASES = REPO / "tests/cases/highz"
STATES = {  # A, Z
    "a0_vss": ("0", "0"),
    "a0_vdd": ("0", "{vdd}"),
    "a1_vss": ("{vdd}", "0"),
    "a1_vdd": ("{vdd}", "{vdd}"),
}
STATE_FIGURES = [f"z_{state}_na" for state in STATES]
WORST = "z_off_na"
TOLERANCE = 0.01
FLOOR_NA = 0.001

HEADER = """.lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib {corner}
.include {netlist}
.temp {temp}
.param vdd={vdd}
"""

STATE = """vdd_{state} vdd_{state} 0 {{vdd}}
vss_{state} vss_{state} 0 0
va_{state} a_{state} 0 {a}
vte_{state} te_{state} 0 {{vdd}}
vz_{state} z_{state} 0 {z}
x_{state} a_{state} te_{state} z_{state} vdd_{state} vss_{state} culvert_ebufn_4
"""

SUPPLY_DECK = """* culvert_ebufn_4: current through Z from the other ports
{head}{states}.control
set num_threads=1
op
{measures}print {figures}
.endc
.end
"""

MEASURE = "let z_{state}_na = (i(vdd_{state}) + i(vss_{state}) + i(va_{state}) + i(vte_{state})) * 1e9\n"

# DECKS
def header():
    assert NETLIST.is_file(), f"{NETLIST} is missing, run make library"
    return HEADER.format(pdk=pdk_root(), corner=CORNER, netlist=NETLIST, temp=TEMP, vdd=VDD)


def bench_deck(head):
    assert BENCH.is_file(), f"{BENCH} is missing"
    title, body = BENCH.read_text().split("\n", 1)
    assert title.startswith("*"), f"{BENCH} has no title line"
    return f"{title}\n{head}{body}"


def supply_deck(head):
    states = "".join(STATE.format(state=state, a=a, z=z) for state, (a, z) in STATES.items())
    measures = "".join(MEASURE.format(state=state) for state in STATES)
    return SUPPLY_DECK.format(head=head, states=states, measures=measures, figures=" ".join(STATE_FIGURES))


# COMPARISON
def test_highz_current_matches_supply_currents(tmp_path):
    head = header()
    bench = read_figures(simulate(tmp_path / "bench", "highz.sp", bench_deck(head)), STATE_FIGURES + [WORST])
    supply = read_figures(simulate(tmp_path / "supply", "supply.sp", supply_deck(head)), STATE_FIGURES)

    for name in STATE_FIGURES:
        assert supply[name] == pytest.approx(bench[name], rel=TOLERANCE, abs=FLOOR_NA), (name, bench, supply)
    worst = max(abs(value) for value in supply.values())
    assert bench[WORST] == pytest.approx(worst, rel=TOLERANCE, abs=FLOOR_NA), (bench, supply)

    # A state near zero would pass a sign error or a factor of 2 inside the floor.
    for name in STATE_FIGURES:
        assert abs(supply[name]) > 100 * FLOOR_NA, (name, supply)


# SHORT CASES
def test_good_output_reads():
    figures = read_figures((CASES / "good.out").read_text(), STATE_FIGURES + [WORST])
    assert figures["z_a1_vss_na"] == -8.574881305
    assert figures[WORST] == 8.5748813051


@pytest.mark.parametrize("case, message", [
    ("garbled.out", "garbled value of z_a0_vdd_na"),
    ("nan.out", "garbled value of z_off_na"),
    ("missing.out", "printed no z_a1_vdd_na"),
    ("empty.out", "printed no z_a0_vss_na"),
    ("repeated.out", "printed z_a0_vss_na 2 times"),
])
def test_bad_output_fails(case, message):
    with pytest.raises(AssertionError, match=message):
        read_figures((CASES / case).read_text(), STATE_FIGURES + [WORST])


def test_ngspice_error_fails():
    run = subprocess.CompletedProcess([], 0, stdout=(CASES / "good.out").read_text(),
                                      stderr="Error: no such vector vz_a0_vss#branch\n")
    with pytest.raises(AssertionError, match="no such vector"):
        check_run(run)


def test_failed_run_fails():
    run = subprocess.CompletedProcess([], 1, stdout="", stderr="")
    with pytest.raises(AssertionError):
        check_run(run)
