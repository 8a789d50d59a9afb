import math
import re
import subprocess
from dataclasses import dataclass

import pytest

from layout_facts import REPO
from spice_runs import NUMBER, check_run, pdk_root, read_figures, run_settings, signoff_figures, simulate, write

RUNS = REPO / "build/signoff/culvert.sim.passmux/spec/passmux"
EXTRACTED = REPO / "build/extracted"
PASS_CELL = "culvert_mux2p_1"
STATIC_CELL = "culvert_mux2_1"
KIT_CELL = "sg13g2_mux2_1"


@dataclass(frozen=True)
class Corner:
    run: str
    section: str
    vdd: float
    temp: float

    @property
    def folder(self):
        return RUNS / self.run


SLOW_COLD = Corner("slow_1p08V_m40C_temp_-40", "mos_ss", 1.08, -40)
TYPICAL_HOT = Corner("typ_1p20V_27C_temp_125", "mos_tt", 1.2, 125)
TYPICAL_ROOM = Corner("typ_1p20V_27C_temp_27", "mos_tt", 1.2, 27)

# PASS LEVEL
# The bench's N also carries the gates of the restoring inverter and the off restorer. At ss, -40 C
# the gate current of the inverter's NMOS, which is on at the passed level, holds N 47 mV under the
# pass device alone and the restorer lifts it by 2 mV, so the two may differ by 80 mV. The level
# 10 ns after the edge lies some 0.28 V lower, VDD 0.18 V higher, and half or twice the level at least 0.45 V away.
PASS_TOLERANCE_V = 0.08
STATIC_TOLERANCE = 0.01
PASS_FIGURES = ["mux2p_internal_high_dc_v", "mux2p_internal_high_v",
                "mux2_internal_high_dc_v", "kit_mux2_internal_high_dc_v"]

# The bench's DC copy has A0 = 1, A1 = 0 and S = 0, so the pass device from A0 has its gate S_N and
# its far side at VDD and the one from A1 is off with both its gate and its far side at 0.
PASS_NODES = {"a0": "vdd", "s_n": "vdd", "n": "n", "vss": "0"}
OFF_NODES = {"a1": "0", "s": "0", "n": "n", "vss": "0"}

PASS_DECK = """* {cell}: level of N through the pass device alone
{head}vdd vdd 0 {vdd}
{devices}.control
set num_threads=1
op
let pass_level_v = v(n)
print pass_level_v
.endc
.end
"""

# RESTORING THRESHOLD
# The square law leaves out velocity saturation and DIBL. Its estimate has landed within 4 % of the
# bench for both inverters at both corners, so 10 % leaves room for resizing yet fails at half or twice.
THRESHOLD_TOLERANCE = 0.10
INVERTERS = {  # cell, input, output
    "mux2p_restore_vm_v": (PASS_CELL, "n", "nb"),
    "mux2_restore_vm_v": (STATIC_CELL, "x_n", "X"),
}

# Threshold is the gate voltage where the drain current reaches 100 nA per square with the drain at
# VDD, and the drive factor k = 2 I / ((W/L) (VDD - Vt)^2) comes from the current at full gate drive.
PROBE_WIDTH_UM = 1.0
PROBE_LENGTH_UM = 0.13
THRESHOLD_AMPS_PER_SQUARE = 100e-9
DEVICE_FIGURES = ["nmos_threshold_v", "pmos_threshold_v", "nmos_on_amps", "pmos_on_amps"]

# The PMOS gate follows the sweep down from VDD, so one sweep gives |Vgs| of both devices.
DEVICE_DECK = """* lv devices: threshold and drive
{head}vdd vdd 0 {vdd}
vsweep gate 0 0
epgate pgate 0 vdd gate 1
vndrain ndrain 0 {vdd}
vpdrain pdrain 0 0
xnmos ndrain gate 0 0 sg13_lv_nmos w={width}u l={length}u
xpmos pdrain pgate vdd vdd sg13_lv_pmos w={width}u l={length}u
.control
set num_threads=1
dc vsweep 0 {vdd} 1m
let nmos_amps = abs(i(vndrain))
let pmos_amps = abs(i(vpdrain))
meas dc nmos_threshold_v when nmos_amps={current}
meas dc pmos_threshold_v when pmos_amps={current}
alter vsweep dc = {vdd}
op
let nmos_on_amps = abs(i(vndrain))
let pmos_on_amps = abs(i(vpdrain))
print nmos_on_amps pmos_on_amps
.endc
.end
"""

# STATE POWER
POWER_TOLERANCE = 0.01
PINS = ("vdd", "a0", "a1", "s")
STATES = {  # A0, A1, S
    "state": (0, 1, 0),
    "mirror": (1, 0, 1),
}
POWER_CELLS = {"mux2p": PASS_CELL, "kit_mux2": KIT_CELL}
POWER_FIGURES = ["mux2p_state_power_nw", "mux2p_state_power_mirror_nw", "mux2p_branch_power_nw",
                 "kit_mux2_state_power_nw", "kit_mux2_state_power_mirror_nw", "mux2p_state_power_ratio"]

# One copy alone, walked from the state to its mirror. Each source's voltage and current is printed
# and the power is summed here.
POWER_DECK = """* {cell}: DC power of one copy in the state and its mirror
{head}{netlist}
vvdd vdd 0 {vdd}
va0 a0 0 0
va1 a1 0 0
vs s 0 0
x1 {nodes} {cell}
.control
set num_threads=1
{steps}.endc
.end
"""

# SWITCHING ENERGY
# At the 10 ps step the bench's integral and the integrator below each lie within 0.3 % of a 1 ps
# run, so 2 % leaves room for the step yet fails at half or twice.
ENERGY_TOLERANCE = 0.02
PRODUCT_TOLERANCE = 0.001
ENERGY_CELLS = {"mux2p": PASS_CELL, "mux2": STATIC_CELL, "kit_mux2": KIT_CELL}
ENERGY_FIGURES = ([f"{name}_{figure}" for name in ENERGY_CELLS
                   for figure in ("energy_fj", "delay_worst_ps", "edp_fj_ns")]
                  + ["mux2p_energy_ratio", "mux2p_edp_ratio"])

# as in the bench
EDGE_RISE_NS = 0.5
EDGE_FALL_NS = 11.0
RAMP_NS = 0.1
LOAD_FARADS = 10e-15
CYCLE_START_NS = 0.3
CYCLE_END_NS = 21.4

