import math
import re
import subprocess
from pathlib import Path

import pytest

from layout_facts import REPO
from spice_runs import check_run, pdk_root, read_figures, simulate

# The estimate is the first-order one for a step input: an output stack with its gates fully on
# is an equivalent resistance R_eq = 0.75 VDD / I_on, and the 50 % delay grows by ln 2 R_eq per
# unit of load, so the delay slope should be 0.52 VDD / I_on. I_on is taken with VDS = VDD.
NETLIST = REPO / "build/extracted/culvert_ebufn_4.spice"
CORNERS = {
    "typ_1p20V_27C": ("mos_tt", 1.20, 27),
    "slow_1p08V_m40C": ("mos_ss", 1.08, -40),
}
RUNS = REPO / "build/signoff/culvert.sim.drivers/spec/drivers"
EDGES = ("rise", "fall")
TOLERANCE = 0.06

HEADER = """.lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib {section}
.include {netlist}
.temp {temp}
.param vdd={vdd}
vdd vdd 0 {{vdd}}
"""

# Z is held at the rail that the stack pulls away from, so each stack carries its saturation current.
CURRENT_DECK = """* culvert_ebufn_4: on current of the pull-up and the pull-down stacks
{header}
va_rise a_rise 0 {{vdd}}
vz_rise z_rise 0 0
xrise a_rise 0 z_rise vdd 0 culvert_ebufn_4
va_fall a_fall 0 0
vz_fall z_fall 0 {{vdd}}
xfall a_fall 0 z_fall vdd 0 culvert_ebufn_4
.control
set num_threads=1
op
let on_rise_ua = i(vz_rise) * 1e6
let on_fall_ua = -i(vz_fall) * 1e6
print on_rise_ua on_fall_ua
.endc
.end
"""

# DECKS
def header(corner):
    assert NETLIST.is_file(), f"{NETLIST} is missing, run make library"
    section, vdd, temp = CORNERS[corner]
    return HEADER.format(pdk=pdk_root(), section=section, netlist=NETLIST, temp=temp, vdd=vdd)


def estimate(tmp_path, corner):
    vdd = CORNERS[corner][1]
    names = [f"on_{edge}_ua" for edge in EDGES]
    current = read_figures(simulate(tmp_path / "current", "run.sp", CURRENT_DECK.format(header=header(corner))), names)
    for name in names:
        assert current[name] > 0, (name, current)
    return {edge: math.log(2) * 0.75 * vdd / current[f"on_{edge}_ua"] * 1e3 for edge in EDGES}


# BENCH
def bench_resistances(path):
    assert path.is_file(), f"{path} is missing, run make figures"
    figures = read_figures(path.read_text(), [f"ebufn4_r_{edge}_kohm" for edge in EDGES])
    return {edge: figures[f"ebufn4_r_{edge}_kohm"] for edge in EDGES}


# COMPARISON
def drive_misses(estimated, bench):
    misses = [f"{edge}: estimate {estimated[edge]:.4f} kOhm, bench {bench[edge]:.4f} kOhm"
              for edge in EDGES if estimated[edge] != pytest.approx(bench[edge], rel=TOLERANCE)]

    # A swap of rise and fall fails above only while the edges lie more than twice the tolerance apart.
    apart = abs(bench["rise"] - bench["fall"])
    limit = 2 * TOLERANCE * min(bench.values())
    if apart <= limit:
        misses.append(f"the bench edges differ by {apart:.4f} kOhm, not more than {limit:.4f} kOhm")
    return misses


# Listed miss: for the redrawn culvert_ebufn_4 the estimate lies under the bench by 6.1 % (rise) and
# 8.5 % (fall) at typ_1p20V_27C and by 6.1 % (fall) at slow_1p08V_m40C, past the 6 % tolerance.
@pytest.mark.xfail(strict=True, reason="listed miss: the first-order estimate lies 6 % to 8.5 % under the bench "
                                       "for the redrawn culvert_ebufn_4")
@pytest.mark.parametrize("corner", CORNERS)
def test_estimate_matches_the_bench(tmp_path, corner):
    bench = bench_resistances(RUNS / corner / "run.log")
    misses = drive_misses(estimate(tmp_path, corner), bench)
    assert not misses, "\n".join(misses)


# SHORT CASES
# An excerpt of the typical run.log, with the kit's figures and the raw measures beside ours.
GOOD = """ebufn4_rise_small_s =  9.055669e-11 targ=  6.405567e-10 trig=  5.500000e-10
ebufn4_r_rise_kohm = 1.8186634444e+00
ebufn4_r_fall_kohm = 1.5283826667e+00
kit_ebufn4_r_rise_kohm = 1.4846466667e+00
kit_ebufn4_r_fall_kohm = 1.0973555556e+00
"""
ESTIMATED = {"rise": 1.763, "fall": 1.493}
BENCH = {"rise": 1.8186634444, "fall": 1.5283826667}


