import re
from dataclasses import dataclass
from itertools import product

from layout_facts import REPO
from liberty_tables import parse, table
from spice_runs import pdk_root, read_figures

RELATIVE = 0.05
FLOOR_NS = 0.002
SLEW_TO_RAMP = 1 / 0.6
MARGIN = 2

# The max step puts about 30 points on the faster of the input ramp and the output edge, within 0.5 to 10 ps.
STEPS_PER_EDGE = 30
STEP_RANGE_PS = (0.5, 10.0)
START_NS = 0.1
EDGES = ("cell_rise", "cell_fall")
TRANSITIONS = ("rise_transition", "fall_transition")


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float

    @property
    def liberty(self):
        return REPO / f"build/lib/culvert_{self.name}.lib"


CORNERS = {
    "typ_1p20V_27C": Corner("typ_1p20V_27C", "mos_tt", 1.2, 27),
    "slow_1p08V_m40C": Corner("slow_1p08V_m40C", "mos_ss", 1.08, -40),
}


# WHEN EXPRESSIONS
# Only what our Liberty and Verilog writers emit: pin names, ! or ~, &, | and parentheses. Constants,
# the other spellings of and and or, and names outside the given pins are refused.
WHEN_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!~&|()]))")


def when_tokens(text):
    found, at = [], 0
    while text[at:].strip():
        match = WHEN_TOKEN.match(text, at)
        if not match:
            raise ValueError(f"cannot read {text[at:].strip()[:20]!r} in when {text!r}")
        found.append(match.group(1) or match.group(2))
        at = match.end()
    return found


class WhenReader:
    def __init__(self, text, pins):
        self.text, self.pins = text, pins
        self.stream = when_tokens(text)
        self.position = 0

    def peek(self):
        return self.stream[self.position] if self.position < len(self.stream) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise ValueError(f"when {self.text!r} ends too early")
        self.position += 1
        return token

    def either(self):
        terms = [self.both()]
        while self.peek() == "|":
            self.take()
            terms.append(self.both())
        return lambda state: any(term(state) for term in terms)

    def both(self):
        factors = [self.single()]
        while self.peek() == "&":
            self.take()
            factors.append(self.single())
        return lambda state: all(factor(state) for factor in factors)

    def single(self):
        token = self.take()
        if token in ("!", "~"):
            inner = self.single()
            return lambda state: not inner(state)
        if token == "(":
            inner = self.either()
            if self.take() != ")":
                raise ValueError(f"unbalanced parentheses in when {self.text!r}")
            return inner
        if token not in self.pins:
            raise ValueError(f"when {self.text!r} names {token!r}, not one of {list(self.pins)}")
        return lambda state: bool(state[token])

    def whole(self):
        test = self.either()
        if self.peek() is not None:
            raise ValueError(f"cannot read {self.peek()!r} in when {self.text!r}")
        return test


def when_test(text, pins):
    return WhenReader(text, pins).whole()


def states(pins):
    return [dict(zip(pins, bits)) for bits in product((0, 1), repeat=len(pins))]


def members(text, pins):
    test = when_test(text, pins)
    found = [state for state in states(pins) if test(state)]
    if not found:
        raise ValueError(f"no state of {list(pins)} satisfies when {text!r}")
    return found


def label(state):
    return " ".join(f"{pin}={bit}" for pin, bit in state.items())


# LIBERTY ARCS
@dataclass
class Arc:
    cell: str
    pin: str
    related: str
    sense: str
    when: str
    others: tuple
    tables: dict

    @property
    def name(self):
        return f"{self.related}->{self.pin} {self.sense} when {self.when}"

    def output_edge(self, input_rises):
        if self.sense == "positive_unate":
            return "cell_rise" if input_rises else "cell_fall"
        if self.sense == "negative_unate":
            return "cell_fall" if input_rises else "cell_rise"
        raise ValueError(f"{self.cell} {self.name}: a conditional arc must be unate")

    def input_edge(self, output_edge):
        return "rise" if self.output_edge(True) == output_edge else "fall"