# fcharge copies the supply's current into 1 fF, so that capacitor's voltage is the charge drawn in
# fC. It has no path to ground at DC, so .ic holds it at 0 V for the operating point, which is also
# the run's first point and gives the leakage before the first edge.
ENERGY_DECK = """* {cell}: supply charge of one cycle of A0
{head}{netlist}
vvdd vdd 0 {vdd}
va0 a0 0 pwl(0 0 {rise:g}n 0 {rise_end:g}n {vdd} {fall:g}n {vdd} {fall_end:g}n 0)
x1 {nodes} {cell}
cload x 0 {load:g}
fcharge charge 0 vvdd 1
ccharge charge 0 1f
.ic v(charge)=0
.control
set num_threads=1
tran 10p 21.5n 0 10p
let leak_amps = -i(vvdd)[0]
meas tran start_fc find v(charge) at={start:g}n
meas tran end_fc find v(charge) at={end:g}n
let charge_fc = end_fc - start_fc
print leak_amps charge_fc
.endc
.end
"""


# SIGNOFF RUN
def header(corner):
    return (f".lib {pdk_root()}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib {corner.section}\n"
            f".temp {corner.temp:g}\n")


# The figures are comparable only while signoff runs the bench at this file's models, temperature and supply.
def check_settings(path, corner):
    found = run_settings(path)
    expected = {"corner": {corner.section}, "temp": {corner.temp}, "vdd": {corner.vdd}}
    assert found == expected, f"{path} runs at {found}, expected {expected}"


# NETLISTS
def subckt_lines(text, cell):
    starts = [number for number, line in enumerate(text.splitlines())
              if re.match(rf"\s*\.subckt\s+{re.escape(cell)}\s", line, re.IGNORECASE)]
    assert len(starts) == 1, f"{len(starts)} .subckt lines for {cell}"
    lines = []
    for line in text.splitlines()[starts[0]:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        lines.append(" ".join(words))
        if words[0].lower() == ".ends":
            return lines
    raise AssertionError(f"no .ends after .subckt {cell}")


def extracted(cell):
    path = EXTRACTED / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing, run make library"
    return path


# The extraction read here must be the one that signoff simulated.
def check_extraction(cells, netlist, cell):
    assert cells.is_file(), f"{cells} is missing, run make figures"
    assert subckt_lines(cells.read_text(), cell) == subckt_lines(netlist.read_text(), cell), \
        f"{cells} holds another {cell} than {netlist}, run make figures"


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    parameters: str

    def size(self, key):
        found = re.findall(rf"(?:^|\s){key}=({NUMBER})([fpnum]?)(?=\s|$)", self.parameters, re.IGNORECASE)
        assert len(found) == 1, f"{self.name} has no single {key}= in {self.parameters!r}"
        number, scale = found[0]
        return float(number) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1}[scale.lower()]

    def placed(self, name, nodes):
        terminals = (self.drain, self.gate, self.source, self.bulk)
        unplaced = [net for net in terminals if net.lower() not in nodes]
        assert not unplaced, f"{self.name} reaches {unplaced}, which the deck does not drive"
        return f"x{name} {' '.join(nodes[net.lower()] for net in terminals)} {self.model} {self.parameters}\n"


def find_devices(lines, model, gate, ends):
    devices = [Device(*words[:6], " ".join(words[6:])) for words in map(str.split, lines)
               if len(words) > 6 and words[0][0] in "XxMm" and words[5].lower() == model]
    wanted = sorted(end.lower() for end in ends)
    found = [device for device in devices if device.gate.lower() == gate.lower()
             and sorted((device.drain.lower(), device.source.lower())) == wanted]
    assert found, f"0 {model} devices with gate {gate} between {ends[0]} and {ends[1]}"
    return found


def find_device(lines, model, gate, ends):
    found = find_devices(lines, model, gate, ends)
    assert len(found) == 1, f"{len(found)} {model} devices with gate {gate} between {ends[0]} and {ends[1]}"
    return found[0]


# A pass device drawn as parallel devices is placed whole.
def placed_all(devices, name, nodes):
    return "".join(device.placed(f"{name}{index}", nodes) for index, device in enumerate(devices))


# PASS LEVEL
def pass_deck(lines, corner):
    devices = (placed_all(find_devices(lines, "sg13_lv_nmos", "s_n", ("A0", "n")), "pass", PASS_NODES)
               + placed_all(find_devices(lines, "sg13_lv_nmos", "S", ("A1", "n")), "off", OFF_NODES))
    return PASS_DECK.format(cell=PASS_CELL, head=header(corner), vdd=corner.vdd, devices=devices)


def pass_level_misses(bench, alone, vdd):
    misses = []
    level = bench["mux2p_internal_high_dc_v"]
    if abs(level - alone) > PASS_TOLERANCE_V:
        misses.append(f"level: {level:.4f} V in signoff, {alone:.4f} V through the pass device alone")
    if not bench["mux2p_internal_high_v"] < level:
        misses.append(f"creep: {bench['mux2p_internal_high_v']:.4f} V after 10 ns, not under {level:.4f} V at DC")
    for name in ("mux2_internal_high_dc_v", "kit_mux2_internal_high_dc_v"):
        if abs(bench[name] - vdd) > STATIC_TOLERANCE * vdd:
            misses.append(f"{name}: {bench[name]:.4f} V, not at VDD {vdd} V")
    return misses


def test_pass_level_matches_the_pass_device_alone(tmp_path):
    corner = SLOW_COLD
    check_settings(corner.folder / "run.sp", corner)
    check_extraction(corner.folder / "cells.spice", extracted(PASS_CELL), PASS_CELL)
    bench = signoff_figures(corner.folder / "run.log", PASS_FIGURES)
    deck = pass_deck(subckt_lines(extracted(PASS_CELL).read_text(), PASS_CELL), corner)
    alone = read_figures(simulate(tmp_path / "pass", "pass.sp", deck), ["pass_level_v"])["pass_level_v"]
    misses = pass_level_misses(bench, alone, corner.vdd)
    assert not misses, "\n".join(misses)


# RESTORING THRESHOLD
@dataclass(frozen=True)
class Devices:
    nmos_threshold_v: float
    pmos_threshold_v: float
    mobility_ratio: float


def device_deck(corner):
    current = THRESHOLD_AMPS_PER_SQUARE * PROBE_WIDTH_UM / PROBE_LENGTH_UM
    return DEVICE_DECK.format(head=header(corner), vdd=corner.vdd, width=PROBE_WIDTH_UM,
                              length=PROBE_LENGTH_UM, current=f"{current:.6g}")


def lv_devices(figures, vdd):
    for name in DEVICE_FIGURES:
        assert figures[name] > 0, (name, figures)
    for name in ("nmos_threshold_v", "pmos_threshold_v"):
        assert figures[name] < vdd, (name, figures)

    def drive(kind):
        return 2 * figures[f"{kind}_on_amps"] / (vdd - figures[f"{kind}_threshold_v"]) ** 2

    return Devices(figures["nmos_threshold_v"], figures["pmos_threshold_v"], drive("nmos") / drive("pmos"))