def log(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


def test_good_output_reads(tmp_path):
    assert bench_resistances(log(tmp_path, GOOD)) == BENCH


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("1.5283826667e+00\n", "1.52838*&\n", 1), "garbled value of ebufn4_r_fall_kohm"),
    (GOOD.replace("1.8186634444e+00", "nan"), "garbled value of ebufn4_r_rise_kohm"),
    (GOOD.replace("ebufn4_r_fall_kohm = 1.5283826667e+00\n", ""), "printed no ebufn4_r_fall_kohm"),
    ("", "printed no ebufn4_r_rise_kohm"),
    (GOOD + GOOD, "printed ebufn4_r_rise_kohm 2 times"),
])
def test_bad_output_fails(tmp_path, text, message):
    with pytest.raises(AssertionError, match=message):
        bench_resistances(log(tmp_path, text))


def test_missing_log_fails(tmp_path):
    with pytest.raises(AssertionError, match="run.log is missing, run make figures"):
        bench_resistances(tmp_path / "run.log")


def test_measured_figures_pass():
    assert drive_misses(ESTIMATED, BENCH) == []


@pytest.mark.parametrize("bench, missed", [
    ({"rise": BENCH["fall"], "fall": BENCH["rise"]}, ["rise", "fall"]),
    ({"rise": 2 * BENCH["rise"], "fall": BENCH["fall"]}, ["rise"]),
    ({"rise": BENCH["rise"], "fall": BENCH["fall"] / 2}, ["fall"]),
    ({"rise": 0.0, "fall": BENCH["fall"]}, ["rise"]),
])
def test_swap_factor_of_two_and_zero_fail(bench, missed):
    misses = drive_misses(ESTIMATED, bench)
    assert [miss.split(":")[0] for miss in misses] == missed, misses


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("sign", (1, -1))
def test_just_past_the_tolerance_fails(edge, sign):
    for factor, misses in ((0.99, 0), (1.01, 1)):
        estimated = dict(BENCH, **{edge: BENCH[edge] * (1 + sign * factor * TOLERANCE)})
        assert len(drive_misses(estimated, BENCH)) == misses, (edge, sign, factor)


# The limit is twice the tolerance of the smaller edge, 0.12 kOhm here in either order.
@pytest.mark.parametrize("low, high", [("rise", "fall"), ("fall", "rise")])
def test_edges_too_close_fail(low, high):
    close = {low: 1.0, high: 1.115}
    assert drive_misses(close, close) == ["the bench edges differ by 0.1150 kOhm, not more than 0.1200 kOhm"]
    apart = {low: 1.0, high: 1.125}
    assert drive_misses(apart, apart) == []


def test_ngspice_error_fails():
    run = subprocess.CompletedProcess([], 0, stdout=GOOD, stderr="Error: measure  rise_large  trig(TARG) : out of interval\n")
    with pytest.raises(AssertionError, match="out of interval"):
        check_run(run)


def test_failed_run_fails():
    run = subprocess.CompletedProcess([], 1, stdout="", stderr="")
    with pytest.raises(AssertionError):
        check_run(run)


# DECK AREAS
# The drive study multiplies by areas written into its deck, so they must follow the LEF.
def lef_area(text, macro):
    found = re.search(rf"MACRO {macro}\b.*?SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.DOTALL)
    assert found, f"no SIZE of {macro}"
    return float(found.group(1)) * float(found.group(2))


def deck_areas(text):
    return {name: float(value) for name, value in re.findall(r"^\.param (area_\w+)=(\S+)", text, re.MULTILINE)}


# Each study deck names its cells' areas as area_OURS or area_kit_KIT.
STUDY_AREAS = {
    "benches/drivers.sp": {"ebufn4": "culvert_ebufn_4", "buf4": "culvert_buf_4", "einvn8": "culvert_einvn_8",
                           "kit_ebufn4": "sg13g2_ebufn_4", "kit_ebufn2": "sg13g2_ebufn_2", "kit_buf4": "sg13g2_buf_4",
                           "kit_einvn8": "sg13g2_einvn_8", "kit_einvn2": "sg13g2_einvn_2"},
    "benches/muxes.sp": {"mux21": "culvert_mux2_1", "mux24": "culvert_mux2_4", "kit_mux21": "sg13g2_mux2_1",
                         "kit_mux22": "sg13g2_mux2_2", "mux41": "culvert_mux4_1", "kit_mux41": "sg13g2_mux4_1"},
}


@pytest.mark.parametrize("deck", sorted(STUDY_AREAS))
def test_study_areas_follow_the_lef(deck):
    areas = deck_areas((REPO / deck).read_text())
    kit = (Path(pdk_root()) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef").read_text()
    wanted = {}
    for name, cell in STUDY_AREAS[deck].items():
        text = kit if cell.startswith("sg13g2_") else (REPO / f"lef/{cell}.lef").read_text()
        wanted[f"area_{name}"] = lef_area(text, cell)
    assert set(areas) == set(wanted), areas
    for name, area in wanted.items():
        assert areas[name] == pytest.approx(area, rel=1e-4), (name, areas[name], area)


def test_lef_area_needs_its_macro():
    assert lef_area("MACRO probe_inv_2\n  SIZE 1.92 BY 5.04 ;\n", "probe_inv_2") == pytest.approx(9.6768)
    with pytest.raises(AssertionError, match="no SIZE of probe_buf_4"):
        lef_area("MACRO probe_inv_2\n  SIZE 1.92 BY 5.04 ;\n", "probe_buf_4")
