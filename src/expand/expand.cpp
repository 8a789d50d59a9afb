#include "expand/expand.hpp"

#include <algorithm>
#include <limits>
#include <map>

namespace culvert {

Coord area_rule(const Tech& tech, const std::string& name) {
    return static_cast<Coord>(tech.value(name) * 1e6 + 0.5);
}

namespace {

// A pin pad holds a Via1 with its end caps and alone meets M1.d, so a pin reached only through poly still passes.
Coord pin_pad_half_width(const Tech& tech) {
    const Coord height = tech.rule("V1_a") + 2 * tech.rule("V1_c1");
    const Coord area = area_rule(tech, "M1_d");
    const Coord width = std::max(tech.rule("V1_a") + 2 * tech.rule("V1_c"), snap_up((area + height - 1) / height, 2 * tech.rule("grid")));
    return width / 2;
}

struct Sizes {
    Coord wire, contact, contact_pad_y, pin_pad_x, pin_pad_y, poly, poly_pad, activ_end_contacted, activ_end_plain,
        gate_space;
    Coord metal2 = 0, via = 0, via_metal2_x = 0;  // set only where the rules have Metal2
    explicit Sizes(const Tech& tech)
        : wire(tech.rule("M1_a") / 2),
          contact(tech.rule("Cnt_a") / 2),
          contact_pad_y(tech.rule("Cnt_a") / 2 + tech.rule("M1_c1")),
          pin_pad_x(pin_pad_half_width(tech)),
          pin_pad_y(tech.rule("V1_a") / 2 + tech.rule("V1_c1")),
          poly(tech.rule("Gat_a") / 2),
          poly_pad(tech.rule("Cnt_a") / 2 + tech.rule("Cnt_d")),
          activ_end_contacted(tech.rule("Cnt_a") / 2 + tech.rule("Cnt_c")),
          activ_end_plain(tech.rule("Act_c")),
          gate_space(tech.rule("Gat_b")) {
        if (tech.has_rule("Mn_a")) {
            metal2 = tech.rule("Mn_a") / 2;
            via = tech.rule("V1_a") / 2;
            // M2.c1 has no value in the rule file. The Metal2 end cap of a Via1 is 0.05 um, as Vn_c1 gives for
            // the upper vias, and it is taken along the wire.
            via_metal2_x = via + tech.rule("Vn_c1");
        }
    }
};

bool owned_by(const Grid& grid, int column, int row, Layer layer, int net) {
    if (!grid.inside(column, row))
        return false;
    const int i = grid.index(column, row, layer);
    return grid.exists(i) && grid.owner(i) == net && net != kNoNet;
}

// A horizontal wire between two neighbouring nodes is as tall as both nodes' own shapes, so two pads, or
// a pad and a strap, joined by a thinner wire leave no notch between them.
Coord join_half(const Grid& grid, int column, int row, Layer layer, int net, Coord wire) {
    const Coord y = grid.cell().grid.row_y(row);
    Coord half = std::numeric_limits<Coord>::max();
    for (int c : {column, column + 1}) {
        const Interval span = grid.extent(grid.index(c, row, layer), net);
        half = std::min({half, y - span.lo, span.hi - y});
    }
    return std::max(half, wire);
}

Coord gate_length(const Column& column) {
    return std::max(column.gates[kNmos].present ? column.gates[kNmos].length : 0,
                    column.gates[kPmos].present ? column.gates[kPmos].length : 0);
}

void draw_frame(CellLayout& layout, const SymbolicCell& cell) {
    const Template& t = cell.grid;
    const Coord w = layout.width, h = t.height, rail = t.rail_width / 2;
    layout.shapes.push_back({"prBoundary.boundary", {0, 0, w, h}, ""});
    layout.shapes.push_back({"NWell.drawing", {0, t.nwell_bottom, w, t.nwell_top}, SymbolicCell::kPower});
    layout.shapes.push_back({"pSD.drawing", {0, t.psd_bottom, w, t.psd_top}, ""});
    layout.shapes.push_back({"Metal1.drawing", {0, -rail, w, rail}, SymbolicCell::kGround});
    layout.shapes.push_back({"Metal1.drawing", {0, h - rail, w, h + rail}, SymbolicCell::kPower});
    layout.shapes.push_back({"Metal1.pin", {0, -rail, w, rail}, SymbolicCell::kGround});
    layout.shapes.push_back({"Metal1.pin", {0, h - rail, w, h + rail}, SymbolicCell::kPower});
    layout.labels.push_back({"Metal1.text", SymbolicCell::kGround, w / 2, 0});
    layout.labels.push_back({"Metal1.text", SymbolicCell::kPower, w / 2, h});
}

void draw_tap_strips(CellLayout& layout, const SymbolicCell& cell, const Tech& tech) {
    const Template& t = cell.grid;
    const Coord w = layout.width, h = t.height;
    const Coord inset = t.tap_inset, implant = tech.rule("pSD_c1"), size = tech.rule("Cnt_a");
    const Coord enclosure = tech.rule("Cnt_c");
    if (w - 2 * inset < size + 2 * enclosure)
        throw Error(cell.name + ": the tap is too narrow for a strip contact");

    layout.shapes.push_back({"Activ.drawing", {inset, t.ptap_bottom, w - inset, t.ptap_top}, SymbolicCell::kGround});
    layout.shapes.push_back({"pSD.drawing", {inset - implant, t.ptap_psd_bottom, w - inset + implant, t.ptap_psd_top}, ""});
    layout.shapes.push_back({"Activ.drawing", {inset, t.ntap_bottom, w - inset, t.ntap_top}, SymbolicCell::kPower});

    int placed = 0;
    for (Coord x = t.tap_contact_offset; x + size <= w; x += t.site_width) {
        if (x < inset + enclosure || x + size > w - inset - enclosure)
            continue;
        layout.shapes.push_back({"Cont.drawing", {x, -size / 2, x + size, size / 2}, SymbolicCell::kGround});
        layout.shapes.push_back({"Cont.drawing", {x, h - size / 2, x + size, h + size / 2}, SymbolicCell::kPower});
        ++placed;
    }
    if (placed == 0)
        throw Error(cell.name + ": no strip contact lands on x = " + format_um(t.tap_contact_offset) + " + " +
                    format_um(t.site_width) + " k inside the strips");
}

}  // namespace

std::vector<std::string> small_pieces(const CellLayout& layout, const std::string& layer, Coord least, bool per_net) {
    std::map<std::string, std::vector<Rect>> by_net;
    for (const Shape& shape : layout.shapes)
        if (shape.layer == layer)
            by_net[per_net ? shape.net : std::string()].push_back(shape.rect);
    std::vector<std::string> found;
    for (const auto& [net, rects] : by_net)
        for (Coord area : piece_areas(rects))
            if (area < least)
                found.push_back("a " + layer + " piece" + (net.empty() ? std::string() : " of net " + net) + " has " +
                                std::to_string(area) + " nm2");
    return found;
}

CompactionInput compaction_input(const Grid& grid, const Tech& tech) {
    const SymbolicCell& cell = grid.cell();
    const Template& t = cell.grid;
    const Sizes size(tech);
    CompactionInput input;
    input.cell = cell.name;
    input.columns = grid.columns();
    input.least_width = cell.least_sites * t.site_width;
    input.site = t.site_width;
    input.track_pitch = t.metal2_pitch;
    input.track_offset = t.metal2_offset;
    input.track_tolerance = size.pin_pad_x - tech.rule("V1_a") / 2 - tech.rule("V1_c");
    for (const auto& entry : cell.pin_columns)
        input.pin_columns.push_back(entry.second);

    // LEAST STEPS BETWEEN NEIGHBOURING COLUMNS
    for (int c = 0; c + 1 < grid.columns(); ++c) {
        const Column& gate_column = cell.columns[c].gate ? cell.columns[c] : cell.columns[c + 1];
        const Column& diffusion_column = cell.columns[c].gate ? cell.columns[c + 1] : cell.columns[c];
        const Coord half = gate_length(gate_column) / 2;
        const bool gate_left = cell.columns[c].gate;
        Coord step = half + size.gate_space / 2;
        for (int band : {kNmos, kPmos}) {
            const DiffusionSite& site = diffusion_column.diffusions[band];
            if (!site.present || !gate_column.gates[band].present)
                continue;
            if (!site.contacted && !(site.left_gate && site.right_gate))
                step = std::max(step, half + size.activ_end_plain);

            // Where the two gates beside a diffusion column differ in width, the Activ steps at the column
            // centre, so the wider gate keeps Act.c of full-width diffusion up to there.
            const Coord near_width = gate_left ? site.left_hi - site.left_lo : site.right_hi - site.right_lo;
            const Coord far_width = gate_left ? site.right_hi - site.right_lo : site.left_hi - site.left_lo;
            if (site.left_gate && site.right_gate && near_width > far_width)
                step = std::max(step, half + size.activ_end_plain);
        }
        input.least_step.push_back(step);
    }

    // DEVICES, CONTACTS AND STRAPS
    int run = -1;
    for (int band : {kNmos, kPmos}) {
        for (int c = 0; c < grid.columns(); ++c) {
            const Column& column = cell.columns[c];
            const GateSite& gate = column.gates[band];
            if (gate.present)
                input.shapes.push_back({Piece::Poly, c, grid.net_id(gate.net), -gate.length / 2, gate.length / 2,
                                        gate.poly_lo, gate.poly_hi});
            const DiffusionSite& site = column.diffusions[band];
            if (!site.present)
                continue;
            if (!site.left_gate)
                ++run;
            const int net = grid.net_id(site.net);
            const Coord end = site.contacted ? size.activ_end_contacted : 0;
            if (!site.left_gate)
                input.shapes.push_back({Piece::Activ, c, net, -end, 0, site.right_lo, site.right_hi, run});
            if (!site.right_gate)
                input.shapes.push_back({Piece::Activ, c, net, 0, end, site.left_lo, site.left_hi, run});
            if (!site.contacted)
                continue;
            for (Coord y : site.contacts)
                input.shapes.push_back({Piece::DiffusionContact, c, net, -size.contact, size.contact,
                                        y - size.contact, y + size.contact});
            input.shapes.push_back({Piece::Metal1, c, net, -size.wire, size.wire, site.strap_lo, site.strap_hi});
        }
    }

    // ROUTED NODES
    for (int i = 0; i < grid.size(); ++i) {
        const int net = grid.owner(i);
        if (net == kNoNet || grid.from_cell(i))
            continue;
        const Node at = grid.node(i);
        const Interval span = grid.extent(i, net);
        const Coord y = t.row_y(at.row);
        switch (at.layer) {
            case Layer::Metal1: {
                const bool pad = owned_by(grid, at.column, at.row, Layer::Pad, net);
                const Coord half = pad ? size.pin_pad_x : size.wire;
                input.shapes.push_back({Piece::Metal1, at.column, net, -half, half, span.lo, span.hi});
                break;
            }
            // The Metal1 pad of a Via1 is a pin pad, which meets M1.d alone. It comes with the Metal2 node, because it
            // may sit on a strap of the cell.
            case Layer::Metal2: {
                const bool via = grid.via(at.column, at.row);
                const Coord half = via ? size.via_metal2_x : size.metal2;
                input.shapes.push_back({Piece::Metal2, at.column, net, -half, half, span.lo, span.hi});
                if (via) {
                    input.shapes.push_back({Piece::Via1, at.column, net, -size.via, size.via, y - size.via, y + size.via});
                    input.shapes.push_back({Piece::Metal1, at.column, net, -size.pin_pad_x, size.pin_pad_x,
                                            y - size.pin_pad_y, y + size.pin_pad_y});
                }
                break;
            }
            case Layer::Poly: {
                const bool pad = owned_by(grid, at.column, at.row, Layer::Cont, net);
                const Coord half = pad ? size.poly_pad : size.poly;
                input.shapes.push_back({Piece::Poly, at.column, net, -half, half, span.lo, span.hi});
                break;
            }
            case Layer::Cont:
                input.shapes.push_back({Piece::PolyContact, at.column, net, -size.contact, size.contact,
                                        y - size.contact, y + size.contact});
                break;
            case Layer::Pad:
            case Layer::Via1: break;
        }
    }

    // VERTICAL JOINS
    for (int c = 0; c < grid.columns(); ++c)
        for (int r = 0; r + 1 < grid.rows(); ++r)
            for (Layer layer : {Layer::Metal1, Layer::Poly}) {
                const int below = grid.index(c, r, layer), above = grid.index(c, r + 1, layer);
                if (!grid.exists(below) || !grid.exists(above))
                    continue;
                const int net = grid.owner(below);
                if (net == kNoNet || grid.owner(above) != net || (grid.from_cell(below) && grid.from_cell(above)))
                    continue;
                const Coord half = layer == Layer::Metal1 ? size.wire : size.poly;
                input.shapes.push_back({layer == Layer::Metal1 ? Piece::Metal1 : Piece::Poly, c, net, -half, half,
                                        t.row_y(r), t.row_y(r + 1)});
            }

    // HORIZONTAL JOINS
    for (Layer layer : {Layer::Metal1, Layer::Poly, Layer::Metal2})
        for (int r = 0; r < grid.rows(); ++r) {
            int c = 0;
            while (c < grid.columns()) {
                const int i = grid.index(c, r, layer);
                const int net = grid.exists(i) ? grid.owner(i) : kNoNet;
                int last = c;
                while (net != kNoNet && owned_by(grid, last + 1, r, layer, net))
                    ++last;
                const Piece piece = layer == Layer::Metal1   ? Piece::Metal1
                                    : layer == Layer::Metal2 ? Piece::Metal2
                                                             : Piece::Poly;
                const Coord wire = layer == Layer::Metal1 ? size.wire : layer == Layer::Metal2 ? size.metal2 : size.poly;
                if (net != kNoNet && last > c && r != 0 && r != t.top_row) {
                    input.joins.push_back({piece, net, c, last, t.row_y(r), wire});
                    for (int k = c; k < last; ++k) {
                        const Coord half = join_half(grid, k, r, layer, net, wire);
                        if (half > wire)
                            input.joins.push_back({piece, net, k, k + 1, t.row_y(r), half});
                    }
                }
                c = last + 1;
            }
        }
    // A bridge is one poly bar as tall as its pad from gate to gate, so it leaves no notch beside the pad.
    for (const Bridge& bridge : cell.bridges)
        input.joins.push_back({Piece::Poly, grid.net_id(bridge.net), bridge.column - 1, bridge.column + 1,
                               t.row_y(bridge.row), size.poly_pad});
    for (const Join& rail : {Join{Piece::Metal1, grid.net_id(SymbolicCell::kGround), 0, grid.columns() - 1, 0,
                                  t.rail_width / 2},
                             Join{Piece::Metal1, grid.net_id(SymbolicCell::kPower), 0, grid.columns() - 1, t.height,
                                  t.rail_width / 2}})
        input.joins.push_back(rail);
    return input;
}

CellLayout expand(const Grid& grid, const Tech& tech) {
    const SymbolicCell& cell = grid.cell();
    if (!cell.metal2_tracks.empty())
        tech.require({"Mn_a", "Mn_b", "Mn_d", "V1_a", "V1_b", "V1_c1", "Vn_c1"});
    const Template& t = cell.grid;
    const Sizes size(tech);

    const CompactionInput input = compaction_input(grid, tech);
    const Compactor compactor(tech);
    const CompactionResult placed = compactor.solve(input);
    const std::vector<SpacingViolation> broken = compactor.violations(input, placed.x);
    if (!broken.empty())
        throw Error(cell.name + ": compaction left " + broken.front().rule + " broken between columns " +
                    std::to_string(broken.front().left_column) + " and " + std::to_string(broken.front().right_column));
    const std::vector<Coord>& x = placed.x;

    CellLayout layout;
    layout.name = cell.name;
    layout.width = placed.width;
    layout.height = t.height;
    layout.pins = cell.pins;
    draw_frame(layout, cell);
    auto add = [&layout](const char* layer, Rect rect, const std::string& net) {
        layout.shapes.push_back({layer, rect, net});
    };

    // DIFFUSION
    for (int c = 0; c < grid.columns(); ++c)
        for (int band : {kNmos, kPmos}) {
            const DiffusionSite& site = cell.columns[c].diffusions[band];
            if (!site.present)
                continue;
            const Coord end = site.contacted ? size.activ_end_contacted : 0;
            if (site.left_gate)
                add("Activ.drawing", {x[c - 1], site.left_lo, x[c], site.left_hi}, site.net);
            else if (end > 0)
                add("Activ.drawing", {x[c] - end, site.right_lo, x[c], site.right_hi}, site.net);
            if (site.right_gate)
                add("Activ.drawing", {x[c], site.right_lo, x[c + 1], site.right_hi}, site.net);
            else if (end > 0)
                add("Activ.drawing", {x[c], site.left_lo, x[c] + end, site.left_hi}, site.net);
            if (!site.contacted)
                continue;
            for (Coord y : site.contacts)
                add("Cont.drawing", {x[c] - size.contact, y - size.contact, x[c] + size.contact, y + size.contact},
                    site.net);
            add("Metal1.drawing", {x[c] - size.wire, site.strap_lo, x[c] + size.wire, site.strap_hi}, site.net);
        }

    // GATES
    for (int c = 0; c < grid.columns(); ++c)
        for (int band : {kNmos, kPmos}) {
            const GateSite& gate = cell.columns[c].gates[band];
            if (gate.present)
                add("GatPoly.drawing", {x[c] - gate.length / 2, gate.poly_lo, x[c] + gate.length / 2, gate.poly_hi},
                    gate.net);
        }

    // ROUTED NODES
    for (int i = 0; i < grid.size(); ++i) {
        const int net = grid.owner(i);
        if (net == kNoNet || grid.from_cell(i))
            continue;
        const Node at = grid.node(i);
        const std::string& name = grid.net_name(net);
        const Coord cx = x[at.column], y = t.row_y(at.row);
        switch (at.layer) {
            case Layer::Metal1:
                add("Metal1.drawing", {cx - size.wire, y - size.wire, cx + size.wire, y + size.wire}, name);
                break;
            case Layer::Metal2:
                add("Metal2.drawing", {cx - size.metal2, y - size.metal2, cx + size.metal2, y + size.metal2}, name);
                if (grid.via(at.column, at.row)) {
                    add("Metal2.drawing",
                        {cx - size.via_metal2_x, y - size.metal2, cx + size.via_metal2_x, y + size.metal2}, name);
                    add("Via1.drawing", {cx - size.via, y - size.via, cx + size.via, y + size.via}, name);
                    add("Metal1.drawing", {cx - size.pin_pad_x, y - size.pin_pad_y, cx + size.pin_pad_x, y + size.pin_pad_y},
                        name);
                }
                break;
            case Layer::Poly:
                add("GatPoly.drawing", {cx - size.poly, y - size.poly, cx + size.poly, y + size.poly}, name);
                break;
            case Layer::Cont:
                add("Cont.drawing", {cx - size.contact, y - size.contact, cx + size.contact, y + size.contact}, name);
                add("GatPoly.drawing", {cx - size.poly_pad, y - size.poly_pad, cx + size.poly_pad, y + size.poly_pad},
                    name);
                add("Metal1.drawing", {cx - size.wire, y - size.contact_pad_y, cx + size.wire, y + size.contact_pad_y},
                    name);
                break;
            case Layer::Pad: {
                const Rect pad{cx - size.pin_pad_x, y - size.pin_pad_y, cx + size.pin_pad_x, y + size.pin_pad_y};
                add("Metal1.drawing", pad, name);
                add("Metal1.pin", pad, name);
                layout.labels.push_back({"Metal1.text", name, cx, y});
                break;
            }
            case Layer::Via1: break;
        }
    }

    // JOINS
    for (int c = 0; c < grid.columns(); ++c)
        for (int r = 0; r < grid.rows(); ++r)
            for (Layer layer : {Layer::Metal1, Layer::Poly, Layer::Metal2}) {
                const int here = grid.index(c, r, layer);
                if (!grid.exists(here) || grid.owner(here) == kNoNet)
                    continue;
                const int net = grid.owner(here);
                const std::string& name = grid.net_name(net);
                const bool metal = layer == Layer::Metal1, metal2 = layer == Layer::Metal2;
                const Coord half = metal ? size.wire : metal2 ? size.metal2 : size.poly;
                const char* drawn = metal ? "Metal1.drawing" : metal2 ? "Metal2.drawing" : "GatPoly.drawing";
                const bool rail_row = r == 0 || r == t.top_row;
                if (owned_by(grid, c + 1, r, layer, net) && !rail_row) {
                    add(drawn, {x[c] - half, t.row_y(r) - half, x[c + 1] + half, t.row_y(r) + half}, name);
                    const Coord fill = join_half(grid, c, r, layer, net, half);
                    if (fill > half)
                        add(drawn, {x[c], t.row_y(r) - fill, x[c + 1], t.row_y(r) + fill}, name);
                }
                // Metal2 runs only along its tracks, so two of its nodes above each other are not joined.
                const int up = grid.inside(c, r + 1) && !metal2 ? grid.index(c, r + 1, layer) : -1;
                if (up >= 0 && owned_by(grid, c, r + 1, layer, net) && !(grid.from_cell(here) && grid.from_cell(up)))
                    add(drawn, {x[c] - half, t.row_y(r), x[c] + half, t.row_y(r + 1)}, name);
            }

    // BRIDGES
    for (const Bridge& bridge : cell.bridges) {
        const Coord y = t.row_y(bridge.row);
        add("GatPoly.drawing",
            {x[bridge.column - 1] - size.poly, y - size.poly_pad, x[bridge.column + 1] + size.poly, y + size.poly_pad},
            bridge.net);
    }

    // MINIMUM AREAS
    // Activ pieces of one diffusion run carry different nets, so Activ is merged over all nets.
    struct AreaRule {
        const char* layer;
        const char* rule;
        bool per_net;
    };
    for (const AreaRule& check : {AreaRule{"Metal1.drawing", "M1_d", true}, AreaRule{"GatPoly.drawing", "Gat_e", true},
                                  AreaRule{"Activ.drawing", "Act_d", false}, AreaRule{"Metal2.drawing", "Mn_d", true}}) {
        if (cell.metal2_tracks.empty() && std::string(check.layer) == "Metal2.drawing")
            continue;
        const std::vector<std::string> small =
            small_pieces(layout, check.layer, area_rule(tech, check.rule), check.per_net);
        if (!small.empty())
            throw Error(cell.name + ": " + small.front() + ", under " + check.rule);
    }
    return layout;
}

CellLayout draw_plain_cell(const SymbolicCell& cell, const Tech& tech) {
    CellLayout layout;
    layout.name = cell.name;
    layout.width = cell.least_sites * cell.grid.site_width;
    layout.height = cell.grid.height;
    layout.pins = cell.pins;
    draw_frame(layout, cell);
    if (cell.kind == "tap")
        draw_tap_strips(layout, cell, tech);
    return layout;
}

}  // namespace culvert
