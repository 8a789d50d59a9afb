import pytest

from layout_facts import REPO
from liberty_tables import arc_table, parse
from spice_runs import pdk_root, read_figures, simulate

CELL = "culvert_inv_2"
LIBERTY = REPO / "build/lib/culvert_typ_1p20V_27C.lib"
NETLIST = REPO / f"build/extracted/{CELL}.spice"
VDD = 1.2
MIDDLE = 3
SLEW_NS = 0.3294
LOAD_PF = 0.1296
EDGES = ("rise", "fall")

# The window is not the characteriser's. It opens before the ramp and closes 6 ns after it, long
# after the output has settled.
WINDOW_START_NS = 0.5
RAMP_START_NS = 1.0
SETTLE_NS = 6.0

# The rise figure is what remains of about 198 fJ from VDD once the load's 187 fJ of C VDD^2 is
# taken off, so 0.1 % of the supply charge moves it by 0.2 fJ. That absolute part sets the tolerance
# below 10 fJ and is still small against the -1.45 fJ fall figure, so a factor of 2 there fails.
RELATIVE = 0.02
ABSOLUTE_FJ = 0.2

HEADER = """.lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include {netlist}
.temp 27
"""

# Each static state sits on a supply of its own, so one op gives both leakage figures.
LEAKAGE_DECK = """* culvert_inv_2: leakage with A low and with A high
{header}
vdd_low vdd_low 0 {vdd}
vdd_high vdd_high 0 {vdd}
va_high a_high 0 {vdd}
xlow 0 y_low vdd_low 0 culvert_inv_2
xhigh a_high y_high vdd_high 0 culvert_inv_2
.control
set num_threads=1
op
let leak_low_w = -i(vdd_low) * {vdd}
let leak_high_w = -i(vdd_high) * {vdd}
print leak_low_w leak_high_w
.endc
.end
"""

EDGE_DECK = """* culvert_inv_2: supply charge of one output {edge} edge
{header}
vdd vdd 0 {vdd}
va a 0 pwl(0 {start} {ramp_start}n {start} {ramp_end}n {end})
x a y vdd 0 culvert_inv_2
cload y 0 {load}p
.control
set num_threads=1
tran 1p {stop}n 0 1p
meas tran supply integ i(vdd) from={window_start}n to={stop}n
meas tran output find v(y) at={last}n
let charge_c = supply
let level_v = output
print charge_c level_v
.endc
.end
"""


# LIBERTY
def liberty_energy(path):
    assert path.is_file(), f"{path} is missing, run make library"
    library = parse(path.read_text(), str(path))
    units = (library.attributes.get("capacitive_load_unit"), library.attributes.get("voltage_unit"))
    assert units == (["1", "pf"], "1V"), f"{path}: energy is not in pJ, units are {units}"
    energy = {}
    for edge in EDGES:
        slews, loads, values = arc_table(path, CELL, "Y", "A", f"{edge}_power", power=True)
        point = (slews[MIDDLE], loads[MIDDLE])
        assert point == pytest.approx((SLEW_NS, LOAD_PF), rel=1e-6), f"{path}: {edge}_power middle point is {point}"
        energy[edge] = values[MIDDLE][MIDDLE] * 1e3
    return energy


# SECOND SIMULATION
def header():
    assert NETLIST.is_file(), f"{NETLIST} is missing, run make library"
    return HEADER.format(pdk=pdk_root(), netlist=NETLIST)


def window_ns():
    ramp = SLEW_NS / 0.6
    return {"start": WINDOW_START_NS, "middle": RAMP_START_NS + ramp / 2, "stop": RAMP_START_NS + ramp + SETTLE_NS}


# The output rises while A falls. Leakage is that of the state before the middle of the ramp and
# of the state after it.
def edge_energy(edge, charge, level, leakage):
    rising = edge == "rise"
    assert abs(level - (VDD if rising else 0)) < 0.01 * VDD, f"output {edge} edge ends at {level} V"
    window = window_ns()
    states = ("leak_high_w", "leak_low_w") if rising else ("leak_low_w", "leak_high_w")
    before, after = (leakage[state] for state in states)
    leaked = (before * (window["middle"] - window["start"]) + after * (window["stop"] - window["middle"])) * 1e-9
    load = LOAD_PF * 1e-12 * VDD ** 2 if rising else 0
    return (-VDD * charge - leaked - load) * 1e15


def second_simulation(tmp_path):
    leakage = read_figures(simulate(tmp_path / "leakage", "run.sp", LEAKAGE_DECK.format(header=header(), vdd=VDD)),
                           ["leak_low_w", "leak_high_w"])
    window = window_ns()
    energy = {}
    for edge in EDGES:
        start, end = (VDD, 0) if edge == "rise" else (0, VDD)

        # The level is read 10 ps before the stop time, because a find at the stop time itself can
        # fall outside the run.
        deck = EDGE_DECK.format(edge=edge, header=header(), vdd=VDD, start=start, end=end, load=LOAD_PF,
                                ramp_start=RAMP_START_NS, ramp_end=RAMP_START_NS + SLEW_NS / 0.6,
                                window_start=window["start"], stop=window["stop"],
                                last=window["stop"] - 0.01)
        figures = read_figures(simulate(tmp_path / edge, "run.sp", deck), ["charge_c", "level_v"])
        energy[edge] = edge_energy(edge, figures["charge_c"], figures["level_v"], leakage)
    return energy


