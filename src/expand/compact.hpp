#pragma once

#include <string>
#include <vector>

#include "geometry/base.hpp"
#include "tech/tech.hpp"

namespace culvert {

enum class Piece { Metal1, Poly, PolyContact, DiffusionContact, Activ, Metal2, Via1 };

// A shape of one column, with x relative to the column's centre and y absolute.
struct ColumnShape {
    Piece piece = Piece::Metal1;
    int column = 0;
    int net = -1;
    Coord x_lo = 0, x_hi = 0;
    Coord y_lo = 0, y_hi = 0;
    int run = -1;  // Activ: shapes of one unbroken diffusion run never need spacing
};

// A horizontal wire that joins the shapes of one net from column first to column last at height y.
struct Join {
    Piece piece = Piece::Metal1;
    int net = -1;
    int first = 0, last = 0;
    Coord y = 0;
    Coord half = 0;
};

struct CompactionInput {
    std::string cell;  // for messages
    int columns = 0;
    std::vector<ColumnShape> shapes;
    std::vector<Join> joins;
    std::vector<Coord> least_step;  // least distance from column c to c + 1
    std::vector<int> pin_columns;   // pushed right onto Metal2 tracks
    Coord least_width = 0;
    Coord site = 480;
    Coord track_pitch = 480;
    Coord track_offset = 240;
    Coord track_tolerance = 0;  // how far a pin column may sit from the track that its pad holds
};

struct Spacing {
    std::string rule;
    Coord space = 0;
};

struct CompactionResult {
    std::vector<Coord> x;  // column centres
    Coord width = 0;
};

struct SpacingViolation {
    std::string rule;
    int left_column = 0, right_column = 0;
    Coord distance = 0, needed = 0;
};

class Compactor {
public:
    // A run absorbs at least one more shape on every pass that grows it, so no run of a real
    // column needs more passes than the column has shapes.
    static constexpr int kRunPassLimit = 200;

    explicit Compactor(const Tech& tech, int run_pass_limit = kRunPassLimit);

    // Longest path over the column constraint graph, then pin columns pushed onto tracks.
    CompactionResult solve(const CompactionInput& input) const;

    // Every pair of shapes that stands closer than its rule at these column positions.
    std::vector<SpacingViolation> violations(const CompactionInput& input, const std::vector<Coord>& x) const;

    // The rule between two pieces, or an empty rule where they never interact.
    Spacing spacing(const ColumnShape& a, const ColumnShape& b) const;
    Coord edge_margin(Piece piece) const;

private:
    void validate(const CompactionInput& input) const;

    // Least distance from the centre of a's column to that of b's, or a negative number for none.
    Coord needed_step(const CompactionInput& input, const ColumnShape& a, const ColumnShape& b,
                      std::string* rule) const;

    int run_pass_limit_;
    Coord grid_ = 5;
    Coord metal_space_, poly_space_, contact_space_, contact_to_poly_, activ_space_, poly_to_activ_,
        poly_contact_to_activ_;
    Coord metal2_space_ = 0, via1_space_ = 0;  // 0 where the rule file has none
};

}  // namespace culvert
