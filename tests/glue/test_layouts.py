import tomllib

import klayout.db as db
import pytest

import layout_facts as facts
from layout_facts import ACTIV, BOUNDARY, CONT, GATPOLY, METAL1, METAL1_PIN, METAL1_TEXT, NWELL, PSD, REPO

KINDS = ("logic", "tap", "fill")
with open(REPO / "signoff/culvert.toml", "rb") as stream:
    LIBRARY = tomllib.load(stream)["library"]
CELLS = LIBRARY["cells"]


def kind_of(name):
    sym = REPO / "cells" / name / f"{name}.sym"
    return facts.cell_kind(sym) if sym.is_file() else None


CELL_KINDS = {name: kind_of(name) for name in CELLS}
LOGIC_CELLS, TAP_CELLS, FILL_CELLS = ([name for name in CELLS if CELL_KINDS[name] == kind] for kind in KINDS)


@pytest.fixture(scope="module")
def rules():
    return facts.kit_rules()


def built(name):
    path = REPO / "build/gds" / f"{name}.gds"
    assert path.is_file(), f"{path} is missing, run make cells"
    return facts.read_layout(path)


def cdl(name):
    return facts.cdl_nets(REPO / "cells" / name / f"{name}.cdl")


# CELL LIST
def test_cell_list_matches_folders():
    assert len(set(CELLS)) == len(CELLS), f"repeated names in {CELLS}"
    folders = sorted(path.name for path in (REPO / "cells").iterdir() if path.is_dir())
    assert folders == sorted(CELLS)
    for name in CELLS:
        for suffix in (".cdl", ".sym"):
            assert (REPO / "cells" / name / f"{name}{suffix}").is_file(), f"cells/{name}/{name}{suffix} is missing"


@pytest.mark.parametrize("name", CELLS)
def test_cell_kind(name):
    assert CELL_KINDS[name] in KINDS


# An empty kind list would only skip its tests, so every kind must have a cell.
def test_every_kind_has_cells():
    assert LOGIC_CELLS and TAP_CELLS and FILL_CELLS, CELL_KINDS
    assert CELL_KINDS[LIBRARY["tap"]] == "tap"
    assert CELL_KINDS[LIBRARY["endcap"]] == "tap"


# BUILT CELLS
@pytest.mark.parametrize("name", CELLS)
def test_top_cell(name):
    assert facts.check_top_cell(built(name), name) == []


@pytest.mark.parametrize("name", CELLS)
def test_nets(name):
    _, nets = cdl(name)
    assert facts.check_nets(built(name), nets) == []


@pytest.mark.parametrize("name", CELLS)
def test_template(name):
    assert facts.check_template(built(name)) == []


@pytest.mark.parametrize("name", LOGIC_CELLS)
def test_active_bands(name):
    assert facts.check_active_bands(built(name)) == []


@pytest.mark.parametrize("name", LOGIC_CELLS)
def test_edge_clearance(name, rules):
    assert facts.check_edge_clearance(built(name), rules) == []


@pytest.mark.parametrize("name", LOGIC_CELLS)
def test_pin_labels(name):
    ports, _ = cdl(name)
    assert facts.check_pin_labels(built(name), ports) == []


@pytest.mark.parametrize("name", TAP_CELLS)
def test_tap(name):
    assert facts.check_tap(built(name)) == []


@pytest.mark.parametrize("name", FILL_CELLS)
def test_fill(name):
    assert facts.check_fill(built(name)) == []


# DRAWN FAULTS
WIDTH = 960
NETS = {"A", "VDD", "VSS"}
PORTS = ["A", "VDD", "VSS"]
VSS_RAIL = db.Box(0, -220, WIDTH, 220)
NWELL_BOX = db.Box(0, 2100, WIDTH, 5430)
PSD_BOX = db.Box(0, 2400, WIDTH, 4860)
NMOS = db.Box(240, 480, 720, 1460)
PMOS = db.Box(240, 2740, 720, 4560)
GATE = db.Box(415, 300, 545, 4740)
CONTACT_A = db.Box(400, 1600, 560, 1760)
PIN_A = db.Box(120, 1535, 360, 1825)
TAP_WIDTH = 1440
PTAP = db.Box(240, -150, TAP_WIDTH - 240, 150)
PTAP_CONTACT = db.Box(640, -80, 800, 80)


