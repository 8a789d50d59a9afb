#pragma once

#include <string>
#include <vector>

#include "geometry/base.hpp"
#include "tech/tech.hpp"

namespace culvert {

// The 12-track row template. Every value is in nm from the cell's lower edge.
struct Template {
    Coord height = 5040;
    Coord site_width = 480;
    Coord track_pitch = 420;
    int top_row = 12;  // rows 0 and 12 are the rails
    Coord rail_width = 440;

    int first_signal_row = 2;
    int last_signal_row = 10;
    int nmos_rows[2] = {2, 3};
    int channel_rows[3] = {4, 5, 6};
    int pmos_rows[4] = {7, 8, 9, 10};

    Coord nmos_bottom = 480;
    Coord nmos_top = 1460;
    Coord pmos_bottom = 2740;
    Coord pmos_top = 4560;

    // Diffusion contacts stay inside these so that a strap keeps M1.b from wires on tracks 4 and 6.
    Coord nmos_contact_top = 1370;
    Coord pmos_contact_bottom = 2830;

    Coord nwell_bottom = 2100;
    Coord nwell_top = 5430;  // 0.39 um past the top edge, so flipped rows merge their wells
    Coord psd_bottom = 2400;
    Coord psd_top = 4860;

    // Tap strips straddle the rails.
    Coord ptap_bottom = -150;
    Coord ptap_top = 150;
    Coord ptap_psd_bottom = -180;
    Coord ptap_psd_top = 180;
    Coord ntap_bottom = 4890;
    Coord ntap_top = 5190;
    Coord tap_inset = 240;
    Coord tap_contact_offset = 160;  // left edge of a strip contact, plus a whole number of sites

    Coord metal2_pitch = 480;
    Coord metal2_offset = 240;  // pin columns sit on x = 0.24 + 0.48 k

    Coord row_y(int row) const { return track_pitch * row; }
    bool is_channel_row(int row) const { return row >= channel_rows[0] && row <= channel_rows[2]; }
    bool is_nmos_row(int row) const { return row >= nmos_rows[0] && row <= nmos_rows[1]; }
    bool is_pmos_row(int row) const { return row >= pmos_rows[0] && row <= pmos_rows[3]; }

    static const std::vector<std::string>& required_rules();

    // The vertical stack, rule by rule. Each entry that fails names its rule.
    struct Requirement {
        std::string rule;
        std::string what;
        Coord measured;
        Coord needed;
        bool met() const { return measured >= needed; }
    };
    std::vector<Requirement> stack(const Tech& tech) const;
    std::vector<std::string> stack_violations(const Tech& tech) const;
    void require_stack(const Tech& tech) const;  // throws an Error listing every violation
};

}  // namespace culvert