def switching_estimate(devices, nmos, pmos, vdd):
    ratio = math.sqrt(devices.mobility_ratio * (nmos.size("w") / nmos.size("l")) / (pmos.size("w") / pmos.size("l")))
    return (vdd - devices.pmos_threshold_v + devices.nmos_threshold_v * ratio) / (1 + ratio)


def inverter_estimates(devices, vdd):
    estimates = {}
    for figure, (cell, gate, output) in INVERTERS.items():
        lines = subckt_lines(extracted(cell).read_text(), cell)
        nmos = find_device(lines, "sg13_lv_nmos", gate, (output, "VSS"))
        pmos = find_device(lines, "sg13_lv_pmos", gate, (output, "VDD"))
        estimates[figure] = switching_estimate(devices, nmos, pmos, vdd)
    return estimates


def threshold_misses(bench, estimates):
    return [f"{figure}: {bench[figure]:.4f} V in signoff, {estimate:.4f} V by the square law"
            for figure, estimate in estimates.items()
            if abs(bench[figure] - estimate) > THRESHOLD_TOLERANCE * bench[figure]]


@pytest.mark.parametrize("corner", [SLOW_COLD, TYPICAL_HOT], ids=lambda corner: corner.run)
def test_restoring_threshold_matches_the_square_law(corner, tmp_path):
    check_settings(corner.folder / "run.sp", corner)
    for cell, _, _ in INVERTERS.values():
        check_extraction(corner.folder / "cells.spice", extracted(cell), cell)
    bench = signoff_figures(corner.folder / "run.log", list(INVERTERS))
    figures = read_figures(simulate(tmp_path / "devices", "devices.sp", device_deck(corner)), DEVICE_FIGURES)
    misses = threshold_misses(bench, inverter_estimates(lv_devices(figures, corner.vdd), corner.vdd))
    assert not misses, "\n".join(misses)


# STATE POWER
def instance_nodes(cell, netlist, nodes):
    ports = subckt_lines(netlist, cell)[0].split()[2:]
    assert sorted(ports) == sorted(nodes), f"{cell} has ports {ports}, not {sorted(nodes)}"
    return " ".join(nodes[port] for port in ports)


def power_deck(cell, corner, netlist):
    nodes = instance_nodes(cell, netlist, {"A0": "a0", "A1": "a1", "S": "s", "X": "x", "VDD": "vdd", "VSS": "0"})
    steps = ""
    for copy, levels in STATES.items():
        steps += "".join(f"alter v{pin} dc = {level * corner.vdd:g}\n" for pin, level in zip(PINS[1:], levels))
        steps += "op\n" + "".join(f"let {copy}_{pin}_v = v({pin})\nlet {copy}_{pin}_amps = i(v{pin})\n"
                                  for pin in PINS)
        steps += "print " + " ".join(f"{copy}_{pin}_v {copy}_{pin}_amps" for pin in PINS) + "\n"
    return POWER_DECK.format(cell=cell, head=header(corner), netlist=netlist, vdd=corner.vdd, nodes=nodes, steps=steps)


# ngspice counts a source's current from + to - through the source, so a source that delivers
# power carries a negative current.
def copy_power(text):
    names = [f"{copy}_{pin}_{unit}" for copy in STATES for pin in PINS for unit in ("v", "amps")]
    figures = read_figures(text, names)

    def drawn(copy, pins):
        return -sum(figures[f"{copy}_{pin}_v"] * figures[f"{copy}_{pin}_amps"] for pin in pins) * 1e9

    return {"state": drawn("state", PINS), "mirror": drawn("mirror", PINS), "branch": drawn("state", ["a1"])}


def power_misses(bench, ours):
    wanted = {
        "mux2p_state_power_nw": ours["mux2p"]["state"],
        "mux2p_state_power_mirror_nw": ours["mux2p"]["mirror"],
        "mux2p_branch_power_nw": ours["mux2p"]["branch"],
        "kit_mux2_state_power_nw": ours["kit_mux2"]["state"],
        "kit_mux2_state_power_mirror_nw": ours["kit_mux2"]["mirror"],
        "mux2p_state_power_ratio": ours["mux2p"]["state"] / ours["kit_mux2"]["state"],
    }
    misses = [f"{name}: {bench[name]:.5g} in signoff, {value:.5g} here" for name, value in wanted.items()
              if abs(bench[name] - value) > POWER_TOLERANCE * abs(value)]

    # A swap of the state and its mirror fails above only while the two lie more than twice the tolerance apart.
    for cell in POWER_CELLS:
        state, mirror = bench[f"{cell}_state_power_nw"], bench[f"{cell}_state_power_mirror_nw"]
        limit = 2 * POWER_TOLERANCE * min(state, mirror)
        if abs(state - mirror) <= limit:
            misses.append(f"{cell} mirror: {mirror:.5g} nW lies within {limit:.5g} nW of the state {state:.5g} nW")
    return misses


def test_state_power_matches_the_sources_of_one_copy(tmp_path):
    corner = TYPICAL_HOT
    check_settings(corner.folder / "run.sp", corner)
    check_extraction(corner.folder / "cells.spice", extracted(PASS_CELL), PASS_CELL)
    bench = signoff_figures(corner.folder / "run.log", POWER_FIGURES)

    # The kit's cell has no extraction of ours, so the deck takes the one that signoff simulated.
    netlists = {
        PASS_CELL: extracted(PASS_CELL).read_text(),
        KIT_CELL: "\n".join(subckt_lines((corner.folder / "cells.spice").read_text(), KIT_CELL)) + "\n",
    }
    ours = {name: copy_power(simulate(tmp_path / name, "power.sp", power_deck(cell, corner, netlists[cell])))
            for name, cell in POWER_CELLS.items()}
    misses = power_misses(bench, ours)
    assert not misses, "\n".join(misses)


# SWITCHING ENERGY
def energy_deck(cell, corner, netlist):
    nodes = instance_nodes(cell, netlist, {"A0": "a0", "A1": "0", "S": "0", "X": "x", "VDD": "vdd", "VSS": "0"})
    return ENERGY_DECK.format(cell=cell, head=header(corner), netlist=netlist, vdd=corner.vdd, nodes=nodes,
                              rise=EDGE_RISE_NS, rise_end=EDGE_RISE_NS + RAMP_NS, fall=EDGE_FALL_NS,
                              fall_end=EDGE_FALL_NS + RAMP_NS, load=LOAD_FARADS, start=CYCLE_START_NS,
                              end=CYCLE_END_NS)


# An amp for a nanosecond is 1e6 fC.
def cycle_energy(charge_fc, leak_amps, vdd):
    return vdd * (charge_fc - leak_amps * (CYCLE_END_NS - CYCLE_START_NS) * 1e6)


