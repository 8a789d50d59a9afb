#include "expand/compact.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

#include <boost/graph/adjacency_list.hpp>
#include <boost/graph/dag_shortest_paths.hpp>

namespace culvert {

namespace {

bool is_contact(Piece piece) { return piece == Piece::PolyContact || piece == Piece::DiffusionContact; }

struct Band {
    Coord lo, hi;
    bool empty() const { return hi <= lo; }
};

Coord vertical_gap(Band a, Band b) { return std::max<Coord>(0, std::max(b.lo - a.hi, a.lo - b.hi)); }

// The vertical run of one net's shapes on one layer in a column that this shape belongs to.
Band run_of(const CompactionInput& input, const ColumnShape& shape, const ColumnShape& facing, int pass_limit) {
    Band run{shape.y_lo, shape.y_hi};
    bool grown = true;
    for (int pass = 1; grown; ++pass) {
        if (pass > pass_limit)
            throw Error(input.cell + ": the run of net " + std::to_string(shape.net) + " in column " +
                        std::to_string(shape.column) + " still grows after " + std::to_string(pass_limit) +
                        " passes, while columns " + std::to_string(std::min(shape.column, facing.column)) + " and " +
                        std::to_string(std::max(shape.column, facing.column)) + " are compacted");
        grown = false;
        for (const ColumnShape& other : input.shapes)
            if (other.column == shape.column && other.piece == shape.piece && other.net == shape.net &&
                other.y_lo <= run.hi && other.y_hi >= run.lo && (other.y_lo < run.lo || other.y_hi > run.hi)) {
                run.lo = std::min(run.lo, other.y_lo);
                run.hi = std::max(run.hi, other.y_hi);
                grown = true;
            }
    }
    return run;
}

}  // namespace

Compactor::Compactor(const Tech& tech, int run_pass_limit)
    : run_pass_limit_(run_pass_limit),
      grid_(tech.rule("grid")),
      metal_space_(tech.rule("M1_b")),
      poly_space_(tech.rule("Gat_b")),
      contact_space_(tech.rule("Cnt_b")),
      contact_to_poly_(tech.rule("Cnt_f")),
      activ_space_(tech.rule("Act_b")),
      poly_to_activ_(tech.rule("Gat_d")),
      poly_contact_to_activ_(tech.rule("Cnt_e")) {
    if (tech.has_rule("Mn_b") && tech.has_rule("V1_b")) {
        metal2_space_ = tech.rule("Mn_b");
        via1_space_ = tech.rule("V1_b");
    }
}

Spacing Compactor::spacing(const ColumnShape& a, const ColumnShape& b) const {
    const Piece p = a.piece, q = b.piece;
    auto pair = [&](Piece x, Piece y) { return (p == x && q == y) || (p == y && q == x); };
    if (p == Piece::Metal1 && q == Piece::Metal1)
        return {"M1.b", metal_space_};
    if (p == Piece::Poly && q == Piece::Poly)
        return {"Gat.b", poly_space_};
    if ((p == Piece::Metal2 || p == Piece::Via1) && metal2_space_ == 0)
        throw Error("the rule file has no Mn_b or V1_b, so Metal2 and Via1 cannot be compacted");
    if (p == Piece::Metal2 && q == Piece::Metal2)
        return {"M2.b", metal2_space_};
    if (p == Piece::Via1 && q == Piece::Via1)
        return {"V1.b", via1_space_};
    if (is_contact(p) && is_contact(q))
        return {"Cnt.b", contact_space_};
    if (pair(Piece::DiffusionContact, Piece::Poly))
        return {"Cnt.f", contact_to_poly_};
    if (p == Piece::Activ && q == Piece::Activ)
        return a.run >= 0 && a.run == b.run ? Spacing{} : Spacing{"Act.b", activ_space_};
    if (pair(Piece::Poly, Piece::Activ))
        return {"Gat.d", poly_to_activ_};
    if (pair(Piece::PolyContact, Piece::Activ))
        return {"Cnt.e", poly_contact_to_activ_};
    return {};
}

Coord Compactor::edge_margin(Piece piece) const {
    switch (piece) {
        case Piece::Metal1: return metal_space_ / 2;
        case Piece::Poly: return poly_space_ / 2;
        case Piece::Activ: return activ_space_ / 2;
        case Piece::Metal2:
        case Piece::Via1:
            if (metal2_space_ == 0)
                throw Error("the rule file has no Mn_b or V1_b, so Metal2 and Via1 cannot be compacted");
            return (piece == Piece::Metal2 ? metal2_space_ : via1_space_) / 2;
        default: return contact_space_ / 2;
    }
}

Coord Compactor::needed_step(const CompactionInput& input, const ColumnShape& a, const ColumnShape& b,
                             std::string* rule) const {
    const Spacing rule_of = spacing(a, b);
    if (rule_of.space <= 0)
        return -1;

    std::vector<std::pair<Band, Band>> facing{{{a.y_lo, a.y_hi}, {b.y_lo, b.y_hi}}};

    // Shapes of one net joined by a wire face each other only where both reach past it on one side.
    // A shape counts as joined when the run of its net in its column reaches the wire.
    if (a.net >= 0 && a.net == b.net && a.piece == b.piece &&
        (a.piece == Piece::Metal1 || a.piece == Piece::Poly || a.piece == Piece::Metal2)) {
        const int left = std::min(a.column, b.column), right = std::max(a.column, b.column);
        const Band a_run = run_of(input, a, b, run_pass_limit_), b_run = run_of(input, b, a, run_pass_limit_);
        // Where several wires join them, the widest decides.
        const Join* widest = nullptr;
        for (const Join& join : input.joins) {
            if (join.piece != a.piece || join.net != a.net || join.first > left || join.last < right)
                continue;
            if (join.y < a_run.lo || join.y > a_run.hi || join.y < b_run.lo || join.y > b_run.hi)
                continue;
            if (!widest || join.half > widest->half)
                widest = &join;
        }
        if (widest) {
            const Coord top = widest->y + widest->half, bottom = widest->y - widest->half;
            facing = {{{top, a.y_hi}, {top, b.y_hi}}, {{a.y_lo, bottom}, {b.y_lo, bottom}}};
        }
    }

    Coord step = -1;
    for (const auto& [upper, lower] : facing) {
        if (upper.empty() || lower.empty())
            continue;
        const Coord dy = vertical_gap(upper, lower);
        if (dy >= rule_of.space)
            continue;
        Coord gap = rule_of.space;
        if (dy > 0) {
            const double across = std::sqrt(static_cast<double>(rule_of.space * rule_of.space - dy * dy));
            gap = snap_up(static_cast<Coord>(std::ceil(across - 1e-9)), grid_);
        }
        step = std::max(step, a.x_hi + gap - b.x_lo);
        if (rule)
            *rule = rule_of.rule;
    }
    return step;
}

void Compactor::validate(const CompactionInput& input) const {
    const int n = input.columns;
    if (n <= 0)
        throw Error("compaction needs at least one column");
    if (!input.least_step.empty() && static_cast<int>(input.least_step.size()) != n - 1)
        throw Error("compaction has " + std::to_string(input.least_step.size()) + " least steps for " +
                    std::to_string(n) + " columns");
    for (const ColumnShape& shape : input.shapes)
        if (shape.column < 0 || shape.column >= n || shape.x_lo > shape.x_hi || shape.y_lo > shape.y_hi)
            throw Error("compaction has a shape on column " + std::to_string(shape.column) + " of " +
                        std::to_string(n) + " or with its edges swapped");
    for (int column : input.pin_columns)
        if (column < 0 || column >= n)
            throw Error("compaction has a pin on column " + std::to_string(column) + " of " + std::to_string(n));
    if (input.site <= 0 || input.track_pitch <= 0)
        throw Error("compaction needs a site and a track pitch");
}

CompactionResult Compactor::solve(const CompactionInput& input) const {
    validate(input);
    using Graph = boost::adjacency_list<boost::vecS, boost::vecS, boost::directedS, boost::no_property,
                                        boost::property<boost::edge_weight_t, Coord>>;
    const int n = input.columns;
    const int left = 0, right = n + 1;

    std::vector<std::vector<Coord>> step(n, std::vector<Coord>(n, -1));
    for (int c = 0; c + 1 < n; ++c)
        step[c][c + 1] = input.least_step.empty() ? 0 : input.least_step[c];
    for (const ColumnShape& a : input.shapes)
        for (const ColumnShape& b : input.shapes)
            if (a.column < b.column)
                step[a.column][b.column] = std::max(step[a.column][b.column], needed_step(input, a, b, nullptr));

    std::vector<Coord> from_left(n, 0), to_right(n, 0);
    for (const ColumnShape& shape : input.shapes) {
        from_left[shape.column] = std::max(from_left[shape.column], edge_margin(shape.piece) - shape.x_lo);
        to_right[shape.column] = std::max(to_right[shape.column], shape.x_hi + edge_margin(shape.piece));
    }
    std::vector<Coord> pinned(n, 0);

    auto longest = [&]() {
        Graph graph(n + 2);
        for (int c = 0; c < n; ++c) {
            boost::add_edge(left, c + 1, -std::max(from_left[c], pinned[c]), graph);
            boost::add_edge(c + 1, right, -to_right[c], graph);
            for (int d = c + 1; d < n; ++d)
                if (step[c][d] >= 0)
                    boost::add_edge(c + 1, d + 1, -step[c][d], graph);
        }
        std::vector<Coord> distance(n + 2, std::numeric_limits<Coord>::max());
        boost::dag_shortest_paths(graph, left,
                                  boost::distance_map(boost::make_iterator_property_map(
                                      distance.begin(), boost::get(boost::vertex_index, graph))));
        CompactionResult result;
        for (int c = 0; c < n; ++c)
            result.x.push_back(-distance[c + 1]);
        result.width = std::max(snap_up(-distance[right], input.site), snap_up(input.least_width, input.site));
        return result;
    };

    CompactionResult result = longest();
    std::vector<int> pins = input.pin_columns;
    std::sort(pins.begin(), pins.end());
    for (int column : pins) {
        const Coord x = result.x[column];
        const Coord reach = x - input.track_tolerance - input.track_offset;
        const Coord track = input.track_offset + snap_up(std::max<Coord>(0, reach), input.track_pitch);
        const Coord wanted = std::max(x, track - input.track_tolerance);
        if (wanted != x) {
            pinned[column] = wanted;
            result = longest();
        }
    }
    return result;
}

std::vector<SpacingViolation> Compactor::violations(const CompactionInput& input, const std::vector<Coord>& x) const {
    validate(input);
    if (static_cast<int>(x.size()) != input.columns)
        throw Error("spacing check has " + std::to_string(x.size()) + " positions for " +
                    std::to_string(input.columns) + " columns");
    std::vector<SpacingViolation> found;
    for (const ColumnShape& a : input.shapes)
        for (const ColumnShape& b : input.shapes) {
            if (a.column >= b.column)
                continue;
            std::string rule;
            const Coord needed = needed_step(input, a, b, &rule);
            const Coord distance = x[b.column] - x[a.column];
            if (needed >= 0 && distance < needed)
                found.push_back({rule, a.column, b.column, distance, needed});
        }
    return found;
}

}  // namespace culvert
