import re

import pytest

from layout_facts import REPO
from spice_runs import NUMBER, pdk_root, simulate

# signoff simulates neither the disable arcs, nor the capacitance of a three-state output, nor the
# energy of an enable edge. These decks take each of them another way on the extracted culvert_ebufn_4
# and compare it with its datasheet at the typical corner, read at the middle point of the tables
# (0.3294 ns and 259.2 fF).
CELL = "culvert_ebufn_4"
VDD = 1.2
SLEW_NS = 0.3294
LOAD_PF = 0.2592
TOLERANCE = 0.05
SETTLE_NS = 1 + 15 * LOAD_PF

HEADER = """.lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include {netlist}
.temp 27
vdd vdd 0 {vdd}
"""

# The held output's current is written out and its fall is found here, not by a meas line.
DISABLE_DECK = """* {cell} disable, second simulation
{header}
va a 0 {a}
vte te_b 0 pwl(0 0 1n 0 {ramp_end}n {vdd})
vhold z 0 {half}
x a te_b z vdd 0 {cell}
.control
set num_threads=1
tran 1p 4n 0 1p
wrdata {data} v(te_b) i(vhold)
.endc
.end
"""

# A constant current charges the floating output from one rail to the other.
CAPACITANCE_DECK = """* {cell} output capacitance, second simulation
{header}
va a 0 {a}
vte te_b 0 {vdd}
iz 0 z dc {current}
x a te_b z vdd 0 {cell}
.ic v(z)={start}
.control
set num_threads=1
tran 10p 40n 0 10p
meas tran swing when v(z)={end} {edge}=1
.endc
.end
"""

# The enable edge with Z rising from VSS into the middle load; the supply's charge less the load's CV2
# and the leakage is the edge's energy.
ENERGY_DECK = """* {cell} enable energy, second simulation
{header}
va a 0 {vdd}
vte te_b 0 pwl(0 {vdd} 1n {vdd} {ramp_end}n 0)
x a te_b z vdd 0 {cell}
cload z 0 {load}p
.ic v(z)=0
.control
set num_threads=1
tran 2p {stop}n 0 2p
meas tran charge integ i(vdd) from=1n to={stop}n
meas tran leak_before find i(vdd) at=0.9n
meas tran leak_after find i(vdd) at={last}n
meas tran level find v(z) at={last}n
.endc
.end
"""


# DATASHEET
def datasheet_section(corner="typ_1p20V_27C", next_corner="slow_1p08V_m40C"):
    path = REPO / f"build/datasheets/{CELL}.rst"
    assert path.is_file(), f"{path} is missing, run make library"
    page = path.read_text()
    parts = page.split(f"\n{corner}\n", 1)
    assert len(parts) == 2, f"no section {corner} in {path}"
    return page, parts[1].split(f"\n{next_corner}\n", 1)[0]


def arc_row(section, label):
    rows = re.findall(rf"\* - {re.escape(label)}\n\s+- {CELL}\n((?:\s+- \S+\n){{8}})", section)
    assert len(rows) == 1, f"{len(rows)} rows for {label} of {CELL}"
    return re.findall(r"- (\S+)", rows[0])


def output_capacitance(page):
    found = re.search(r"\* - Z\n\s+- output\n\s+- (\S+) \(off\)\n", page)
    assert found, "no capacitance of Z with its driver off on the page"
    return float(found.group(1))


# DECKS
def header():
    netlist = REPO / f"build/extracted/{CELL}.spice"
    assert netlist.is_file(), f"{netlist} is missing, run make library"
    return HEADER.format(pdk=pdk_root(), netlist=netlist, vdd=VDD)