def integrated_energy(tmp_path, corner):
    cells = (corner.folder / "cells.spice").read_text()
    energy = {}
    for name, cell in ENERGY_CELLS.items():
        netlist = "\n".join(subckt_lines(cells, cell)) + "\n"
        text = simulate(tmp_path / name, "energy.sp", energy_deck(cell, corner, netlist))
        figures = read_figures(text, ["leak_amps", "charge_fc"])
        energy[name] = cycle_energy(figures["charge_fc"], figures["leak_amps"], corner.vdd)
    return energy


# products and quotients of the printed figures
def derived_figures(bench):
    derived = {f"{name}_edp_fj_ns": bench[f"{name}_energy_fj"] * bench[f"{name}_delay_worst_ps"] * 1e-3
               for name in ENERGY_CELLS}
    derived["mux2p_energy_ratio"] = bench["mux2p_energy_fj"] / bench["mux2_energy_fj"]
    derived["mux2p_edp_ratio"] = bench["mux2p_edp_fj_ns"] / bench["mux2_edp_fj_ns"]
    return derived


def energy_misses(bench, ours, vdd):
    misses = []
    floor = LOAD_FARADS * vdd ** 2 * 1e15
    for name in ENERGY_CELLS:
        energy = bench[f"{name}_energy_fj"]
        if abs(ours[name] - energy) > ENERGY_TOLERANCE * energy:
            misses.append(f"{name}_energy_fj: {energy:.4f} fJ in signoff, {ours[name]:.4f} fJ from the integrator")
        if not energy > floor:
            misses.append(f"{name} load: {energy:.4f} fJ, not above the load's C VDD^2 of {floor:.4f} fJ")

    # edp and ratios
    misses += [f"{figure}: {bench[figure]:.6g} in signoff, {value:.6g} from its other figures"
               for figure, value in derived_figures(bench).items()
               if abs(bench[figure] - value) > PRODUCT_TOLERANCE * abs(value)]
    return misses


@pytest.mark.parametrize("corner", [TYPICAL_ROOM, SLOW_COLD], ids=lambda corner: corner.run)
def test_switching_energy_matches_an_integrator(corner, tmp_path):
    check_settings(corner.folder / "run.sp", corner)
    for cell in (PASS_CELL, STATIC_CELL):
        check_extraction(corner.folder / "cells.spice", extracted(cell), cell)
    bench = signoff_figures(corner.folder / "run.log", ENERGY_FIGURES)
    misses = energy_misses(bench, integrated_energy(tmp_path, corner), corner.vdd)
    assert not misses, "\n".join(misses)


# SHORT CASES
# run.log excerpts, slow and typical
SLOW_LOG = """mux2p_internal_high_dc_v = 8.5265368681e-01
mux2_internal_high_dc_v = 1.0799999807e+00
kit_mux2_internal_high_dc_v = 1.0799999721e+00
mux2p_restore_vm_v  =  5.125248e-01
mux2_restore_vm_v   =  5.448975e-01
kit_mux2_restore_vm_v=  5.418093e-01
mux2p_internal_high_v=  6.202522e-01
mux2_internal_high_v=  1.079992e+00
"""
TYPICAL_LOG = """mux2p_state_power_nw = 8.8709223564e+00
mux2p_state_power_mirror_nw = 1.0282533817e+01
mux2p_branch_power_nw = 1.8562899844e+00
kit_mux2_state_power_nw = 7.0199190924e+00
kit_mux2_state_power_mirror_nw = 8.7837270104e+00
kit_mux2_branch_power_nw = 3.4514058278e-06
mux2p_state_power_ratio = 1.2636787176e+00
"""
SLOW = {"mux2p_internal_high_dc_v": 0.85265368681, "mux2p_internal_high_v": 0.6202522,
        "mux2_internal_high_dc_v": 1.0799999807, "kit_mux2_internal_high_dc_v": 1.0799999721}
ALONE_V = 0.8986808
TYPICAL = {"mux2p_state_power_nw": 8.8709223564, "mux2p_state_power_mirror_nw": 10.282533817,
           "mux2p_branch_power_nw": 1.8562899844, "kit_mux2_state_power_nw": 7.0199190924,
           "kit_mux2_state_power_mirror_nw": 8.7837270104, "mux2p_state_power_ratio": 1.2636787176}
OURS = {"mux2p": {"state": 8.870928, "mirror": 10.28253228, "branch": 1.856292},
        "kit_mux2": {"state": 7.019919422, "mirror": 8.783723204, "branch": 3.422268e-06}}

NETLIST = """* culvert_mux2p_1, extracted by Magic
.subckt culvert_mux2p_1 A0 A1 S X VDD VSS
X1 VDD nb n VDD sg13_lv_pmos ad=0.144p pd=1.56u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X3 nb n VDD VDD sg13_lv_pmos ad=0.2125p pd=1.85u as=0.22275p ps=1.67u w=0.5u l=0.13u pre_layout=0
X5 A0 s_n n VSS sg13_lv_nmos ad=0.4508p pd=2.88u as=0.3234p ps=1.64u w=0.98u l=0.13u pre_layout=0
X6 n S A1 VSS sg13_lv_nmos ad=0.3234p pd=1.64u as=0.3332p ps=2.64u w=0.98u l=0.13u pre_layout=0
X8 nb n VSS VSS sg13_lv_nmos ad=0.4165p pd=2.81u as=0.2365p ps=1.53u w=0.98u l=0.13u pre_layout=0
Cw38 n nb 6.5333e-16
.ends culvert_mux2p_1
"""
LINES = subckt_lines(NETLIST, PASS_CELL)


# signoff log
def test_good_logs_read(tmp_path):
    assert signoff_figures(write(tmp_path, "slow.log", SLOW_LOG), PASS_FIGURES) == SLOW
    assert signoff_figures(write(tmp_path, "typical.log", TYPICAL_LOG), POWER_FIGURES) == TYPICAL
    assert signoff_figures(write(tmp_path, "run.log", SLOW_LOG), list(INVERTERS)) == {
        "mux2p_restore_vm_v": 0.5125248, "mux2_restore_vm_v": 0.5448975}


@pytest.mark.parametrize("text, message", [
    (SLOW_LOG.replace("8.5265368681e-01", "8.52653*&"), "garbled value of mux2p_internal_high_dc_v"),
    (SLOW_LOG.replace("6.202522e-01", "nan"), "garbled value of mux2p_internal_high_v"),
    (SLOW_LOG.replace("kit_mux2_internal_high_dc_v = 1.0799999721e+00\n", ""),
     "printed no kit_mux2_internal_high_dc_v"),
    ("", "printed no mux2p_internal_high_dc_v"),
    (SLOW_LOG + SLOW_LOG, "printed mux2p_internal_high_dc_v 2 times"),
])
def test_bad_log_fails(tmp_path, text, message):
    with pytest.raises(AssertionError, match=message):
        signoff_figures(write(tmp_path, "run.log", text), PASS_FIGURES)