# The ramps below give the table's slew only while the library measures it from 20 to 80 % and its
# delays from 50 to 50 %.
THRESHOLDS = {**{f"slew_lower_threshold_pct_{edge}": 20.0 for edge in ("rise", "fall")},
              **{f"slew_upper_threshold_pct_{edge}": 80.0 for edge in ("rise", "fall")},
              **{f"{side}_threshold_pct_{edge}": 50.0 for side in ("input", "output") for edge in ("rise", "fall")},
              "slew_derate_from_library": 1.0}


def library_figures(library, names):
    return {name: float(library.attributes.get(name, "nan")) for name in names}


def read_library(corner):
    path = corner.liberty
    assert path.is_file(), f"{path} is missing, run make library"
    library = parse(path.read_text(), str(path))
    found = library_figures(library, ("nom_voltage", "nom_temperature"))
    expected = {"nom_voltage": corner.vdd, "nom_temperature": corner.temp}
    assert found == expected, f"{path} is characterised at {found}, this test runs at {expected}"
    found = library_figures(library, THRESHOLDS)
    assert found == THRESHOLDS, f"{path} measures at {found}, this test at {THRESHOLDS}"
    return library


def cell_arcs(library, cell, where):
    pins = cell.find("pin")
    inputs = [pin.names[0] for pin in pins if pin.attributes.get("direction") == "input"]
    arcs = []
    for pin in pins:
        for timing in pin.find("timing"):
            kind = timing.attributes.get("timing_type", "combinational")
            if "when" not in timing.attributes or kind != "combinational":
                continue
            related = timing.attributes["related_pin"]
            assert related in inputs, f"{where}:{timing.line}: related pin {related} is not an input"
            tables = {}
            for name in EDGES + TRANSITIONS:
                group = [child for child in timing.groups if child.kind == name]
                assert len(group) == 1, f"{where}:{timing.line}: {len(group)} {name} tables"
                tables[name] = table(group[0], f"{where}:{group[0].line}")
            arcs.append(Arc(cell.names[0], pin.names[0], related, timing.attributes.get("timing_sense"),
                            timing.attributes["when"], tuple(name for name in inputs if name != related),
                            tables))
    return arcs


def library_arcs(corner):
    library = read_library(corner)
    return {cell.names[0]: arcs for cell in library.find("cell")
            if (arcs := cell_arcs(library, cell, str(corner.liberty)))}


# TABLE POINTS
def table_points(arc):
    slews, loads, _ = arc.tables["cell_rise"]
    for name, (rows, columns, _) in arc.tables.items():
        assert (rows, columns) == (slews, loads), f"{arc.cell} {arc.name}: {name} has another grid"
    assert len(slews) == len(loads) == 7, f"{arc.cell} {arc.name}: not a 7x7 grid"
    last, middle = len(slews) - 1, len(slews) // 2
    return [(0, 0), (0, last), (last, 0), (last, last), (middle, middle)]


def table_figure(arc, names, point, pick):
    row, column = point
    return pick(arc.tables[name][2][row][column] for name in names)


def settle_ns(arc, point):
    return table_figure(arc, EDGES, point, max) + table_figure(arc, TRANSITIONS, point, max)


def step_ps(arc, point):
    ramp = arc.tables["cell_rise"][0][point[0]] * SLEW_TO_RAMP
    fastest = min(ramp, table_figure(arc, TRANSITIONS, point, min))
    low, high = STEP_RANGE_PS
    return round(min(max(1e3 * fastest / STEPS_PER_EDGE, low), high), 2)


# DECK
def subckt_ports(text, cell, pins):
    lines = re.findall(rf"^\.subckt\s+{re.escape(cell)}\s+(.*?)\s*$", text, re.MULTILINE | re.IGNORECASE)
    assert len(lines) == 1, f"{len(lines)} .subckt lines for {cell}"
    ports = lines[0].split()
    expected = [*pins, "VDD", "VSS"]
    assert sorted(ports) == sorted(expected), f"{cell} has ports {ports}, not {sorted(expected)}"
    return ports


DECK = """* {cell} {related} to {pin}, {state}, table point {point}
.lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib {section}
.include {netlist}
.temp {temp}
vdd vdd 0 {vdd}
{sides}{points}.control
set num_threads=1
tran {step}p {stop:.6f}n 0 {step}p
{measures}print {figures}
.endc
.end
"""

