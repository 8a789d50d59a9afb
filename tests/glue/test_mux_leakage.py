import re
import subprocess
import sys
from dataclasses import dataclass
from itertools import product, zip_longest

import pytest

from layout_facts import REPO
from spice_runs import check_run, pdk_root, read_figures, run_settings, signoff_figures, simulate, write

# The leakage bench places one copy of each mux per input state and reads all of them from a
# single op. This deck places one copy and walks it through the states with alter, one op each.
CORNER = "mos_tt"
VDD = 1.2
TEMP = 125
WRITER = REPO / "benches/mux_leakage.py"
BENCH = REPO / "benches/mux_leakage.sp"
RUN = REPO / "build/signoff/culvert.sim.mux_leakage/spec/mux_leakage/typ_1p20V_27C_temp_125"
TOLERANCE = 0.01
LEAST_NA = 1.0
LEVELS = {"0": 0, "1": VDD}


@dataclass(frozen=True)
class Mux:
    cell: str
    name: str
    inputs: tuple

    @property
    def netlist(self):
        return REPO / f"build/extracted/{self.cell}.spice"

    @property
    def figures(self):
        return [f"{self.name}_leak_max_na", f"{self.name}_leak_mean_na"]


MUXES = [
    Mux("culvert_mux2_1", "mux21", ("A0", "A1", "S")),
    Mux("culvert_mux4_1", "mux41", ("A0", "A1", "A2", "A3", "S0", "S1")),
]

# Only the VDD source is counted, as in the bench: every input hangs on a source of its own, so the
# gate current of a high input stays out of the figure and that of a low input, which VDD feeds, stays in.
DECK = """* {cell}: supply current of one copy in each input state
.lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib {corner}
.include {netlist}
.temp {temp}
.param vdd={vdd}
vsupply vdd 0 {{vdd}}
{sources}x1 {nodes} {cell}
.control
set num_threads=1
{steps}.endc
.end
"""

STEP = """op
let {state}_amps = i(vsupply)
print {state}_amps
"""