def test_missing_files_fail(tmp_path):
    with pytest.raises(AssertionError, match="run.log is missing, run make figures"):
        signoff_figures(tmp_path / "run.log", PASS_FIGURES)
    with pytest.raises(AssertionError, match="run.sp is missing, run make figures"):
        check_settings(tmp_path / "run.sp", SLOW_COLD)
    with pytest.raises(AssertionError, match="culvert_none.spice is missing, run make library"):
        extracted("culvert_none")
    netlist = write(tmp_path, "culvert_mux2p_1.spice", NETLIST)
    with pytest.raises(AssertionError, match="cells.spice is missing, run make figures"):
        check_extraction(tmp_path / "cells.spice", netlist, PASS_CELL)


# signoff settings
SETTINGS = """* run at ss, 1.08 V, -40 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.temp -40
.param vdd=1.08
.include cells.spice
.endc
.param vdd=1.08
.end
"""


def test_good_settings_pass(tmp_path):
    check_settings(write(tmp_path, "run.sp", SETTINGS), SLOW_COLD)


@pytest.mark.parametrize("text, corner", [
    (SETTINGS, TYPICAL_HOT),
    (SETTINGS.replace("cornerMOSlv.lib mos_ss", "cornerMOSlv.lib mos_tt"), SLOW_COLD),
    (SETTINGS.replace(".temp -40", ".temp 27"), SLOW_COLD),
    (SETTINGS.replace(".temp -40\n", ""), SLOW_COLD),
    (SETTINGS.replace(".param vdd=1.08\n.end", ".param vdd=1.2\n.end"), SLOW_COLD),
])
def test_other_settings_fail(tmp_path, text, corner):
    with pytest.raises(AssertionError, match="runs at"):
        check_settings(write(tmp_path, "run.sp", text), corner)


# netlists
def test_subckt_lines_skip_comments():
    assert LINES[0] == ".subckt culvert_mux2p_1 A0 A1 S X VDD VSS"
    assert LINES[-1] == ".ends culvert_mux2p_1"
    assert len(LINES) == 8


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("culvert_mux2p_1 A0", "culvert_mux2_1 A0"), "0 .subckt lines for culvert_mux2p_1"),
    (NETLIST + NETLIST, "2 .subckt lines for culvert_mux2p_1"),
    (NETLIST.replace(".ends culvert_mux2p_1\n", ""), "no .ends after .subckt culvert_mux2p_1"),
])
def test_bad_subckt_fails(text, message):
    with pytest.raises(AssertionError, match=message):
        subckt_lines(text, PASS_CELL)


def test_other_extraction_fails(tmp_path):
    netlist = write(tmp_path, "culvert_mux2p_1.spice", NETLIST)
    check_extraction(write(tmp_path, "cells.spice", "* The cells of bench passmux\n\n" + NETLIST), netlist, PASS_CELL)
    resized = write(tmp_path, "resized.spice", NETLIST.replace("w=0.5u", "w=0.6u"))
    with pytest.raises(AssertionError, match="holds another culvert_mux2p_1 than .*, run make figures"):
        check_extraction(resized, netlist, PASS_CELL)


def test_devices_are_found_either_way_round():
    assert find_device(LINES, "sg13_lv_nmos", "s_n", ("A0", "n")).name == "X5"
    assert find_device(LINES, "sg13_lv_nmos", "S", ("A1", "n")).name == "X6"
    assert find_device(LINES, "sg13_lv_nmos", "S", ("n", "A1")).name == "X6"
    assert find_device(LINES, "sg13_lv_pmos", "n", ("nb", "VDD")).name == "X3"


@pytest.mark.parametrize("lines, message", [
    (LINES[:3] + LINES[4:], "0 sg13_lv_nmos devices with gate s_n between A0 and n"),
    (LINES + [LINES[3].replace("X5", "X9")], "2 sg13_lv_nmos devices with gate s_n between A0 and n"),
])
def test_missing_and_doubled_devices_fail(lines, message):
    with pytest.raises(AssertionError, match=message):
        find_device(lines, "sg13_lv_nmos", "s_n", ("A0", "n"))


def test_parallel_pass_devices_are_all_placed():
    lines = LINES + [LINES[3].replace("X5", "X9")]
    devices = find_devices(lines, "sg13_lv_nmos", "s_n", ("A0", "n"))
    assert [device.name for device in devices] == ["X5", "X9"]
    text = placed_all(devices, "pass", PASS_NODES)
    assert text.startswith("xpass0 ") and "\nxpass1 " in text
    with pytest.raises(AssertionError, match="0 sg13_lv_nmos devices with gate s_n between A0 and n"):
        find_devices(LINES[:3] + LINES[4:], "sg13_lv_nmos", "s_n", ("A0", "n"))


def test_sizes_read_with_their_scale():
    device = find_device(LINES, "sg13_lv_nmos", "s_n", ("A0", "n"))
    assert device.size("w") == pytest.approx(0.98e-6)
    assert device.size("l") == pytest.approx(0.13e-6)
    assert device.size("ad") == pytest.approx(0.4508e-12)
    assert device.size("pre_layout") == 0


@pytest.mark.parametrize("parameters", ["ad=0.4p w=0.98x l=0.13u", "ad=0.4p l=0.13u", "w=1u w=0.98u l=0.13u"])
def test_garbled_size_fails(parameters):
    with pytest.raises(AssertionError, match="X5 has no single w="):
        Device("X5", "A0", "s_n", "n", "VSS", "sg13_lv_nmos", parameters).size("w")


# pass level deck
def test_pass_deck_places_the_two_pass_devices():
    deck = pass_deck(LINES, SLOW_COLD)
    assert ("xpass0 vdd vdd n 0 sg13_lv_nmos ad=0.4508p pd=2.88u as=0.3234p ps=1.64u w=0.98u l=0.13u pre_layout=0\n"
            in deck)
    assert "xoff0 n 0 0 0 sg13_lv_nmos ad=0.3234p pd=1.64u as=0.3332p ps=2.64u w=0.98u l=0.13u pre_layout=0\n" in deck
    assert "cornerMOSlv.lib mos_ss\n.temp -40\nvdd vdd 0 1.08\n" in deck
    assert deck.count("sg13_lv_") == 2


def test_pass_device_on_an_undriven_net_fails():
    moved = [line.replace("VSS sg13_lv_nmos", "VDD sg13_lv_nmos") if line.startswith("X5") else line for line in LINES]
    with pytest.raises(AssertionError, match=r"X5 reaches \['VDD'\], which the deck does not drive"):
        pass_deck(moved, SLOW_COLD)