def template_shapes(width=WIDTH):
    return [
        (BOUNDARY, db.Box(0, 0, width, 5040), None),
        (NWELL, db.Box(0, 2100, width, 5430), "VDD"),
        (PSD, db.Box(0, 2400, width, 4860), None),
        (METAL1, db.Box(0, -220, width, 220), "VSS"),
        (METAL1, db.Box(0, 4820, width, 5260), "VDD"),
        (METAL1_PIN, db.Box(0, -220, width, 220), "VSS"),
        (METAL1_PIN, db.Box(0, 4820, width, 5260), "VDD"),
        (METAL1_TEXT, db.Text("VSS", width // 2, 0), None),
        (METAL1_TEXT, db.Text("VDD", width // 2, 5040), None),
    ]


def logic_shapes():
    return template_shapes() + [
        (ACTIV, NMOS, "VSS"),
        (ACTIV, PMOS, "VDD"),
        (GATPOLY, GATE, "A"),
        (CONT, CONTACT_A, "A"),
        (METAL1, PIN_A, "A"),
        (METAL1_PIN, PIN_A, "A"),
        (METAL1_TEXT, db.Text("A", 240, 1680), None),
    ]


def tap_shapes():
    return template_shapes(TAP_WIDTH) + [
        (ACTIV, PTAP, "VSS"),
        (ACTIV, db.Box(240, 4890, TAP_WIDTH - 240, 5190), "VDD"),
        (CONT, PTAP_CONTACT, "VSS"),
        (CONT, db.Box(640, 4960, 800, 5120), "VDD"),
    ]


def replace(shapes, layer, old, new):
    kept = [shape for shape in shapes if shape[:2] != (layer, old)]
    assert len(kept) == len(shapes) - 1
    return kept + [(layer, new, next(shape[2] for shape in shapes if shape[:2] == (layer, old)))]


def write_cell(tmp_path, shapes, name="fault"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, figure, net in shapes:
        target = top.shapes(layout.layer(*layer))
        if net is None:
            target.insert(figure)
        else:
            target.insert(figure, layout.properties_id({facts.NET_ATTRIBUTE: net}))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return facts.read_layout(path)


def test_drawn_cells_are_clean(tmp_path, rules):
    logic = write_cell(tmp_path, logic_shapes())
    assert facts.check_top_cell(logic, "fault") == []
    assert facts.check_nets(logic, NETS) == []
    assert facts.check_template(logic) == []
    assert facts.check_active_bands(logic) == []
    assert facts.check_edge_clearance(logic, rules) == []
    assert facts.check_pin_labels(logic, PORTS) == []
    assert facts.check_fill(write_cell(tmp_path, template_shapes(), "fill")) == []
    assert facts.check_tap(write_cell(tmp_path, tap_shapes(), "tap")) == []


def test_wrong_top_cell_fails(tmp_path):
    assert facts.check_top_cell(write_cell(tmp_path, logic_shapes(), "other"), "fault")


def test_placed_subcell_fails(tmp_path):
    path = tmp_path / "nested.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("fault")
    inner = layout.create_cell("inner")
    inner.shapes(layout.layer(*ACTIV)).insert(db.Box(240, 480, 720, 1460))
    top.insert(db.CellInstArray(inner.cell_index(), db.Trans()))
    layout.write(str(path))
    faults = facts.check_top_cell(facts.read_layout(path), "fault")
    assert any("flat cell" in fault for fault in faults)


def test_shape_without_net_fails(tmp_path):
    shapes = logic_shapes() + [(GATPOLY, db.Box(415, 1800, 545, 2000), None)]
    faults = facts.check_nets(write_cell(tmp_path, shapes), NETS)
    assert any("has no net" in fault for fault in faults)


def test_unknown_net_fails(tmp_path):
    shapes = logic_shapes() + [(METAL1, db.Box(400, 2200, 560, 2400), "B")]
    assert facts.check_nets(write_cell(tmp_path, shapes), NETS)


def test_short_rail_fails(tmp_path):
    shapes = replace(logic_shapes(), METAL1, VSS_RAIL, db.Box(0, -220, WIDTH - 10, 220))
    faults = facts.check_template(write_cell(tmp_path, shapes))
    assert any("VSS rail" in fault for fault in faults)


def test_boundary_off_site_fails(tmp_path):
    shapes = replace(logic_shapes(), BOUNDARY, db.Box(0, 0, WIDTH, 5040), db.Box(0, 0, WIDTH + 240, 5040))
    assert facts.check_template(write_cell(tmp_path, shapes))


@pytest.mark.parametrize("nwell", [db.Box(5, 2100, WIDTH, 5430), db.Box(0, 2100, WIDTH, 5425)])
def test_short_nwell_fails(tmp_path, nwell):
    shapes = replace(logic_shapes(), NWELL, NWELL_BOX, nwell)
    faults = facts.check_template(write_cell(tmp_path, shapes))
    assert any("NWell" in fault for fault in faults)


def test_short_psd_fails(tmp_path):
    shapes = replace(logic_shapes(), PSD, PSD_BOX, db.Box(0, 2405, WIDTH, 4860))
    faults = facts.check_template(write_cell(tmp_path, shapes))
    assert any("pSD" in fault for fault in faults)


def test_active_below_band_fails(tmp_path):
    shapes = replace(logic_shapes(), ACTIV, NMOS, db.Box(240, 470, 720, 1460))
    assert facts.check_active_bands(write_cell(tmp_path, shapes))


def test_active_above_band_fails(tmp_path):
    shapes = replace(logic_shapes(), ACTIV, PMOS, db.Box(240, 2740, 720, 4565))
    faults = facts.check_active_bands(write_cell(tmp_path, shapes))
    assert any("PMOS band" in fault for fault in faults)


def test_missing_active_fails(tmp_path):
    shapes = [shape for shape in logic_shapes() if shape[0] != ACTIV]
    with pytest.raises(facts.MissingLayer, match="Activ"):
        facts.check_active_bands(write_cell(tmp_path, shapes))


def test_gate_near_edge_fails(tmp_path, rules):
    shapes = replace(logic_shapes(), GATPOLY, GATE, db.Box(80, 300, 210, 4740))
    faults = facts.check_edge_clearance(write_cell(tmp_path, shapes), rules)
    assert any("GatPoly" in fault for fault in faults)


# Each shape sits 5 nm inside its margin (Activ 105 nm, Cont and Metal1 90 nm).
@pytest.mark.parametrize("layer, old, new", [
    (ACTIV, NMOS, db.Box(100, 480, 720, 1460)),
    (CONT, CONTACT_A, db.Box(WIDTH - 245, 1600, WIDTH - 85, 1760)),
    (METAL1, PIN_A, db.Box(85, 1535, 360, 1825)),
])
def test_shape_near_edge_fails(tmp_path, rules, layer, old, new):
    shapes = replace(logic_shapes(), layer, old, new)
    faults = facts.check_edge_clearance(write_cell(tmp_path, shapes), rules)
    assert any(fault.startswith(facts.LAYER_NAMES[layer] + " ") for fault in faults)


def test_supply_strap_at_edge_fails(tmp_path, rules):
    shapes = logic_shapes() + [(METAL1, db.Box(0, 220, 160, 700), "VSS")]
    faults = facts.check_edge_clearance(write_cell(tmp_path, shapes), rules)
    assert any("Metal1 (0,220;160,700)" in fault for fault in faults)


def test_pin_off_track_fails(tmp_path):
    moved = db.Box(180, 1535, 420, 1825)
    shapes = replace(replace(logic_shapes(), METAL1, PIN_A, moved), METAL1_PIN, PIN_A, moved)
    faults = facts.check_pin_labels(write_cell(tmp_path, shapes), PORTS)
    assert any("Metal2 track" in fault for fault in faults)


def test_missing_label_fails(tmp_path):
    shapes = [shape for shape in logic_shapes() if not (shape[0] == METAL1_TEXT and shape[1].string == "A")]
    assert facts.check_pin_labels(write_cell(tmp_path, shapes), PORTS)


def test_tap_contact_off_grid_fails(tmp_path):
    shapes = replace(tap_shapes(), CONT, PTAP_CONTACT, db.Box(650, -80, 810, 80))
    assert facts.check_tap(write_cell(tmp_path, shapes, "tap"))


def test_missing_tap_active_fails(tmp_path):
    shapes = [shape for shape in tap_shapes() if shape[:2] != (ACTIV, PTAP)]
    faults = facts.check_tap(write_cell(tmp_path, shapes, "tap"))
    assert any("no VSS tap Activ" in fault for fault in faults)


def test_missing_tap_contact_fails(tmp_path):
    shapes = [shape for shape in tap_shapes() if shape[:2] != (CONT, PTAP_CONTACT)]
    faults = facts.check_tap(write_cell(tmp_path, shapes, "tap"))
    assert any("no contacts on the VSS tap" in fault for fault in faults)


def test_tap_contact_on_another_net_fails(tmp_path):
    shapes = [shape for shape in tap_shapes() if shape[:2] != (CONT, PTAP_CONTACT)] + [(CONT, PTAP_CONTACT, "VDD")]
    faults = facts.check_tap(write_cell(tmp_path, shapes, "tap"))
    assert any("expected 'VSS'" in fault for fault in faults)


def test_fill_with_active_fails(tmp_path):
    shapes = template_shapes() + [(ACTIV, NMOS, "VSS")]
    assert facts.check_fill(write_cell(tmp_path, shapes, "fill"))


def test_unparsed_cdl_line_fails(tmp_path):
    path = tmp_path / "fault.cdl"
    path.write_text(".SUBCKT fault A VDD VSS\nQ0 A VDD VSS npn\n.ENDS\n")
    with pytest.raises(ValueError):
        facts.cdl_nets(path)
