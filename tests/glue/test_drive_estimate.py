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
LOADS_FF = (10, 100)
RAMP_NS = 0.1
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

SLOPE_DECK = """* culvert_ebufn_4: delay slope between two loads, enabled
{header}
va a 0 pwl(0 0 0.5n 0 {rise_end}n {{vdd}} 2.5n {{vdd}} {fall_end}n 0)
xsmall a 0 z_small vdd 0 culvert_ebufn_4
xlarge a 0 z_large vdd 0 culvert_ebufn_4
csmall z_small 0 {small}f
clarge z_large 0 {large}f
.control
set num_threads=1
tran 1p 4.5n 0 1p
meas tran rise_small trig v(a) val={half} rise=1 targ v(z_small) val={half} rise=1
meas tran rise_large trig v(a) val={half} rise=1 targ v(z_large) val={half} rise=1
meas tran fall_small trig v(a) val={half} fall=1 targ v(z_small) val={half} fall=1
meas tran fall_large trig v(a) val={half} fall=1 targ v(z_large) val={half} fall=1
let r_rise_kohm = (rise_large - rise_small) / {span}e-15 / 1e3
let r_fall_kohm = (fall_large - fall_small) / {span}e-15 / 1e3
print r_rise_kohm r_fall_kohm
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


def slope(tmp_path, corner):
    vdd = CORNERS[corner][1]
    small, large = LOADS_FF
    deck = SLOPE_DECK.format(header=header(corner), half=vdd / 2, small=small, large=large, span=large - small,
                             rise_end=0.5 + RAMP_NS, fall_end=2.5 + RAMP_NS)
    measured = read_figures(simulate(tmp_path / "slope", "run.sp", deck), [f"r_{edge}_kohm" for edge in EDGES])
    return {edge: measured[f"r_{edge}_kohm"] for edge in EDGES}


# COMPARISON
@pytest.mark.parametrize("corner", CORNERS)
def test_estimate_matches_slope(tmp_path, corner):
    estimated = estimate(tmp_path, corner)
    measured = slope(tmp_path, corner)
    for edge in EDGES:
        assert estimated[edge] == pytest.approx(measured[edge], rel=TOLERANCE), (edge, estimated, measured)

    # The edges differ by more than twice the tolerance, so a swap of rise and fall fails above.
    assert abs(measured["rise"] - measured["fall"]) > 2 * TOLERANCE * min(measured.values()), measured


# SHORT CASES
GOOD = "r_rise_kohm = 1.8186634444e+00\nr_fall_kohm = 1.5283826667e+00\n"


def test_good_output_reads():
    figures = read_figures(GOOD, ["r_rise_kohm", "r_fall_kohm"])
    assert figures == {"r_rise_kohm": 1.8186634444, "r_fall_kohm": 1.5283826667}


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("1.5283826667e+00", "1.52838*&"), "garbled value of r_fall_kohm"),
    (GOOD.replace("1.8186634444e+00", "nan"), "garbled value of r_rise_kohm"),
    (GOOD.split("\n")[0], "printed no r_fall_kohm"),
    ("", "printed no r_rise_kohm"),
    (GOOD + GOOD, "printed r_rise_kohm 2 times"),
])
def test_bad_output_fails(text, message):
    with pytest.raises(AssertionError, match=message):
        read_figures(text, ["r_rise_kohm", "r_fall_kohm"])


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


def test_study_areas_follow_the_lef():
    areas = deck_areas((REPO / "benches/drivers.sp").read_text())
    kit = (Path(pdk_root()) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef").read_text()
    wanted = {
        "area_ebufn4": lef_area((REPO / "lef/culvert_ebufn_4.lef").read_text(), "culvert_ebufn_4"),
        "area_buf4": lef_area((REPO / "lef/culvert_buf_4.lef").read_text(), "culvert_buf_4"),
        "area_kit_ebufn4": lef_area(kit, "sg13g2_ebufn_4"),
        "area_kit_ebufn2": lef_area(kit, "sg13g2_ebufn_2"),
        "area_kit_buf4": lef_area(kit, "sg13g2_buf_4"),
    }
    assert set(areas) == set(wanted), areas
    for name, area in wanted.items():
        assert areas[name] == pytest.approx(area, rel=1e-4), (name, areas[name], area)


def test_lef_area_needs_its_macro():
    assert lef_area("MACRO probe_inv_2\n  SIZE 1.92 BY 5.04 ;\n", "probe_inv_2") == pytest.approx(9.6768)
    with pytest.raises(AssertionError, match="no SIZE of probe_buf_4"):
        lef_area("MACRO probe_inv_2\n  SIZE 1.92 BY 5.04 ;\n", "probe_buf_4")