# pass level comparison
def test_measured_pass_level_passes():
    assert pass_level_misses(SLOW, ALONE_V, 1.08) == []


@pytest.mark.parametrize("sign", (1, -1))
def test_pass_level_just_past_the_tolerance_fails(sign):
    for factor, count in ((0.99, 0), (1.01, 1)):
        level = ALONE_V + sign * factor * PASS_TOLERANCE_V
        bench = dict(SLOW, mux2p_internal_high_dc_v=level, mux2p_internal_high_v=level - 0.2)
        assert len(pass_level_misses(bench, ALONE_V, 1.08)) == count, (sign, factor)


@pytest.mark.parametrize("bench, missed", [
    (dict(SLOW, mux2p_internal_high_dc_v=2 * SLOW["mux2p_internal_high_dc_v"]), ["level"]),
    (dict(SLOW, mux2p_internal_high_dc_v=SLOW["mux2p_internal_high_dc_v"] / 2), ["level", "creep"]),
    (dict(SLOW, mux2p_internal_high_dc_v=SLOW["mux2p_internal_high_v"]), ["level", "creep"]),
    (dict(SLOW, mux2p_internal_high_dc_v=1.08), ["level"]),
    (dict(SLOW, mux2p_internal_high_dc_v=0.0), ["level", "creep"]),
])
def test_pass_level_factor_of_two_and_wrong_edge_fail(bench, missed):
    misses = pass_level_misses(bench, ALONE_V, 1.08)
    assert [miss.split(":")[0] for miss in misses] == missed, misses


@pytest.mark.parametrize("after, dc, count", [(0.62, 0.85, 0), (0.85, 0.62, 1), (0.85, 0.85, 1)])
def test_level_after_10_ns_lies_under_dc(after, dc, count):
    bench = dict(SLOW, mux2p_internal_high_dc_v=dc, mux2p_internal_high_v=after)
    assert [miss.split(":")[0] for miss in pass_level_misses(bench, dc, 1.08)] == ["creep"] * count


@pytest.mark.parametrize("name", ["mux2_internal_high_dc_v", "kit_mux2_internal_high_dc_v"])
def test_static_level_just_under_vdd_fails(name):
    assert pass_level_misses(dict(SLOW, **{name: 1.08 * 0.9901}), ALONE_V, 1.08) == []
    misses = pass_level_misses(dict(SLOW, **{name: 1.08 * 0.9899}), ALONE_V, 1.08)
    assert [miss.split(":")[0] for miss in misses] == [name]
    misses = pass_level_misses(dict(SLOW, **{name: 1.08 / 2}), ALONE_V, 1.08)
    assert [miss.split(":")[0] for miss in misses] == [name]


# restoring threshold
DEVICES = Devices(nmos_threshold_v=0.4956536, pmos_threshold_v=0.5095172, mobility_ratio=1.7436791)
ESTIMATES = {"mux2p_restore_vm_v": 0.5219216, "mux2_restore_vm_v": 0.5336578}
BENCH_THRESHOLDS = {"mux2p_restore_vm_v": 0.5125248, "mux2_restore_vm_v": 0.5448975}


def sized(model, width):
    return Device("X1", "out", "in", "VSS", "VSS", model, f"w={width}u l=0.13u")


def test_square_law_estimate():
    even = Devices(nmos_threshold_v=0.3, pmos_threshold_v=0.3, mobility_ratio=2.0)
    assert switching_estimate(even, sized("sg13_lv_nmos", 1), sized("sg13_lv_pmos", 2), 1.2) == pytest.approx(0.6)

    # r = sqrt(2 * 4 / 2) = 2, so Vm = (1.2 - 0.3 + 0.2 * 2) / 3
    skewed = Devices(nmos_threshold_v=0.2, pmos_threshold_v=0.3, mobility_ratio=2.0)
    assert switching_estimate(skewed, sized("sg13_lv_nmos", 4), sized("sg13_lv_pmos", 2), 1.2) == pytest.approx(1.3 / 3)

    netlist_nmos = find_device(LINES, "sg13_lv_nmos", "n", ("nb", "VSS"))
    netlist_pmos = find_device(LINES, "sg13_lv_pmos", "n", ("nb", "VDD"))
    assert switching_estimate(DEVICES, netlist_nmos, netlist_pmos, 1.08) == pytest.approx(
        ESTIMATES["mux2p_restore_vm_v"], rel=1e-6)


def test_device_figures_give_the_mobility_ratio():
    figures = {"nmos_threshold_v": 0.3, "pmos_threshold_v": 0.4, "nmos_on_amps": 4.0e-4, "pmos_on_amps": 1.0e-4}
    # kn = 2 * 4e-4 / 0.81, kp = 2 * 1e-4 / 0.64
    assert lv_devices(figures, 1.2) == Devices(0.3, 0.4, pytest.approx(4 * 0.64 / 0.81))


@pytest.mark.parametrize("name, value", [
    ("nmos_threshold_v", 0.0), ("pmos_threshold_v", -0.3), ("nmos_on_amps", 0.0),
    ("nmos_threshold_v", 1.2), ("pmos_threshold_v", 1.3),
])
def test_unphysical_device_figures_fail(name, value):
    figures = {"nmos_threshold_v": 0.3, "pmos_threshold_v": 0.4, "nmos_on_amps": 4.0e-4, "pmos_on_amps": 1.0e-4}
    with pytest.raises(AssertionError, match=name):
        lv_devices(dict(figures, **{name: value}), 1.2)


def test_measured_thresholds_pass():
    assert threshold_misses(BENCH_THRESHOLDS, ESTIMATES) == []


# The tolerance is relative to the signoff figure, so the estimate is the one moved.
@pytest.mark.parametrize("figure", INVERTERS)
@pytest.mark.parametrize("sign", (1, -1))
def test_threshold_just_past_the_tolerance_fails(figure, sign):
    for factor, count in ((0.99, 0), (1.01, 1)):
        estimates = dict(ESTIMATES, **{figure: BENCH_THRESHOLDS[figure] * (1 + sign * factor * THRESHOLD_TOLERANCE)})
        assert len(threshold_misses(BENCH_THRESHOLDS, estimates)) == count, (figure, sign, factor)


@pytest.mark.parametrize("scale", (2, 0.5))
@pytest.mark.parametrize("figure", INVERTERS)
def test_threshold_factor_of_two_fails(figure, scale):
    bench = dict(BENCH_THRESHOLDS, **{figure: scale * BENCH_THRESHOLDS[figure]})
    assert [miss.split(":")[0] for miss in threshold_misses(bench, ESTIMATES)] == [figure]


# state power
def power_output(values):
    return "".join(f"{copy}_{pin}_{unit} = {value:e}\n"
                   for copy, pins in values.items() for pin, (volts, amps) in pins.items()
                   for unit, value in (("v", volts), ("amps", amps)))


