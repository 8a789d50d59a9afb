#pragma once

#include <cstdint>
#include <string>
#include <utility>
#include <vector>

#include "symbolic/cell.hpp"

namespace culvert {

enum class Layer : std::uint8_t { Poly = 0, Cont = 1, Metal1 = 2, Pad = 3, Metal2 = 4, Via1 = 5 };
constexpr int kLayerCount = 6;
constexpr int kNoNet = -1;
constexpr int kBlocked = -2;  // a conflict that no rip-up can clear

struct Node {
    int column = 0;
    int row = 0;
    Layer layer = Layer::Metal1;
};

struct Interval {
    Coord lo = 0, hi = 0;
};

// A fixed group of nodes that a net must reach: a strap, a gate, the rail, or a pin column.
struct Terminal {
    std::vector<int> nodes;
    bool pick_one = false;  // a pin: any one pad of the column will do
    std::string what;
};

// The routing grid of one cell: columns by template rows by layers, with an owner per node.
class Grid {
public:
    Grid(const SymbolicCell& cell, const Tech& tech);

    int columns() const { return columns_; }
    int rows() const { return rows_; }
    int size() const { return columns_ * rows_ * kLayerCount; }
    int index(int column, int row, Layer layer) const;
    Node node(int index) const;
    bool inside(int column, int row) const { return column >= 0 && column < columns_ && row >= 0 && row < rows_; }

    bool exists(int index) const { return exists_[index]; }
    int owner(int index) const { return owner_[index]; }
    bool fixed(int index) const { return fixed_[index]; }
    // A fixed node drawn by the symbolic cell itself (rails, gates, straps), not from the grid. Bridges
    // are fixed but drawn as routed nodes.
    bool from_cell(int index) const { return fixed_[index] && !preset_[index]; }
    bool bridge(int index) const { return preset_[index]; }
    void claim(int index, int net);
    void release(int index);
    void release_routed(int net);

    int net_count() const { return static_cast<int>(nets_.size()); }
    const std::string& net_name(int net) const { return nets_.at(net); }
    int net_id(const std::string& name) const;
    const std::vector<Terminal>& terminals(int net) const { return terminals_.at(net); }

    // The one test of whether a node is free for a net, used by the search and by check().
    // It returns the nets whose shapes would break a rule, kBlocked for a fixed reason.
    std::vector<int> conflicts(int index, int net) const;
    bool free(int index, int net) const { return conflicts(index, net).empty(); }

    std::vector<std::pair<int, int>> edges() const;
    int cost(int from, int to) const;
    // The extra price of an edge for one net that keeps off its route hint.
    int hint_cost(int from, int to, int net) const;

    // A Metal1 jog in a diffusion column that no contact widens makes the compactor open it.
    static constexpr int kWidthPrice = 40;
    static constexpr int kOffTrackPrice = 30;
    // Metal2 in a cell is an obstruction to the block router, so a Via1 and each Metal2 step cost more than Metal1.
    static constexpr int kViaPrice = 60;  // each of the two edges of a Via1 node
    static constexpr int kMetal2StepPrice = 14;

    // The route hints that the routed grid does not keep, one message each.
    std::vector<std::string> hint_problems() const;

    // A Via1 node joins the Metal1 and Metal2 nodes of its place.
    bool via(int column, int row) const;

    // Vertical extent of a node's shape on its own layer, as owned now or as it would be for net.
    Interval extent(int index, int net) const;

    // Every owned node passes the predicate, and every net is in one piece that holds its terminals.
    std::vector<std::string> check() const;

    const SymbolicCell& cell() const { return *cell_; }

private:
    void fix(int index, int net, Interval extent);
    void build_terminals();

    const SymbolicCell* cell_;
    int columns_ = 0;
    int rows_ = 0;
    Coord wire_half_ = 80, contact_pad_half_ = 130, pin_pad_half_ = 145, poly_half_ = 65, poly_pad_half_ = 150;
    Coord metal_space_ = 180, poly_space_ = 180;
    Coord metal2_half_ = 100, metal2_space_ = 210;
    std::vector<std::string> nets_;
    std::vector<bool> exists_;
    std::vector<int> owner_;
    std::vector<bool> fixed_;
    std::vector<bool> preset_;
    std::vector<bool> tight_;  // per column: diffusion with no contact in either band
    struct Hint {
        int net;
        Layer layer;
        int row;
        std::string where;
    };
    std::vector<Hint> hints_;
    std::vector<Interval> fixed_extent_;
    std::vector<std::vector<Terminal>> terminals_;
    std::vector<int> pin_net_of_column_;
    int ground_ = kNoNet, power_ = kNoNet;
};

}  // namespace culvert