# BENCH SOURCE
def check_written(writer, bench):
    assert writer.is_file(), f"{writer} is missing"
    assert bench.is_file(), f"{bench} is missing"
    run = subprocess.run([sys.executable, str(writer)], cwd=REPO, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    written, committed = run.stdout, bench.read_text()
    lines = [(number, ours, theirs)
             for number, (ours, theirs) in enumerate(zip_longest(written.splitlines(), committed.splitlines()), 1)
             if ours != theirs]
    where = f"line {lines[0][0]}: {lines[0][2]!r}, written {lines[0][1]!r}" if lines else "the line endings"
    assert written == committed, f"{bench} differs from the output of {writer} at {where}"


# SIGNOFF RUN
# The figures are comparable only while signoff runs the bench at this deck's models, temperature and supply.
def check_settings(path):
    found = run_settings(path)
    expected = {"corner": {CORNER}, "temp": {TEMP}, "vdd": {VDD}}
    assert found == expected, f"{path} runs at {found}, expected {expected}"


def signoff_leakage(path, mux):
    figures = signoff_figures(path, mux.figures)
    return tuple(figures[name] for name in mux.figures)


# DECK
def states(count):
    return ["s" + "".join(bits) for bits in product("01", repeat=count)]


# The instance follows the port order of the extracted netlist, so a bench that connects the
# ports in another order disagrees with this deck.
def subckt_ports(text, mux):
    lines = re.findall(rf"^\.subckt\s+{re.escape(mux.cell)}\s+(.*?)\s*$", text, re.MULTILINE | re.IGNORECASE)
    assert len(lines) == 1, f"{len(lines)} .subckt lines for {mux.cell}"
    ports = lines[0].split()
    expected = [*mux.inputs, "X", "VDD", "VSS"]
    assert sorted(ports) == sorted(expected), f"{mux.cell} has ports {ports}, not {sorted(expected)}"
    return ports


def supply_deck(mux):
    assert mux.netlist.is_file(), f"{mux.netlist} is missing, run make library"
    ports = subckt_ports(mux.netlist.read_text(), mux)
    nodes = {**{port: port.lower() for port in mux.inputs}, "X": "x", "VDD": "vdd", "VSS": "0"}
    sources = "".join(f"v{port.lower()} {port.lower()} 0 0\n" for port in mux.inputs)
    steps = "".join(
        "".join(f"alter v{port.lower()} dc = {LEVELS[bit]}\n" for port, bit in zip(mux.inputs, state[1:]))
        + STEP.format(state=state)
        for state in states(len(mux.inputs)))
    return DECK.format(cell=mux.cell, pdk=pdk_root(), corner=CORNER, netlist=mux.netlist, temp=TEMP, vdd=VDD,
                       sources=sources, nodes=" ".join(nodes[port] for port in ports), steps=steps)


def supply_currents(text, mux):
    names = states(len(mux.inputs))
    figures = read_figures(text, [f"{state}_amps" for state in names])
    return {state: -figures[f"{state}_amps"] * 1e9 for state in names}


# COMPARISON
def largest_and_mean(values):
    values = list(values)
    return max(values), sum(values) / len(values)


def leakage_misses(currents, signoff):
    misses = [f"{state}: {current:.4g} nA, not above {LEAST_NA} nA"
              for state, current in currents.items() if current <= LEAST_NA]
    for label, ours, theirs in zip(("largest", "mean"), largest_and_mean(currents.values()), signoff):
        if ours != pytest.approx(theirs, rel=TOLERANCE):
            misses.append(f"{label}: {ours:.4f} nA here, {theirs:.4f} nA in signoff")

    # A swapped largest and mean fails above only while the two lie more than twice the tolerance apart.
    largest, mean = signoff
    if largest - mean <= 2 * TOLERANCE * abs(mean):
        misses.append(f"signoff: largest {largest:.4f} nA is not clear of the mean {mean:.4f} nA")
    return misses


def test_committed_bench_is_written_by_its_script():
    check_written(WRITER, BENCH)


@pytest.mark.parametrize("mux", MUXES, ids=lambda mux: mux.cell)
def test_leakage_matches_signoff(mux, tmp_path):
    check_settings(RUN / "run.sp")
    signoff = signoff_leakage(RUN / "run.log", mux)
    currents = supply_currents(simulate(tmp_path / "supply", "supply.sp", supply_deck(mux)), mux)
    misses = leakage_misses(currents, signoff)
    assert not misses, "\n".join(misses)


# SHORT CASES
# typical run.log excerpt
GOOD = """No. of Data Rows : 1
mux21_leak_max_na = 1.0201818978e+01
mux21_leak_mean_na = 8.0392078368e+00
kit_mux21_leak_max_na = 8.4452504651e+00
kit_mux21_leak_mean_na = 6.5753095065e+00
"""
MUX21 = MUXES[0]
SIGNOFF = (10.201818978, 8.0392078368)
CURRENTS = {"s000": 6.56258, "s001": 7.99504, "s010": 7.37187, "s011": 10.2018,
            "s100": 8.80308, "s101": 8.80441, "s110": 6.58803, "s111": 7.98683}


# signoff log
def test_good_log_reads(tmp_path):
    assert signoff_leakage(write(tmp_path, "run.log", GOOD), MUX21) == SIGNOFF


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("8.0392078368e+00\n", "8.03920*&\n", 1), "garbled value of mux21_leak_mean_na"),
    (GOOD.replace("1.0201818978e+01", "nan"), "garbled value of mux21_leak_max_na"),
    (GOOD.replace("mux21_leak_mean_na = 8.0392078368e+00\n", "", 1), "printed no mux21_leak_mean_na"),
    ("", "printed no mux21_leak_max_na"),
    (GOOD + GOOD, "printed mux21_leak_max_na 2 times"),
])
def test_bad_log_fails(tmp_path, text, message):
    with pytest.raises(AssertionError, match=message):
        signoff_leakage(write(tmp_path, "run.log", text), MUX21)


def test_missing_files_fail(tmp_path):
    with pytest.raises(AssertionError, match="run.log is missing, run make figures"):
        signoff_leakage(tmp_path / "run.log", MUX21)
    with pytest.raises(AssertionError, match="run.sp is missing, run make figures"):
        check_settings(tmp_path / "run.sp")
    with pytest.raises(AssertionError, match="culvert_none.spice is missing, run make library"):
        supply_deck(Mux("culvert_none", "none", ("A0", "A1", "S")))


# signoff settings
SETTINGS = """* run at tt, 1.2 V, 125 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 125
.param vdd=1.2
.include cells.spice
.endc
.param vdd=1.2
.end
"""


def test_good_settings_pass(tmp_path):
    check_settings(write(tmp_path, "run.sp", SETTINGS))


@pytest.mark.parametrize("text", [
    SETTINGS.replace("cornerMOSlv.lib mos_tt", "cornerMOSlv.lib mos_ss"),
    SETTINGS.replace(".temp 125", ".temp 27"),
    SETTINGS.replace(".temp 125\n", ""),
    SETTINGS.replace(".param vdd=1.2\n.end", ".param vdd=1.08\n.end"),
])
def test_other_settings_fail(tmp_path, text):
    with pytest.raises(AssertionError, match="runs at"):
        check_settings(write(tmp_path, "run.sp", text))


# bench source
def test_rewritten_bench_fails(tmp_path):
    bench = write(tmp_path, "bench.sp", "* title\nvhigh high 0 {vdd}\n")
    check_written(write(tmp_path, "same.py", "print('* title')\nprint('vhigh high 0 {vdd}')\n"), bench)
    with pytest.raises(AssertionError, match="at line 2: 'vhigh high 0 {vdd}', written 'vhigh high 0 1.2'"):
        check_written(write(tmp_path, "other.py", "print('* title')\nprint('vhigh high 0 1.2')\n"), bench)
    with pytest.raises(AssertionError, match="at the line endings"):
        check_written(write(tmp_path, "bare.py", "print('* title\\nvhigh high 0 {vdd}', end='')\n"), bench)
    with pytest.raises(AssertionError, match="ZeroDivisionError"):
        check_written(write(tmp_path, "broken.py", "1 / 0\n"), bench)


