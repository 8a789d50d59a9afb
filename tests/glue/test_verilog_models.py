import re
import shutil
import subprocess
import tomllib
from itertools import product
from pathlib import Path

import pytest

from liberty_tables import parse, table
from when_groups import when_test

REPO = Path(__file__).resolve().parents[2]
BUILD = REPO / "build"
MODELS = BUILD / "verilog"
TYPICAL = BUILD / "lib/culvert_typ_1p20V_27C.lib"
CELLS = REPO / "cells"
BENCH = REPO / "tests/cases/verilog/model_tb.v"
LISTED = tomllib.loads((REPO / "signoff/culvert.toml").read_text())["library"]["cells"]
SETTLE_NS = 10  # each vector, well past the longest specify delay

EXPRESSION = re.compile(r"[\w\s()!&|^]+")
HEADER = re.compile(r"// Delays at (\S+) for an input slew of (\S+) ns and a load of (\S+) pF\.")
SPECIFY_PATH = re.compile(r"(?:if \((?P<condition>.*)\) |(?P<default>ifnone) )?"
                          r"\((?:(?P<edge>posedge|negedge) )?(?P<source>\w+) => \(?(?P<target>\w+)(?: : \w+\))?\)"
                          r" = \((?P<rise>[\d.]+), (?P<fall>[\d.]+)\);")


class ModelFailure(Exception):
    pass


# CONDITIONS
# The Verilog writer brackets a long when, so a Liberty when and a specify condition are compared by
# their truth tables over the pins that they name.
def condition_names(text):
    return set(re.findall(r"[A-Za-z_]\w*", text))


def condition_value(text, levels):
    try:
        return when_test(text, levels)(levels)
    except ValueError as error:
        raise ModelFailure(f"cannot read the condition {text!r}: {error}") from error


def same_condition(when, condition):
    if when is None or condition is None:
        return when is None and condition is None
    names = sorted(condition_names(when) | condition_names(condition))
    for bits in product((0, 1), repeat=len(names)):
        levels = dict(zip(names, bits))
        if condition_value(when, levels) != condition_value(condition, levels):
            return False
    return True


