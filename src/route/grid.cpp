#include "route/grid.hpp"

#include <algorithm>
#include <queue>
#include <set>

namespace culvert {

namespace {

const char* layer_name(Layer layer) {
    switch (layer) {
        case Layer::Poly: return "GatPoly";
        case Layer::Cont: return "Cont";
        case Layer::Metal1: return "Metal1";
        case Layer::Metal2: return "Metal2";
        case Layer::Via1: return "Via1";
        default: return "pin pad";
    }
}

Coord gap_between(Interval a, Interval b) { return std::max(b.lo - a.hi, a.lo - b.hi); }

}  // namespace

Grid::Grid(const SymbolicCell& cell, const Tech& tech) : cell_(&cell) {
    const Template& grid = cell.grid;
    columns_ = static_cast<int>(cell.columns.size());
    rows_ = grid.top_row + 1;
    nets_ = cell.nets;
    wire_half_ = tech.rule("M1_a") / 2;
    contact_pad_half_ = tech.rule("Cnt_a") / 2 + tech.rule("M1_c1");
    pin_pad_half_ = tech.rule("V1_a") / 2 + tech.rule("V1_c1");
    poly_half_ = tech.rule("Gat_a") / 2;
    poly_pad_half_ = tech.rule("Cnt_a") / 2 + tech.rule("Cnt_d");
    metal_space_ = tech.rule("M1_b");
    poly_space_ = tech.rule("Gat_b");
    if (!cell.metal2_tracks.empty()) {
        metal2_half_ = tech.rule("Mn_a") / 2;
        metal2_space_ = tech.rule("Mn_b");
    }
    ground_ = net_id(SymbolicCell::kGround);
    power_ = net_id(SymbolicCell::kPower);

    exists_.assign(size(), false);
    owner_.assign(size(), kNoNet);
    fixed_.assign(size(), false);
    preset_.assign(size(), false);
    tight_.assign(columns_, false);
    fixed_extent_.assign(size(), Interval{});
    terminals_.assign(nets_.size(), {});
    pin_net_of_column_.assign(columns_, kNoNet);
    for (const auto& [net, column] : cell.pin_columns)
        pin_net_of_column_[column] = net_id(net);

    // NODES THAT EXIST
    for (int c = 0; c < columns_; ++c) {
        const Column& column = cell.columns[c];
        for (int r = 0; r < rows_; ++r) {
            exists_[index(c, r, Layer::Metal1)] = true;
            const bool channel = grid.is_channel_row(r);
            const bool poly = channel || (column.gate && ((grid.is_nmos_row(r) && column.gates[kNmos].present) ||
                                                          (grid.is_pmos_row(r) && column.gates[kPmos].present)));
            exists_[index(c, r, Layer::Poly)] = poly;
            exists_[index(c, r, Layer::Cont)] =
                (column.gate && channel) ||
                std::any_of(cell.bridges.begin(), cell.bridges.end(),
                            [&](const Bridge& bridge) { return bridge.column == c && bridge.row == r; });
            const bool signal = r >= grid.first_signal_row && r <= grid.last_signal_row;
            exists_[index(c, r, Layer::Pad)] = pin_net_of_column_[c] != kNoNet && signal;
            const bool metal2 = signal && std::find(cell.metal2_tracks.begin(), cell.metal2_tracks.end(), r) !=
                                                 cell.metal2_tracks.end();
            exists_[index(c, r, Layer::Metal2)] = metal2;
            exists_[index(c, r, Layer::Via1)] = metal2;
        }
    }

    // RAILS, GATES AND STRAPS
    for (int c = 0; c < columns_; ++c) {
        fix(index(c, 0, Layer::Metal1), ground_, {-grid.rail_width / 2, grid.rail_width / 2});
        fix(index(c, grid.top_row, Layer::Metal1), power_,
            {grid.height - grid.rail_width / 2, grid.height + grid.rail_width / 2});
        const Column& column = cell.columns[c];
        for (int band : {kNmos, kPmos}) {
            const GateSite& gate = column.gates[band];
            if (gate.present)
                for (int r = 0; r < rows_; ++r)
                    if ((band == kNmos && grid.is_nmos_row(r)) || (band == kPmos && grid.is_pmos_row(r)))
                        fix(index(c, r, Layer::Poly), net_id(gate.net), {gate.poly_lo, gate.poly_hi});
            const DiffusionSite& site = column.diffusions[band];
            if (site.present && site.contacted)
                for (int r = site.row_lo; r <= site.row_hi; ++r)
                    fix(index(c, r, Layer::Metal1), net_id(site.net), {site.strap_lo, site.strap_hi});
        }
        if (!column.gate)
            tight_[c] = std::none_of(std::begin(column.diffusions), std::end(column.diffusions),
                                     [](const DiffusionSite& site) { return site.present && site.contacted; }) &&
                        std::any_of(std::begin(column.diffusions), std::end(column.diffusions),
                                    [](const DiffusionSite& site) { return site.present; });
    }

    // BRIDGES
    for (const Bridge& bridge : cell.bridges) {
        const int net = net_id(bridge.net);
        std::vector<int> nodes = {index(bridge.column - 1, bridge.row, Layer::Poly),
                                  index(bridge.column, bridge.row, Layer::Poly),
                                  index(bridge.column + 1, bridge.row, Layer::Poly),
                                  index(bridge.column, bridge.row, Layer::Cont),
                                  index(bridge.column, bridge.row, Layer::Metal1)};
        for (int node : nodes) {
            fix(node, net, {});
            preset_[node] = true;
        }
    }

    // ROUTE HINTS
    for (const RouteHint& hint : cell.hints)
        hints_.push_back({net_id(hint.net),
                          hint.layer == "poly" ? Layer::Poly : hint.layer == "metal2" ? Layer::Metal2 : Layer::Metal1,
                          hint.row, hint.where});
    build_terminals();
}

int Grid::index(int column, int row, Layer layer) const {
    return (column * rows_ + row) * kLayerCount + static_cast<int>(layer);
}

Node Grid::node(int index) const {
    Node found;
    found.layer = static_cast<Layer>(index % kLayerCount);
    found.row = (index / kLayerCount) % rows_;
    found.column = index / kLayerCount / rows_;
    return found;
}

int Grid::net_id(const std::string& name) const {
    auto found = std::find(nets_.begin(), nets_.end(), name);
    if (found == nets_.end())
        throw Error("net " + name + " is not in the schematic of " + cell_->name);
    return static_cast<int>(found - nets_.begin());
}

void Grid::fix(int index, int net, Interval extent) {
    if (fixed_[index] && owner_[index] != net) {
        const Node at = node(index);
        throw Error(cell_->name + ": nets " + nets_[owner_[index]] + " and " + nets_[net] + " both hold " +
                    layer_name(at.layer) + " at column " + std::to_string(at.column) + ", row " +
                    std::to_string(at.row));
    }
    owner_[index] = net;
    fixed_[index] = true;
    fixed_extent_[index] = extent;
}

void Grid::claim(int index, int net) {
    if (fixed_[index])
        return;
    owner_[index] = net;
}

void Grid::release(int index) {
    if (!fixed_[index])
        owner_[index] = kNoNet;
}

void Grid::release_routed(int net) {
    for (int i = 0; i < size(); ++i)
        if (owner_[i] == net && !fixed_[i])
            owner_[i] = kNoNet;
}

void Grid::build_terminals() {
    std::vector<std::vector<int>> adjacent(size());
    for (const auto& [a, b] : edges()) {
        adjacent[a].push_back(b);
        adjacent[b].push_back(a);
    }

    std::vector<bool> seen(size(), false);
    for (int i = 0; i < size(); ++i) {
        if (!fixed_[i] || seen[i])
            continue;
        const int net = owner_[i];
        Terminal terminal;
        std::queue<int> queue;
        queue.push(i);
        seen[i] = true;
        while (!queue.empty()) {
            const int at = queue.front();
            queue.pop();
            terminal.nodes.push_back(at);
            for (int next : adjacent[at])
                if (fixed_[next] && !seen[next] && owner_[next] == net) {
                    seen[next] = true;
                    queue.push(next);
                }
        }
        const Node first = node(terminal.nodes.front());
        terminal.what = std::string(layer_name(first.layer)) + " at column " + std::to_string(first.column);
        terminals_[net].push_back(terminal);
    }

    for (int c = 0; c < columns_; ++c) {
        if (pin_net_of_column_[c] == kNoNet)
            continue;
        Terminal pin;
        pin.pick_one = true;
        pin.what = "pin column " + std::to_string(c);
        for (int r = 0; r < rows_; ++r)
            if (exists_[index(c, r, Layer::Pad)])
                pin.nodes.push_back(index(c, r, Layer::Pad));
        terminals_[pin_net_of_column_[c]].push_back(pin);
    }
}

bool Grid::via(int column, int row) const {
    if (!inside(column, row))
        return false;
    const int cut = index(column, row, Layer::Via1);
    return exists_[cut] && owner_[cut] != kNoNet;
}

Interval Grid::extent(int index, int net) const {
    const Node at = node(index);
    if (from_cell(index)) {
        Interval fixed = fixed_extent_[index];
        if (at.layer == Layer::Metal1 && via(at.column, at.row)) {
            const Coord y = cell_->grid.row_y(at.row);
            fixed = {std::min(fixed.lo, y - pin_pad_half_), std::max(fixed.hi, y + pin_pad_half_)};
        }
        return fixed;
    }
    const Coord y = cell_->grid.row_y(at.row);
    const int holder = owner_[index] != kNoNet ? owner_[index] : net;
    auto held = [&](Layer layer) {
        const int other = this->index(at.column, at.row, layer);
        return exists_[other] && owner_[other] == holder && holder != kNoNet;
    };

    Coord half = 0;
    switch (at.layer) {
        case Layer::Metal1:
            half = wire_half_;
            if (held(Layer::Cont))
                half = std::max(half, contact_pad_half_);
            if (held(Layer::Pad) || held(Layer::Via1))
                half = std::max(half, pin_pad_half_);
            break;
        case Layer::Metal2:
        case Layer::Via1:
            half = metal2_half_;
            break;
        case Layer::Poly:
            half = held(Layer::Cont) || preset_[index] ? poly_pad_half_ : poly_half_;
            break;
        case Layer::Cont:
            half = wire_half_;
            break;
        case Layer::Pad:
            half = pin_pad_half_;
            break;
    }
    return {y - half, y + half};
}

std::vector<int> Grid::conflicts(int index, int net) const {
    std::vector<int> found;
    auto add = [&found](int other) {
        if (std::find(found.begin(), found.end(), other) == found.end())
            found.push_back(other);
    };
    if (!exists_[index])
        return {kBlocked};

    const Node at = node(index);
    const Template& grid = cell_->grid;
    const int holder = owner_[index];
    if (holder != kNoNet && holder != net)
        add(fixed_[index] ? kBlocked : holder);

    // ROWS BESIDE THE RAILS
    if (at.layer == Layer::Metal1 && at.row == 1 && net != ground_)
        add(kBlocked);
    if (at.layer == Layer::Metal1 && at.row == grid.top_row - 1 && net != power_)
        add(kBlocked);
    if (at.layer == Layer::Pad && pin_net_of_column_[at.column] != net)
        add(kBlocked);

    // POLY CONTACTS ON ADJACENT ROWS
    // Their poly pads would be 0.12 um apart, under Gat.b, even on one net.
    if (at.layer == Layer::Cont || at.layer == Layer::Pad) {
        for (int step : {-1, 1}) {
            if (!inside(at.column, at.row + step))
                continue;
            const int cont = this->index(at.column, at.row + step, Layer::Cont);
            const int pad = this->index(at.column, at.row + step, Layer::Pad);
            if (at.layer == Layer::Cont && exists_[cont] && owner_[cont] != kNoNet)
                add(owner_[cont]);
            if (at.layer == Layer::Cont && exists_[pad] && owner_[pad] != kNoNet && owner_[pad] != net)
                add(owner_[pad]);
            if (at.layer == Layer::Pad && exists_[cont] && owner_[cont] != kNoNet && owner_[cont] != net)
                add(owner_[cont]);
        }
    }

    // SPACING WITHIN THE COLUMN
    std::vector<std::pair<Layer, Interval>> shapes;
    const Coord y = grid.row_y(at.row);
    switch (at.layer) {
        case Layer::Metal1: shapes.push_back({Layer::Metal1, extent(index, net)}); break;
        case Layer::Poly: shapes.push_back({Layer::Poly, extent(index, net)}); break;
        case Layer::Cont:
            shapes.push_back({Layer::Poly, {y - poly_pad_half_, y + poly_pad_half_}});
            shapes.push_back({Layer::Metal1, {y - contact_pad_half_, y + contact_pad_half_}});
            break;
        case Layer::Pad: shapes.push_back({Layer::Metal1, {y - pin_pad_half_, y + pin_pad_half_}}); break;
        case Layer::Metal2: shapes.push_back({Layer::Metal2, extent(index, net)}); break;
        case Layer::Via1:
            shapes.push_back({Layer::Metal2, {y - metal2_half_, y + metal2_half_}});
            shapes.push_back({Layer::Metal1, {y - pin_pad_half_, y + pin_pad_half_}});
            break;
    }
    for (const auto& [layer, mine] : shapes) {
        const Coord space = layer == Layer::Poly ? poly_space_ : layer == Layer::Metal2 ? metal2_space_ : metal_space_;
        for (int step : {-2, -1, 1, 2}) {
            if (!inside(at.column, at.row + step))
                continue;
            const int other = this->index(at.column, at.row + step, layer);
            if (!exists_[other] || owner_[other] == kNoNet || owner_[other] == net)
                continue;
            if (gap_between(mine, extent(other, owner_[other])) < space)
                add(fixed_[other] ? kBlocked : owner_[other]);
        }
    }
    return found;
}

std::vector<std::pair<int, int>> Grid::edges() const {
    std::vector<std::pair<int, int>> found;
    auto link = [&](int a, int b) {
        if (exists_[a] && exists_[b])
            found.emplace_back(a, b);
    };
    const Template& grid = cell_->grid;
    for (int c = 0; c < columns_; ++c)
        for (int r = 0; r < rows_; ++r) {
            const bool horizontal_metal = r == 0 || r == grid.top_row ||
                                          (r >= grid.first_signal_row && r <= grid.last_signal_row);
            if (c + 1 < columns_) {
                if (horizontal_metal)
                    link(index(c, r, Layer::Metal1), index(c + 1, r, Layer::Metal1));
                if (grid.is_channel_row(r))
                    link(index(c, r, Layer::Poly), index(c + 1, r, Layer::Poly));
                link(index(c, r, Layer::Metal2), index(c + 1, r, Layer::Metal2));
            }
            if (r + 1 < rows_) {
                link(index(c, r, Layer::Metal1), index(c, r + 1, Layer::Metal1));
                link(index(c, r, Layer::Poly), index(c, r + 1, Layer::Poly));
            }
            link(index(c, r, Layer::Poly), index(c, r, Layer::Cont));
            link(index(c, r, Layer::Cont), index(c, r, Layer::Metal1));
            link(index(c, r, Layer::Pad), index(c, r, Layer::Metal1));
            link(index(c, r, Layer::Metal1), index(c, r, Layer::Via1));
            link(index(c, r, Layer::Via1), index(c, r, Layer::Metal2));
        }
    return found;
}

int Grid::cost(int from, int to) const {
    const Node a = node(from), b = node(to);
    if (a.layer != b.layer) {
        if (a.layer == Layer::Via1 || b.layer == Layer::Via1)
            return kViaPrice;
        return (a.layer == Layer::Pad || b.layer == Layer::Pad) ? 1 : 10;
    }
    if (a.layer == Layer::Metal2)
        return kMetal2StepPrice;
    if (a.layer == Layer::Metal1 && a.column == b.column && tight_[a.column])
        return 10 + kWidthPrice;
    return a.layer == Layer::Poly ? 12 : 10;
}

// Any horizontal step of a hinted net, on either routing layer, that is not on its track is priced.
int Grid::hint_cost(int from, int to, int net) const {
    const Node a = node(from), b = node(to);
    if (a.layer != b.layer || a.row != b.row || a.column == b.column)
        return 0;
    for (const Hint& hint : hints_)
        if (hint.net == net && (hint.layer != a.layer || hint.row != a.row))
            return kOffTrackPrice;
    return 0;
}

std::vector<std::string> Grid::hint_problems() const {
    std::vector<std::string> problems;
    auto owned = [&](int column, int row, Layer layer, int net) {
        const int i = index(column, row, layer);
        return exists_[i] && owner_[i] == net;
    };
    for (const Hint& hint : hints_) {
        const std::string name = std::string(hint.layer == Layer::Poly     ? "poly"
                                             : hint.layer == Layer::Metal2 ? "metal2"
                                                                           : "metal1") +
                                 " track " + std::to_string(hint.row);
        int first = columns_, last = -1;
        for (const Terminal& terminal : terminals_[hint.net])
            for (int n : terminal.nodes)
                if (node(n).layer == hint.layer) {
                    first = std::min(first, node(n).column);
                    last = std::max(last, node(n).column);
                }
        if (last < 0) {
            problems.push_back(hint.where + "net " + nets_[hint.net] + " has no terminal on " + layer_name(hint.layer) +
                               ", so its route on " + name + " cannot be kept");
            continue;
        }
        for (int c = first; c < last; ++c) {
            if (!owned(c, hint.row, hint.layer, hint.net) || !owned(c + 1, hint.row, hint.layer, hint.net)) {
                problems.push_back(hint.where + "net " + nets_[hint.net] + " does not keep its route on " + name +
                                   ": it leaves the track between columns " + std::to_string(c) + " and " +
                                   std::to_string(c + 1));
                break;
            }
            bool off = false;
            for (int r = 0; r < rows_ && !off; ++r)
                off = r != hint.row && owned(c, r, hint.layer, hint.net) && owned(c + 1, r, hint.layer, hint.net);
            if (off) {
                problems.push_back(hint.where + "net " + nets_[hint.net] + " does not keep its route on " + name +
                                   ": it also runs on another track between columns " + std::to_string(c) + " and " +
                                   std::to_string(c + 1));
                break;
            }
        }
    }
    return problems;
}

std::vector<std::string> Grid::check() const {
    std::vector<std::string> problems;
    for (int i = 0; i < size(); ++i) {
        if (owner_[i] == kNoNet)
            continue;
        for (int other : conflicts(i, owner_[i])) {
            const Node at = node(i);
            problems.push_back(std::string(layer_name(at.layer)) + " of net " + nets_[owner_[i]] + " at column " +
                               std::to_string(at.column) + ", row " + std::to_string(at.row) + " breaks a rule " +
                               (other == kBlocked ? std::string("of the grid") : "against net " + nets_[other]));
        }
    }

    std::vector<std::vector<int>> adjacent(size());
    for (const auto& [a, b] : edges())
        if (owner_[a] != kNoNet && owner_[a] == owner_[b]) {
            adjacent[a].push_back(b);
            adjacent[b].push_back(a);
        }
    for (int net = 0; net < net_count(); ++net) {
        const std::vector<Terminal>& wanted = terminals_[net];
        if (wanted.empty())
            continue;
        std::vector<bool> reached(size(), false);
        std::queue<int> queue;
        for (int start : wanted.front().nodes)
            if (owner_[start] == net) {
                reached[start] = true;
                queue.push(start);
            }
        while (!queue.empty()) {
            const int at = queue.front();
            queue.pop();
            for (int next : adjacent[at])
                if (!reached[next]) {
                    reached[next] = true;
                    queue.push(next);
                }
        }
        for (const Terminal& terminal : wanted) {
            const bool joined = std::any_of(terminal.nodes.begin(), terminal.nodes.end(),
                                            [&](int n) { return reached[n]; });
            if (!joined && wanted.size() > 1)
                problems.push_back("net " + nets_[net] + " does not reach its " + terminal.what);
        }
        for (int i = 0; i < size(); ++i)
            if (owner_[i] == net && !reached[i] && !fixed_[i])
                problems.push_back("net " + nets_[net] + " has a stray piece at column " +
                                   std::to_string(node(i).column) + ", row " + std::to_string(node(i).row));
    }
    return problems;
}

}  // namespace culvert