def test_sources_sum_to_the_power_drawn():
    text = power_output({
        "state": {"vdd": (1.2, -7.0e-9), "a0": (0.0, 3.0e-9), "a1": (1.2, -1.5e-9), "s": (0.0, 2.0e-9)},
        "mirror": {"vdd": (1.2, -8.0e-9), "a0": (1.2, -1.0e-9), "a1": (0.0, 4.0e-9), "s": (1.2, 0.5e-9)},
    })
    assert copy_power(text) == {"state": pytest.approx(10.2), "mirror": pytest.approx(10.2),
                                "branch": pytest.approx(1.8)}
    with pytest.raises(AssertionError, match="printed no mirror_s_amps"):
        copy_power(text.replace("mirror_s_amps", "mirror_s_a"))
    with pytest.raises(AssertionError, match="garbled value of state_a1_v"):
        copy_power(text.replace("state_a1_v = 1.200000e+00", "state_a1_v = 1.2.0"))


def test_power_deck_walks_the_state_and_its_mirror():
    deck = power_deck(PASS_CELL, TYPICAL_HOT, NETLIST)
    assert "x1 a0 a1 s x vdd 0 culvert_mux2p_1\n" in deck
    assert "alter va0 dc = 0\nalter va1 dc = 1.2\nalter vs dc = 0\nop\n" in deck
    assert "alter va0 dc = 1.2\nalter va1 dc = 0\nalter vs dc = 1.2\nop\n" in deck
    kit = ".subckt sg13g2_mux2_1 X A0 A1 S VDD VSS\n.ends\n"
    assert "x1 x a0 a1 s vdd 0 sg13g2_mux2_1\n" in power_deck(KIT_CELL, TYPICAL_HOT, kit)
    with pytest.raises(AssertionError, match="has ports"):
        power_deck(KIT_CELL, TYPICAL_HOT, ".subckt sg13g2_mux2_1 X A0 A1 VDD VSS\n.ends\n")


def test_measured_power_passes():
    assert power_misses(TYPICAL, OURS) == []


# The tolerance is relative to this deck's figure, so the signoff figure is the one moved.
@pytest.mark.parametrize("figure", POWER_FIGURES)
@pytest.mark.parametrize("sign", (1, -1))
def test_power_just_past_the_tolerance_fails(figure, sign):
    for factor, missed in ((0.99, []), (1.01, [figure])):
        bench = dict(TYPICAL, **{figure: TYPICAL[figure] * (1 + sign * factor * POWER_TOLERANCE)})
        assert [miss.split(":")[0] for miss in power_misses(bench, OURS)] == missed, (figure, sign, factor)


@pytest.mark.parametrize("figure", POWER_FIGURES)
@pytest.mark.parametrize("scale", (2, 0.5))
def test_power_factor_of_two_fails(figure, scale):
    bench = dict(TYPICAL, **{figure: scale * TYPICAL[figure]})
    assert figure in [miss.split(":")[0] for miss in power_misses(bench, OURS)]


def test_swapped_states_fail():
    bench = dict(TYPICAL, mux2p_state_power_nw=TYPICAL["mux2p_state_power_mirror_nw"],
                 mux2p_state_power_mirror_nw=TYPICAL["mux2p_state_power_nw"])
    assert [miss.split(":")[0] for miss in power_misses(bench, OURS)] == [
        "mux2p_state_power_nw", "mux2p_state_power_mirror_nw"]


# limit 0.2 nW from the smaller of the two, then 0.21 nW
@pytest.mark.parametrize("cell", POWER_CELLS)
@pytest.mark.parametrize("state, mirror", [(10.0, 10.19), (10.19, 10.0), (10.0, 10.21), (10.21, 10.0)])
def test_mirror_close_to_the_state_fails(cell, state, mirror):
    bench = dict(TYPICAL, **{f"{cell}_state_power_nw": state, f"{cell}_state_power_mirror_nw": mirror})
    ours = dict(OURS, **{cell: dict(OURS[cell], state=state, mirror=mirror)})
    bench["mux2p_state_power_ratio"] = ours["mux2p"]["state"] / ours["kit_mux2"]["state"]
    misses = [miss.split(":")[0] for miss in power_misses(bench, ours)]
    assert misses == ([f"{cell} mirror"] if abs(state - mirror) < 0.2 else []), misses


# switching energy
# run.log excerpt, typical at 27 C
ROOM_LOG = """mux2p_delay_worst_ps = 2.9928750000e+02
mux2_delay_worst_ps = 1.2678980000e+02
kit_mux2_delay_worst_ps = 1.4701440000e+02
mux2p_cycle_charge  =  -3.11432e-14 from=  3.00000e-10 to=  2.14000e-08
mux2p_leak_current  =  -1.771003e-10
mux2p_energy_fj = 3.7367367820e+01
mux2p_edp_fj_ns = 1.1183586097e+01
mux2_cycle_charge   =  -2.90013e-14 from=  3.00000e-10 to=  2.14000e-08
mux2_leak_current   =  -1.987238e-10
mux2_energy_fj = 3.4796504313e+01
mux2_edp_fj_ns = 4.4118418226e+00
kit_mux2_cycle_charge=  -2.58608e-14 from=  3.00000e-10 to=  2.14000e-08
kit_mux2_leak_current=  -1.761520e-10
kit_mux2_energy_fj = 3.1028547831e+01
kit_mux2_edp_fj_ns = 4.5616433423e+00
mux2p_delay_ratio = 2.3605013968e+00
mux2p_energy_ratio = 1.0738828097e+00
mux2p_edp_ratio = 2.5349018723e+00
"""
ROOM = {"mux2p_energy_fj": 37.367367820, "mux2p_delay_worst_ps": 299.28750000, "mux2p_edp_fj_ns": 11.183586097,
        "mux2_energy_fj": 34.796504313, "mux2_delay_worst_ps": 126.78980000, "mux2_edp_fj_ns": 4.4118418226,
        "kit_mux2_energy_fj": 31.028547831, "kit_mux2_delay_worst_ps": 147.01440000,
        "kit_mux2_edp_fj_ns": 4.5616433423, "mux2p_energy_ratio": 1.0738828097, "mux2p_edp_ratio": 2.5349018723}
INTEGRATED = {"mux2p": 37.4538, "mux2": 34.7753, "kit_mux2": 31.0014}

# 10 fF at 1.2 V
FLOOR_FJ = 14.4