# COMPARISON
def tolerance(value):
    return max(ABSOLUTE_FJ, RELATIVE * abs(value))


def energy_misses(liberty, simulated):
    misses = [f"{edge}: Liberty {liberty[edge]:.3f} fJ, second simulation {simulated[edge]:.3f} fJ"
              for edge in EDGES if abs(simulated[edge] - liberty[edge]) > tolerance(liberty[edge])]

    # A swap of the edges fails above only while they lie more than twice the tolerance apart.
    apart = abs(liberty["rise"] - liberty["fall"])
    limit = 2 * max(tolerance(liberty[edge]) for edge in EDGES)
    if apart <= limit:
        misses.append(f"the edges differ by {apart:.3f} fJ, not more than {limit:.3f} fJ")
    return misses


def test_edge_energy_matches_a_second_simulation(tmp_path):
    liberty = liberty_energy(LIBERTY)
    simulated = second_simulation(tmp_path)
    misses = energy_misses(liberty, simulated)
    assert not misses, "\n".join(misses)


# SHORT CASES
LIBERTY_VALUES = {"rise": 10.9002, "fall": -1.45168}
SIMULATED = {"rise": 10.923, "fall": -1.454}


def test_measured_pair_passes():
    assert energy_misses(LIBERTY_VALUES, SIMULATED) == []


@pytest.mark.parametrize("liberty, missed", [
    ({"rise": -1.45168, "fall": 10.9002}, ["rise", "fall"]),
    ({"rise": 2 * 10.9002, "fall": -1.45168}, ["rise"]),
    ({"rise": 10.9002, "fall": 2 * -1.45168}, ["fall"]),
    ({"rise": 10.9002 / 2, "fall": -1.45168}, ["rise"]),
    ({"rise": 10.9002, "fall": -1.45168 / 2}, ["fall"]),
])
def test_swap_and_factor_of_two_fail(liberty, missed):
    misses = energy_misses(liberty, SIMULATED)
    assert [miss.split(":")[0] for miss in misses] == missed, misses


# Rise is in the relative part of the tolerance and fall in the absolute part.
@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("sign", (1, -1))
def test_just_past_the_tolerance_fails(edge, sign):
    limit = tolerance(LIBERTY_VALUES[edge])
    for factor, misses in ((0.99, 0), (1.01, 1)):
        simulated = dict(LIBERTY_VALUES, **{edge: LIBERTY_VALUES[edge] + sign * factor * limit})
        assert len(energy_misses(LIBERTY_VALUES, simulated)) == misses, (edge, sign, factor)


# 0.78 fJ apart lies between twice the smaller tolerance (0.769 fJ) and twice the larger (0.8 fJ).
@pytest.mark.parametrize("liberty", [{"rise": 20.0, "fall": 19.22}, {"rise": 19.22, "fall": 20.0}])
def test_edges_too_close_fail(liberty):
    assert energy_misses(liberty, liberty) == [
        "the edges differ by 0.780 fJ, not more than 0.800 fJ"]
    apart = dict(liberty, rise=liberty["rise"] + (0.03 if liberty["rise"] > liberty["fall"] else -0.03))
    assert energy_misses(apart, apart) == []


def test_output_not_settled_fails():
    leakage = {"leak_low_w": 1.2e-10, "leak_high_w": 1.8e-10}
    assert edge_energy("fall", 1.21e-15, 0.0, leakage) == pytest.approx(-1.452, abs=0.01)
    with pytest.raises(AssertionError, match="output rise edge ends at 1.18"):
        edge_energy("rise", -1.646e-13, 1.18, leakage)


# LIBERTY CASES
def probe_library(rise="0.0109002", fall="-0.00145168", unit="pf", slews="0.0186, 0.0966, 0.174, 0.3294"):
    def energy(name, middle):
        rows = ", ".join(f'"0, 0, 0, {middle if row == MIDDLE else 0}"' for row in range(4))
        return f"""        {name} (energy_4x4) {{
          index_1 ("{slews}");
          index_2 ("0.001, 0.0468, 0.078, 0.1296");
          values ({rows});
        }}
"""
    return f"""library (probe) {{
  capacitive_load_unit (1, {unit});
  voltage_unit : "1V";
  cell ({CELL}) {{
    pin (Y) {{
      internal_power () {{
        related_pin : "A";
{energy("rise_power", rise)}{energy("fall_power", fall)}      }}
    }}
  }}
}}
"""


def test_probe_library_reads(tmp_path):
    path = tmp_path / "probe.lib"
    path.write_text(probe_library())
    assert liberty_energy(path) == pytest.approx(LIBERTY_VALUES)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(AssertionError, match="missing, run make library"):
        liberty_energy(tmp_path / "probe.lib")


@pytest.mark.parametrize("change, error, message", [
    ({"unit": "ff"}, AssertionError, "energy is not in pJ"),
    ({"slews": "0.0186, 0.0966, 0.174, 0.6408"}, AssertionError, "rise_power middle point"),
    ({"fall": "-1.45e-3x"}, ValueError, "is not a finite number"),
])
def test_wrong_liberty_fails(tmp_path, change, error, message):
    path = tmp_path / "probe.lib"
    path.write_text(probe_library(**change))
    with pytest.raises(error, match=message):
        liberty_energy(path)