# A meas line prints its window after the value, so only its first word is read.
def measured(text, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
    assert len(found) == 1, f"ngspice printed {name} {len(found)} times:\n{text}"
    assert re.fullmatch(NUMBER, found[0]), f"garbled value of {name}: {found[0]!r}"
    return float(found[0])


def columns(path):
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        assert len(fields) == 4, f"{path}: cannot read {line!r}"
        rows.append([float(field) for field in fields])
    assert rows, f"{path} is empty"
    return rows


def release_delay(rows):
    """From the pin's 50 % crossing to the held current's fall to a tenth of its value at the start."""
    start = rows[0][3]
    assert abs(start) > 1e-5, f"the driver carries only {start} A"
    pin = next(time for time, volts, _, _ in rows if volts >= VDD / 2)
    released = next(time for time, _, _, current in rows if time > 1e-9 and abs(current) <= 0.1 * abs(start))
    return (released - pin) * 1e9


# COMPARISONS
def test_disable_delay(tmp_path):
    _, section = datasheet_section()
    row = arc_row(section, "TE_B to Z (three_state_disable)")
    sheet = {"rise": float(row[0]), "fall": float(row[1])}

    # 0 to Z is the rise table, so A low; 1 to Z is the fall table, so A high.
    simulated = {}
    for edge, a in (("rise", "0"), ("fall", VDD)):
        folder = tmp_path / edge
        deck = DISABLE_DECK.format(cell=CELL, header=header(), a=a, vdd=VDD, half=VDD / 2,
                                   ramp_end=1 + SLEW_NS / 0.6, data="hold.txt")
        simulate(folder, "run.sp", deck)
        simulated[edge] = release_delay(columns(folder / "hold.txt"))
    for edge in ("rise", "fall"):
        assert simulated[edge] == pytest.approx(sheet[edge], rel=TOLERANCE, abs=0.002), (edge, simulated, sheet)
    assert abs(sheet["rise"] - sheet["fall"]) > 2 * TOLERANCE * max(sheet.values()), sheet


def test_output_capacitance(tmp_path):
    page, _ = datasheet_section()
    sheet = output_capacitance(page)
    current = 1e-6
    values = []
    for a in ("0", VDD):
        for edge, start, end, sign in (("rise", 0, VDD, 1), ("fall", VDD, 0, -1)):
            folder = tmp_path / f"a{a}_{edge}"
            deck = CAPACITANCE_DECK.format(cell=CELL, header=header(), a=a, vdd=VDD, current=sign * current,
                                           start=start, end=end, edge=edge)
            seconds = measured(simulate(folder, "run.sp", deck), "swing")
            values.append(current * seconds / VDD * 1e15)
    simulated = sum(values) / len(values)
    assert simulated == pytest.approx(sheet, rel=TOLERANCE), (values, sheet)


def test_enable_energy(tmp_path):
    _, section = datasheet_section()
    sheet = float(arc_row(section, "TE_B to Z (three_state_enable)")[6])
    stop = 1 + SLEW_NS / 0.6 + SETTLE_NS
    deck = ENERGY_DECK.format(cell=CELL, header=header(), vdd=VDD, load=LOAD_PF, ramp_end=1 + SLEW_NS / 0.6,
                              stop=stop, last=stop - 0.01)
    text = simulate(tmp_path / "energy", "run.sp", deck)
    assert measured(text, "level") == pytest.approx(VDD, abs=0.01 * VDD)
    leakage = -VDD * (measured(text, "leak_before") + measured(text, "leak_after")) / 2
    supplied = -VDD * measured(text, "charge")
    energy = (supplied - LOAD_PF * 1e-12 * VDD ** 2 - leakage * (stop - 1) * 1e-9) * 1e15
    assert energy == pytest.approx(sheet, rel=TOLERANCE), (energy, sheet)


# SHORT CASES
def test_release_delay_reads_a_falling_current():
    rows = [[0, 0, 0, 3e-4], [1.2e-9, 0.7, 0, 3e-4], [1.3e-9, 1.0, 0, 5e-5], [1.4e-9, 1.2, 0, 2e-5]]
    assert release_delay(rows) == pytest.approx(0.2)
    with pytest.raises(AssertionError, match="carries only"):
        release_delay([[0, 0, 0, 1e-9]])
    with pytest.raises(StopIteration):
        release_delay([[0, 0, 0, 3e-4], [1.2e-9, 0.7, 0, 3e-4]])


def test_garbled_data_fails(tmp_path):
    path = tmp_path / "hold.txt"
    path.write_text("0 0 0 3e-4\n1e-9 0.6 0\n")
    with pytest.raises(AssertionError, match="cannot read"):
        columns(path)
    path.write_text("")
    with pytest.raises(AssertionError, match="is empty"):
        columns(path)


def test_missing_rows_fail():
    with pytest.raises(AssertionError, match="0 rows"):
        arc_row("no table here", "TE_B to Z (three_state_disable)")
    with pytest.raises(AssertionError, match="no capacitance of Z"):
        output_capacitance("   * - Z\n     - output\n     - n/a\n")


def test_measured_reads_the_value_of_a_meas_line():
    assert measured("swing = 8.9e-09 at= 8.9e-09\n", "swing") == 8.9e-09
    with pytest.raises(AssertionError, match="garbled value of swing"):
        measured("swing = failed\n", "swing")
    with pytest.raises(AssertionError, match="printed swing 0 times"):
        measured("", "swing")
