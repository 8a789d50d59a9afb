import os
import re
import subprocess

import pytest

from layout_facts import REPO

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

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# NGSPICE OUTPUT
# A figure must be printed exactly once as a plain number, so a lost line, a nan or a
# second copy from a rerun never reads as a current.
def read_figures(text, names):
    figures = {}
    for name in names:
        lines = re.findall(rf"^{name}\s*=\s*(.*?)\s*$", text, re.MULTILINE)
        assert lines, f"ngspice printed no {name}:\n{text}"
        assert len(lines) == 1, f"ngspice printed {name} {len(lines)} times:\n{text}"
        assert re.fullmatch(NUMBER, lines[0]), f"garbled value of {name}: {lines[0]!r}"
        figures[name] = float(lines[0])
    return figures


def check_run(run):
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    errors = [line for line in output.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    assert not errors, "\n".join(errors)
    return run.stdout


# DECKS
def header():
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    assert NETLIST.is_file(), f"{NETLIST} is missing, run make library"
    return pdk, HEADER.format(pdk=pdk, corner=CORNER, netlist=NETLIST, temp=TEMP, vdd=VDD)


def bench_deck(head):
    assert BENCH.is_file(), f"{BENCH} is missing"
    title, body = BENCH.read_text().split("\n", 1)
    assert title.startswith("*"), f"{BENCH} has no title line"
    return f"{title}\n{head}{body}"


def supply_deck(head):
    states = "".join(STATE.format(state=state, a=a, z=z) for state, (a, z) in STATES.items())
    measures = "".join(MEASURE.format(state=state) for state in STATES)
    return SUPPLY_DECK.format(head=head, states=states, measures=measures, figures=" ".join(STATE_FIGURES))


def simulate(folder, name, deck, pdk):
    folder.mkdir()
    (folder / ".spiceinit").write_text(
        "".join(f"osdi '{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/{model}'\n"
                for model in ("psp103.osdi", "psp103_nqs.osdi")))
    (folder / name).write_text(deck)
    run = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=120)
    return check_run(run)


# COMPARISON
def test_highz_current_matches_supply_currents(tmp_path):
    pdk, head = header()
    bench = read_figures(simulate(tmp_path / "bench", "highz.sp", bench_deck(head), pdk), STATE_FIGURES + [WORST])
    supply = read_figures(simulate(tmp_path / "supply", "supply.sp", supply_deck(head), pdk), STATE_FIGURES)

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