# A log whose edp and ratios follow from the given energies and the delays above.
def printed_log(energy):
    bench = dict(ROOM)
    for name, value in energy.items():
        bench[f"{name}_energy_fj"] = value
        bench[f"{name}_edp_fj_ns"] = value * ROOM[f"{name}_delay_worst_ps"] * 1e-3
    bench["mux2p_energy_ratio"] = bench["mux2p_energy_fj"] / bench["mux2_energy_fj"]
    bench["mux2p_edp_ratio"] = bench["mux2p_edp_fj_ns"] / bench["mux2_edp_fj_ns"]
    return bench


def test_energy_log_reads(tmp_path):
    assert signoff_figures(write(tmp_path, "run.log", ROOM_LOG), ENERGY_FIGURES) == ROOM


@pytest.mark.parametrize("figure", ["mux2p_energy_fj", "kit_mux2_edp_fj_ns", "mux2_delay_worst_ps", "mux2p_edp_ratio"])
def test_missing_energy_line_fails(tmp_path, figure):
    text = "".join(line for line in ROOM_LOG.splitlines(keepends=True) if not line.startswith(f"{figure} "))
    with pytest.raises(AssertionError, match=f"printed no {figure}"):
        signoff_figures(write(tmp_path, "run.log", text), ENERGY_FIGURES)


def test_missing_integrator_line_fails():
    with pytest.raises(AssertionError, match="printed no charge_fc"):
        read_figures("leak_amps = 1.771003e-10\n", ["leak_amps", "charge_fc"])


def test_energy_deck_places_one_copy():
    deck = energy_deck(PASS_CELL, TYPICAL_ROOM, NETLIST)
    assert "\nx1 a0 0 0 x vdd 0 culvert_mux2p_1\n" in deck
    assert "\nva0 a0 0 pwl(0 0 0.5n 0 0.6n 1.2 11n 1.2 11.1n 0)\n" in deck
    assert "\ncload x 0 1e-14\n" in deck
    assert "find v(charge) at=0.3n\n" in deck and "find v(charge) at=21.4n\n" in deck
    assert deck.count("\nx") == 1
    kit = ".subckt sg13g2_mux2_1 X A0 A1 S VDD VSS\n.ends\n"
    assert "\nx1 x a0 0 0 vdd 0 sg13g2_mux2_1\n" in energy_deck(KIT_CELL, TYPICAL_ROOM, kit)


# The first case is the bench's own arithmetic on its printed charge and leakage.
def test_cycle_energy_takes_the_leakage_off():
    assert cycle_energy(31.1432, 1.771003e-10, 1.2) == pytest.approx(ROOM["mux2p_energy_fj"], rel=1e-6)
    assert cycle_energy(20.0, 1e-9, 1.0) == pytest.approx(20.0 - 0.0211)
    assert cycle_energy(20.0, 0.0, 1.5) == pytest.approx(30.0)


def test_measured_energy_passes():
    assert energy_misses(ROOM, INTEGRATED, 1.2) == []


# The tolerance is relative to the signoff figure, so the integrator's figure is the one moved.
@pytest.mark.parametrize("name", ENERGY_CELLS)
@pytest.mark.parametrize("sign", (1, -1))
def test_energy_just_past_the_tolerance_fails(name, sign):
    for factor, missed in ((0.99, []), (1.01, [f"{name}_energy_fj"])):
        ours = dict(INTEGRATED, **{name: ROOM[f"{name}_energy_fj"] * (1 + sign * factor * ENERGY_TOLERANCE)})
        assert [miss.split(":")[0] for miss in energy_misses(ROOM, ours, 1.2)] == missed, (name, sign, factor)


# An edp moved past its product also moves the quotient behind mux2p_edp_ratio past the tolerance.
@pytest.mark.parametrize("figure", derived_figures(ROOM))
@pytest.mark.parametrize("sign", (1, -1))
def test_product_just_past_the_tolerance_fails(figure, sign):
    value = derived_figures(ROOM)[figure]
    for factor in (0.99, 1.01):
        bench = dict(ROOM, **{figure: value * (1 + sign * factor * PRODUCT_TOLERANCE)})
        missed = [miss.split(":")[0] for miss in energy_misses(bench, INTEGRATED, 1.2)]
        assert (figure in missed) == (factor > 1), (figure, sign, factor, missed)
        assert set(missed) <= {figure, "mux2p_edp_ratio"}, missed


# A doubled delay shows in the edp, as the delay has no second figure of its own here.
@pytest.mark.parametrize("figure", ENERGY_FIGURES)
@pytest.mark.parametrize("scale", (2, 0.5))
def test_energy_factor_of_two_fails(figure, scale):
    bench = dict(ROOM, **{figure: scale * ROOM[figure]})
    missed = [miss.split(":")[0] for miss in energy_misses(bench, INTEGRATED, 1.2)]
    assert figure.replace("delay_worst_ps", "edp_fj_ns") in missed, missed


@pytest.mark.parametrize("name", ENERGY_CELLS)
@pytest.mark.parametrize("scale", (2, 0.5))
def test_integrated_factor_of_two_fails(name, scale):
    ours = dict(INTEGRATED, **{name: scale * INTEGRATED[name]})
    assert [miss.split(":")[0] for miss in energy_misses(ROOM, ours, 1.2)] == [f"{name}_energy_fj"]


@pytest.mark.parametrize("name", ENERGY_CELLS)
@pytest.mark.parametrize("scale, missed", [(1.001, False), (1.0, True), (0.999, True)])
def test_energy_at_the_load_floor_fails(name, scale, missed):
    energy = FLOOR_FJ * scale
    misses = energy_misses(printed_log({name: energy}), dict(INTEGRATED, **{name: energy}), 1.2)
    assert [miss.split(":")[0] for miss in misses] == ([f"{name} load"] if missed else []), misses


# The slip is made by reading the cycle with the leakage's sign turned, so that it is added. At 27 C
# culvert_mux2p_1 leaks 0.18 nA, which moves its figure by 0.02 % and passes. The 2 % check sees the
# slip only once the cell leaks some 15 nA, so the failing case leaks 50 nA.
@pytest.mark.parametrize("leak_amps, missed", [(1.771e-10, []), (50e-9, ["mux2p_energy_fj"])])
def test_leakage_added_instead_of_taken_off_fails(leak_amps, missed):
    charge_fc = 31.2152
    added = cycle_energy(charge_fc, -leak_amps, 1.2)
    ours = dict(INTEGRATED, mux2p=cycle_energy(charge_fc, leak_amps, 1.2))
    misses = energy_misses(printed_log({"mux2p": added}), ours, 1.2)
    assert [miss.split(":")[0] for miss in misses] == missed, misses


def test_ngspice_error_fails():
    run = subprocess.CompletedProcess([], 0, stdout="nmos_threshold_v = 4.9e-01\n",
                                      stderr="Error: measure  pmos_threshold_v  when(WHEN) : out of interval\n")
    with pytest.raises(AssertionError, match="out of interval"):
        check_run(run)