POINT = """vin_{tag} in_{tag} 0 pwl(0 0 {rise_start:.6f}n 0 {rise_end:.6f}n {vdd} {fall_start:.6f}n {vdd} {fall_end:.6f}n 0)
x_{tag} {nodes} {cell}
cload_{tag} out_{tag} 0 {load}p
"""

# meas prints its trig and targ times on the line of its result, so each figure is copied by let and
# printed again on a line of its own.
MEASURE = """meas tran measured_{edge}_{tag} trig v(in_{tag}) val={half} {trig}=1 targ v(out_{tag}) val={half} {targ}=1
let {edge}_{tag} = measured_{edge}_{tag}
"""


def tag(point):
    return f"{point[0]}_{point[1]}"


# Each edge lasts its ramp and twice the table's delay and transition at the point.
def edge_times(arc, point):
    span = arc.tables["cell_rise"][0][point[0]] * SLEW_TO_RAMP + MARGIN * settle_ns(arc, point)
    rise = START_NS
    fall = rise + span
    return rise, fall, fall + span


def delay_deck(corner, arc, state, point, step=None):
    netlist = REPO / f"build/extracted/{arc.cell}.spice"
    assert netlist.is_file(), f"{netlist} is missing, run make library"
    pins = [*arc.others, arc.related, arc.pin]
    ports = subckt_ports(netlist.read_text(), arc.cell, pins)
    slews, loads, _ = arc.tables["cell_rise"]
    rise, fall, stop = edge_times(arc, point)
    sides = "".join(f"vside_{pin.lower()} side_{pin.lower()} 0 {corner.vdd if bit else 0}\n"
                    for pin, bit in state.items())
    ramp = slews[point[0]] * SLEW_TO_RAMP
    nodes = {**{pin: f"side_{pin.lower()}" for pin in arc.others}, arc.related: f"in_{tag(point)}",
             arc.pin: f"out_{tag(point)}", "VDD": "vdd", "VSS": "0"}
    text = POINT.format(tag=tag(point), rise_start=rise, rise_end=rise + ramp, fall_start=fall,
                        fall_end=fall + ramp, vdd=corner.vdd, nodes=" ".join(nodes[port] for port in ports),
                        cell=arc.cell, load=loads[point[1]])
    measures = "".join(MEASURE.format(edge=edge, tag=tag(point), half=corner.vdd / 2, trig=arc.input_edge(edge),
                                      targ=edge.removeprefix("cell_")) for edge in EDGES)
    return DECK.format(cell=arc.cell, related=arc.related, pin=arc.pin, state=label(state), point=tag(point),
                       pdk=pdk_root(), section=corner.section, netlist=netlist, temp=corner.temp, vdd=corner.vdd,
                       sides=sides, points=text, step=step or step_ps(arc, point), stop=stop, measures=measures,
                       figures=" ".join(figure_names([point]).values()))


def figure_names(points):
    return {(edge, point): f"{edge}_{tag(point)}" for point in points for edge in EDGES}


def read_delays(text, points):
    names = figure_names(points)
    figures = read_figures(text, list(names.values()))
    return {key: figures[name] * 1e9 for key, name in names.items()}


# COMPARISON
def slowest(delays):
    state = max(delays, key=delays.get)
    return state, delays[state]


def misses_table(table_ns, measured_ns):
    return abs(measured_ns - table_ns) > max(RELATIVE * table_ns, FLOOR_NS)


def group_misses(corner, arc, delays, points, edges=EDGES):
    """DELAYS maps each member's label to its delays by (edge, point)."""
    slews, loads, _ = arc.tables["cell_rise"]
    found = []
    for point in points:
        row, column = point
        for edge in edges:
            state, measured = slowest({member: values[edge, point] for member, values in delays.items()})
            expected = arc.tables[edge][2][row][column]
            if misses_table(expected, measured):
                found.append(
                    f"{arc.cell} {corner.name} {arc.name}: point ({row},{column}) slew {slews[row]} ns "
                    f"load {loads[column]} pF {edge}: table {expected * 1e3:.1f} ps, slowest "
                    f"{measured * 1e3:.1f} ps ({(measured / expected - 1) * 100:+.1f} %) in {state}")
    return found