# comparison
@pytest.mark.parametrize("values", [[1.0, 4.0, 2.5, 0.5], [0.5, 2.5, 4.0, 1.0]])
def test_largest_and_mean(values):
    assert largest_and_mean(values) == (4.0, 2.0)


def test_measured_currents_pass():
    assert leakage_misses(CURRENTS, SIGNOFF) == []


# The tolerance is relative to the signoff figure, so the signoff figure is the one moved.
@pytest.mark.parametrize("figure", (0, 1))
@pytest.mark.parametrize("sign", (1, -1))
def test_just_past_the_tolerance_fails(figure, sign):
    for factor, count in ((0.99, 0), (1.01, 1)):
        signoff = list(largest_and_mean(CURRENTS.values()))
        signoff[figure] /= 1 + sign * factor * TOLERANCE
        assert len(leakage_misses(CURRENTS, tuple(signoff))) == count, (figure, sign, factor)


def scaled(factor):
    return {state: factor * current for state, current in CURRENTS.items()}


@pytest.mark.parametrize("currents, signoff, missed", [
    (scaled(2), SIGNOFF, ["largest", "mean"]),
    (scaled(0.5), SIGNOFF, ["largest", "mean"]),
    (CURRENTS, (2 * SIGNOFF[0], SIGNOFF[1]), ["largest"]),
    (CURRENTS, (SIGNOFF[0], SIGNOFF[1] / 2), ["mean"]),
    (CURRENTS, (SIGNOFF[1], SIGNOFF[0]), ["largest", "mean", "signoff"]),
    (scaled(-1), largest_and_mean(scaled(-1).values()), list(CURRENTS)),
    (scaled(1e-3), largest_and_mean(scaled(1e-3).values()), list(CURRENTS)),
])
def test_factor_of_two_swap_sign_and_zero_fail(currents, signoff, missed):
    misses = leakage_misses(currents, signoff)
    assert [miss.split(":")[0] for miss in misses] == missed, misses


# limit 0.203 nA, then 0.205 nA
def test_close_largest_and_mean_fail():
    close = {"s0": 10.0, "s1": 10.3}
    assert leakage_misses(close, largest_and_mean(close.values())) == [
        "signoff: largest 10.3000 nA is not clear of the mean 10.1500 nA"]
    apart = {"s0": 10.0, "s1": 10.5}
    assert leakage_misses(apart, largest_and_mean(apart.values())) == []


# deck
def test_currents_read_in_nanoamperes():
    text = "".join(f"{state}_amps = {-current * 1e-9:e}\n" for state, current in CURRENTS.items())
    assert supply_currents(text, MUX21) == pytest.approx(CURRENTS, rel=1e-6)
    with pytest.raises(AssertionError, match="printed no s111_amps"):
        supply_currents(text.replace("s111_amps", "s11_amps"), MUX21)


def test_deck_walks_every_state():
    deck = supply_deck(MUX21)
    assert deck.count("\nop\n") == 8
    assert "x1 a0 a1 s x vdd 0 culvert_mux2_1\n" in deck
    assert "alter va0 dc = 1.2\nalter va1 dc = 0\nalter vs dc = 1.2\nop\nlet s101_amps = i(vsupply)\n" in deck


def test_ports_follow_the_netlist():
    text = "* extracted\n.subckt culvert_mux2_1 X S A1 A0 VSS VDD\n.ends\n"
    assert subckt_ports(text, MUX21) == ["X", "S", "A1", "A0", "VSS", "VDD"]


@pytest.mark.parametrize("text, message", [
    (".subckt culvert_mux2_1 A0 A1 X VDD VSS\n", "has ports"),
    (".subckt culvert_mux2_1 A0 A1 S X VDD VSS VNW\n", "has ports"),
    (".subckt culvert_mux2_4 A0 A1 S X VDD VSS\n", "0 .subckt lines"),
    (".subckt culvert_mux2_1 A0 A1 S X VDD VSS\n.subckt culvert_mux2_1 A0 A1 S X VDD VSS\n", "2 .subckt lines"),
])
def test_bad_ports_fail(text, message):
    with pytest.raises(AssertionError, match=message):
        subckt_ports(text, MUX21)


def test_ngspice_error_fails():
    run = subprocess.CompletedProcess([], 0, stdout="s000_amps = -6.56258e-09\n",
                                      stderr="Error: no such vector vsupply#branch\n")
    with pytest.raises(AssertionError, match="no such vector"):
        check_run(run)