# FUNCTION FILES
def read_function(cell, cells=CELLS):
    """[(output, function, off condition or None)] of the cell's function file, or [] for a cell without one."""
    path = cells / cell / f"{cell}.function"
    if not path.exists():
        return []
    functions, off = {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        pin, equals, expression = (part.strip() for part in line.partition("="))
        if not equals or not re.fullmatch(r"\w+(\.three_state)?", pin) or not EXPRESSION.fullmatch(expression):
            raise ModelFailure(f"{path}:{number}: cannot read {line!r}")
        if pin.endswith(".three_state"):
            off[pin.removesuffix(".three_state")] = expression
        else:
            functions[pin] = expression
    if not functions or set(off) - set(functions):
        raise ModelFailure(f"{path}: an output has no function")
    return [(pin, expression, off.get(pin)) for pin, expression in functions.items()]


def value(expression, state):
    # Python's ~, &, ^ and | bind in the same order as !, &, ^ and | of a function file.
    return eval(expression.replace("!", "~"), {"__builtins__": {}}, dict(state)) & 1


def expected_level(function, off, inputs, vector):
    """The output for a vector of 0, 1 and x: known where every 0/1 reading of the x inputs agrees."""
    choices = [(0, 1) if level == "x" else (int(level),) for level in vector]
    states = [dict(zip(inputs, bits)) for bits in product(*choices)]
    offs = {value(off, state) for state in states} if off else {0}
    levels = {value(function, state) for state in states}
    if offs == {1}:
        return "z"
    if offs == {0} and len(levels) == 1:
        return str(levels.pop())
    return "x"


# MODELS
def model_ports(model):
    text = model.read_text()
    header = re.search(r"^module\s+(\w+)\s*\(([^)]*)\)\s*;", text, re.M)
    if not header:
        raise ModelFailure(f"{model} has no module line")
    ports = [port.strip() for port in header[2].split(",") if port.strip()]
    declared = re.findall(r"^\s*(input|output|inout)\s+(\w+)\s*;", text, re.M)
    directions = {name: direction for direction, name in declared}
    return header[1], ports, directions


def check_model(model, cell, folder, specify, cells=CELLS):
    """Runs the model through every vector of 0, 1 and x on its inputs and returns the number of vectors."""
    tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    if missing := [name for name, path in tools.items() if not path]:
        raise ModelFailure(f"{' and '.join(missing)} not on the PATH")

    name, ports, directions = model_ports(model)
    outputs = {pin: (function, off) for pin, function, off in read_function(cell, cells)}
    inputs = [port for port in ports if directions.get(port) == "input"]
    driven = [port for port in ports if directions.get(port) == "output"]
    used = {word for function, off in outputs.values()
            for word in re.findall(r"[A-Za-z_]\w*", f"{function} {off or ''}")}
    if name != cell or set(driven) != set(outputs) or set(inputs) != used or len(inputs) + len(driven) != len(ports):
        raise ModelFailure(f"{model}: module {name} ({', '.join(ports)}) does not match the function of {cell}")

    # VECTORS
    vectors = list(product("01x", repeat=len(inputs)))
    rows = ["0" + "".join(vector) + "0" + "".join(expected_level(*outputs[pin], inputs, vector) for pin in driven)
            for vector in vectors]
    (folder / "vectors.txt").write_text("\n".join(rows) + "\n")
    wiring = [f".{pin}(drive[{len(inputs) - 1 - at}])" for at, pin in enumerate(inputs)]
    wiring += [f".{pin}(level[{len(driven) - 1 - at}])" for at, pin in enumerate(driven)]
    macros = {"CELL": cell, "INPUTS": len(inputs), "OUTPUTS": len(driven), "VECTORS": len(vectors),
              "VECTOR_FILE": f'"{folder / "vectors.txt"}"', "SETTLE_NS": SETTLE_NS, "PORTS": ", ".join(wiring)}
    (folder / "cell.vh").write_text("".join(f"`define {key} {text}\n" for key, text in macros.items()))

    # COMPILE AND RUN
    flags = ["-g2012"] + ["-gspecify"] * specify
    command = [tools["iverilog"], *flags, "-I", str(folder), "-s", "model_tb", "-o", str(folder / "model.vvp"),
               str(BENCH), str(model)]
    compiled = subprocess.run(command, capture_output=True, text=True, timeout=120)
    said = (compiled.stdout + compiled.stderr).strip()
    if compiled.returncode or said:
        raise ModelFailure(f"{model} does not compile cleanly with iverilog {' '.join(flags)}: {said}")
    run = subprocess.run([tools["vvp"], "-n", str(folder / "model.vvp")], capture_output=True, text=True, timeout=120)
    lines = (run.stdout + run.stderr).splitlines()
    results = [re.fullmatch(r"RESULT (\d+) vectors (\d+) wrong", line) for line in lines]
    results = [result for result in results if result]
    if run.returncode or len(results) != 1:
        raise ModelFailure(f"vvp printed no result line for {model}: {' | '.join(lines)}")

    misses, strangers = [], []
    for line in lines:
        if mismatch := re.fullmatch(r"MISMATCH (\d+) ([01xz]+) ([01xz]+)", line):
            vector = vectors[int(mismatch[1])]
            state = " ".join(f"{pin}={bit}" for pin, bit in zip(inputs, vector)) or "no inputs"
            misses.append(f"{state}: {' '.join(driven)} is {mismatch[2][1:]}, expected {mismatch[3][1:]}")
        elif not re.fullmatch(r"RESULT .*|.*: \$finish called at \d+ \(1ps\)", line):
            strangers.append(line)
    count, wrong = map(int, results[0].groups())
    if misses or strangers or wrong or count != len(vectors):
        raise ModelFailure(f"{model}: {count} of {len(vectors)} vectors, {wrong} wrong: "
                           + "; ".join(misses + strangers))
    return count


def middle(group, where):
    index_1, index_2, rows = table(group, where)
    if len(index_1) % 2 == 0 or len(index_2) % 2 == 0:
        raise ModelFailure(f"{where}: an axis of even length has no middle point")
    return index_1[len(index_1) // 2], index_2[len(index_2) // 2], rows[len(index_1) // 2][len(index_2) // 2]


def check_delays(model, library):
    """Each specify delay must be the middle entry of the Liberty table of its own arc, and every arc must have one."""
    text = model.read_text()
    cell = model.stem
    owners = [group for group in library.find("cell") if group.names == [cell]]
    arcs = [(pin, timing) for owner in owners for pin in owner.find("pin") for timing in pin.find("timing")]
    body = re.search(r"\n    specify\n(.*?)    endspecify\n", text, re.S)
    lines = body[1].splitlines() if body else []
    header = HEADER.fullmatch(text.splitlines()[0])
    if arcs and not header:
        raise ModelFailure(f"{model}: the first line names no table point: {text.splitlines()[0]}")
    if header and header[1] != library.attributes.get("default_operating_conditions"):
        raise ModelFailure(f"{model}: the first line names corner {header[1]}, which is not that of {TYPICAL}")

    used = []
    for line in lines:
        path = SPECIFY_PATH.fullmatch(line.strip())
        if not path:
            raise ModelFailure(f"{model}: cannot read the specify line {line.strip()!r}")
        found = []
        for pin, timing in arcs:
            when = timing.attributes.get("when")
            kind = timing.attributes.get("timing_type", "combinational")
            sense = timing.attributes.get("timing_sense")
            if pin.names != [path["target"]] or timing.attributes.get("related_pin") != path["source"]:
                continue
            if not same_condition(when, path["condition"]):
                continue
            if path["edge"]:
                wanted = {"posedge": "positive_unate", "negedge": "negative_unate"}[path["edge"]]
                if not kind.startswith("three_state_") or sense != wanted:
                    continue
            elif kind != "combinational":
                continue
            found.append(timing)
        if len(found) != 1:
            raise ModelFailure(f"{model}: {len(found)} Liberty arcs for {line.strip()!r}")
        timing = found[0]
        if any(timing is other for other in used):
            raise ModelFailure(f"{model}: a second specify path for the Liberty arc of {line.strip()!r}")
        used.append(timing)
        for edge, other in (("rise", "fall"), ("fall", "rise")):
            if float(path[edge]) >= SETTLE_NS:
                raise ModelFailure(f"{model}: {path[edge]} ns is not shorter than the testbench step of {SETTLE_NS} ns")
            tables = timing.find(f"cell_{edge}") or timing.find(f"cell_{other}")
            slew, load, delay = middle(tables[0], f"{TYPICAL}:{tables[0].line}")
            named = float(header[2]), float(header[3])
            if path[edge] != f"{delay:.3f}" or abs(named[0] - slew) > 1e-9 or abs(named[1] - load) > 1e-9:
                raise ModelFailure(f"{model}: {line.strip()} has {edge} {path[edge]} at {header[2]} ns and "
                                   f"{header[3]} pF, and the middle of its cell_{edge} is {delay:.3f} at {slew:g} ns "
                                   f"and {load:g} pF")
    if len(used) != len(arcs):
        raise ModelFailure(f"{model}: {len(arcs) - len(used)} Liberty arcs have no specify path")
    return len(used)


def typical_library():
    library = parse(TYPICAL.read_text(), str(TYPICAL))
    units = (library.attributes.get("time_unit"), library.attributes.get("capacitive_load_unit"))
    if units != ("1ns", ["1", "pf"]):
        raise ModelFailure(f"{TYPICAL}: units {units} are not 1ns and (1, pf)")
    return library


# TESTS
def built_model(cell):
    model = MODELS / f"{cell}.v"
    assert model.is_file(), f"{model} is missing, run make library"
    return model


def test_every_listed_cell_has_a_model():
    assert sorted(path.stem for path in MODELS.glob("*.v")) == sorted(LISTED)


@pytest.mark.parametrize("specify", [False, True], ids=["plain", "gspecify"])
@pytest.mark.parametrize("cell", LISTED)
def test_model_follows_function_with_x(cell, specify, tmp_path):
    check_model(built_model(cell), cell, tmp_path, specify)


@pytest.mark.parametrize("cell", LISTED)
def test_specify_delays_are_middle_points(cell):
    check_delays(built_model(cell), typical_library())


def test_mux_select_x_expectations():
    _, function, off = read_function("culvert_mux2_1")[0]
    inputs = ["A0", "A1", "S"]
    assert expected_level(function, off, inputs, "00x") == "0"
    assert expected_level(function, off, inputs, "11x") == "1"
    assert expected_level(function, off, inputs, "01x") == "x"
    assert expected_level(function, off, inputs, "10x") == "x"
    assert expected_level(function, off, inputs, "1x0") == "1"


def test_three_state_expectations():
    _, function, off = read_function("culvert_ebufn_4")[0]
    inputs = ["A", "TE_B"]
    assert [expected_level(function, off, inputs, vector) for vector in ("00", "10", "01", "x1", "0x", "x0")] == \
        ["0", "1", "z", "z", "x", "x"]


# MISTAKES THAT MUST FAIL
def mistaken_copy(tmp_path, cell, pattern, replacement):
    text, count = re.subn(pattern, replacement, built_model(cell).read_text())
    assert count == 1, f"no {pattern!r} in the model of {cell}"
    copy = tmp_path / "copy" / f"{cell}.v"
    copy.parent.mkdir()
    copy.write_text(text)
    return copy


@pytest.mark.parametrize("specify", [False, True], ids=["plain", "gspecify"])
def test_old_mux_expression_fails(specify, tmp_path):
    copy = mistaken_copy(tmp_path, "culvert_mux2_1", r"assign X = .*;", "assign X = (~S&A0)|(S&A1);")
    with pytest.raises(ModelFailure) as failure:
        check_model(copy, "culvert_mux2_1", tmp_path, specify)
    # With A0 = A1 = 0 both products are 0 whatever S is, so only A0 = A1 = 1 shows the fault.
    assert str(failure.value).endswith(": 27 of 27 vectors, 1 wrong: A0=1 A1=1 S=x: X is x, expected 1")


def test_wrong_binary_value_fails(tmp_path):
    copy = mistaken_copy(tmp_path, "culvert_inv_2", r"assign Y = .*;", "assign Y = A;")
    with pytest.raises(ModelFailure, match="A=0: Y is 0, expected 1"):
        check_model(copy, "culvert_inv_2", tmp_path, False)


def test_enable_that_never_releases_fails(tmp_path):
    copy = mistaken_copy(tmp_path, "culvert_ebufn_4", r"assign Z = .*;", "assign Z = A;")
    with pytest.raises(ModelFailure, match="A=0 TE_B=1: Z is 0, expected z"):
        check_model(copy, "culvert_ebufn_4", tmp_path, False)


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ModelFailure, match="iverilog and vvp not on the PATH"):
        check_model(built_model("culvert_mux2_1"), "culvert_mux2_1", tmp_path, False)


def test_model_that_does_not_compile_fails(tmp_path):
    copy = mistaken_copy(tmp_path, "culvert_mux2_1", r"\nendmodule", "\n")
    with pytest.raises(ModelFailure, match="does not compile"):
        check_model(copy, "culvert_mux2_1", tmp_path, False)


def test_run_without_result_line_fails(tmp_path):
    copy = mistaken_copy(tmp_path, "culvert_mux2_1", r"\nendmodule", "\n    initial #1 $finish;\nendmodule")
    with pytest.raises(ModelFailure, match="no result line"):
        check_model(copy, "culvert_mux2_1", tmp_path, False)


def test_garbled_function_file_fails(tmp_path):
    cells = tmp_path / "cells"
    (cells / "culvert_mux2_1").mkdir(parents=True)
    (cells / "culvert_mux2_1" / "culvert_mux2_1.function").write_text("X = S ? A1 : A0\n")
    with pytest.raises(ModelFailure, match="cannot read"):
        check_model(built_model("culvert_mux2_1"), "culvert_mux2_1", tmp_path, False, cells)


def test_delay_from_another_table_entry_fails(tmp_path):
    original = built_model("culvert_inv_2").read_text()
    rise = re.search(r"\(A => Y\) = \(([\d.]+),", original)[1]
    copy = mistaken_copy(tmp_path, "culvert_inv_2", rf"\(A => Y\) = \({rise},",
                         f"(A => Y) = ({float(rise) + 0.001:.3f},")
    with pytest.raises(ModelFailure, match="the middle of its cell_rise"):
        check_delays(copy, typical_library())


def test_delay_as_long_as_the_step_fails(tmp_path):
    copy = mistaken_copy(tmp_path, "culvert_inv_2", r"\(A => Y\) = \([\d.]+,", "(A => Y) = (10.000,")
    with pytest.raises(ModelFailure, match="10.000 ns is not shorter than the testbench step"):
        check_delays(copy, typical_library())


def test_second_path_for_one_arc_fails(tmp_path):
    copy = mistaken_copy(tmp_path, "culvert_inv_2", r"(        \(A => Y\) = .*\n)", r"\1\1")
    with pytest.raises(ModelFailure, match="a second specify path"):
        check_delays(copy, typical_library())


def test_other_corner_in_first_line_fails(tmp_path):
    copy = mistaken_copy(tmp_path, "culvert_inv_2", r"^// Delays at \S+ ", "// Delays at slow_1p08V_m40C ")
    with pytest.raises(ModelFailure, match="names corner slow_1p08V_m40C"):
        check_delays(copy, typical_library())


def test_missing_specify_path_fails(tmp_path):
    copy = mistaken_copy(tmp_path, "culvert_mux2_1", r"        \(A1 => X\) = .*;\n", "")
    with pytest.raises(ModelFailure, match="1 Liberty arcs have no specify path"):
        check_delays(copy, typical_library())


def test_conditions_compare_by_truth_table():
    assert same_condition("!A0&A1", "~A0&A1")
    assert same_condition("(!A0&B)|(A0&!B)", "((~A0&B)|(A0&~B))")
    assert not same_condition("!A0&A1", "A0&~A1")
    assert not same_condition("A0|A1", "A0&A1")
    assert not same_condition("A0", None)
    assert same_condition(None, None)
    with pytest.raises(ModelFailure, match="cannot read the condition"):
        same_condition("A0^A1", "A0")
