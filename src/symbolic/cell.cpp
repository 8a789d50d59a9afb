#include "symbolic/cell.hpp"

#include <algorithm>
#include <array>
#include <set>

namespace culvert {

namespace {

const char* band_name(int band) { return band == kNmos ? "NMOS" : "PMOS"; }

void set_diffusion_net(DiffusionSite& site, const std::string& net, int column, int band, const std::string& device,
                       const std::string& where) {
    if (site.present && site.net != net)
        throw Error(where + "column " + std::to_string(column) + " of the " + band_name(band) + " band joins net " +
                    site.net + " and net " + net + " (device " + device + "); leave a gap or flip a device");
    site.present = true;
    site.net = net;
}

// Contacts of one strap, centred in the room that both neighbouring gates leave, or on the tracks that
// the .sym gives.
void place_contacts(DiffusionSite& site, int band, int column, const Template& grid, const Tech& tech,
                    const std::string& where) {
    const Coord size = tech.rule("Cnt_a");
    const Coord pitch = size + tech.rule("Cnt_b");
    const Coord enclosure = tech.rule("Cnt_c");

    Coord lo = std::max(site.left_gate ? site.left_lo : site.right_lo, site.right_gate ? site.right_lo : site.left_lo);
    Coord hi = std::min(site.left_gate ? site.left_hi : site.right_hi, site.right_gate ? site.right_hi : site.left_hi);
    if (!site.contact_rows.empty()) {
        for (int row : site.contact_rows) {
            const Coord y = grid.row_y(row);
            const bool outside_band = band == kNmos ? y + size / 2 > grid.nmos_contact_top
                                                    : y - size / 2 < grid.pmos_contact_bottom;
            if (y - size / 2 - enclosure < lo || y + size / 2 + enclosure > hi || outside_band)
                throw Error(where + "column " + std::to_string(column) + " of the " + band_name(band) +
                            " band has a finger of " + format_um(hi - lo) + " um, which cannot hold a contact on track " +
                            std::to_string(row) + " (it needs at least " +
                            format_um(least_finger_for_contact(grid, tech, band, row)) + " um)");
            site.contacts.push_back(y);
        }
        return;
    }
    lo += enclosure;
    hi -= enclosure;
    if (band == kNmos)
        hi = std::min(hi, grid.nmos_contact_top);
    else
        lo = std::max(lo, grid.pmos_contact_bottom);

    const Coord span = hi - lo;
    if (span < size)
        throw Error(where + "no diffusion contact fits in column " + std::to_string(column) + " of the " +
                    band_name(band) + " band (net " + site.net + ")");
    const int count = static_cast<int>((span - size) / pitch) + 1;
    const Coord used = size + (count - 1) * pitch;
    const Coord start = lo + snap_down((span - used) / 2, tech.rule("grid"));
    for (int k = 0; k < count; ++k)
        site.contacts.push_back(start + k * pitch + size / 2);
}

// The strap covers its contacts and every track wire that would come closer than M1.b.
void place_strap(DiffusionSite& site, int band, const Template& grid, const Tech& tech, const std::string& where) {
    const Coord half = tech.rule("Cnt_a") / 2;
    const Coord wire = tech.rule("M1_a") / 2;
    const Coord space = tech.rule("M1_b");
    site.strap_lo = site.contacts.front() - half - tech.rule("M1_c1");
    site.strap_hi = site.contacts.back() + half + tech.rule("M1_c1");

    const bool power = site.net == SymbolicCell::kPower, ground = site.net == SymbolicCell::kGround;
    site.rail_tied = (band == kNmos && ground) || (band == kPmos && power);
    if (site.rail_tied) {
        if (band == kNmos)
            site.strap_lo = 0;
        else
            site.strap_hi = grid.height;
    }

    bool grown = true;
    while (grown) {
        grown = false;
        for (int row = grid.first_signal_row; row <= grid.last_signal_row; ++row) {
            const Coord y = grid.row_y(row);
            if (y - wire < site.strap_hi + space && y + wire > site.strap_lo - space &&
                (y - wire < site.strap_lo || y + wire > site.strap_hi)) {
                site.strap_lo = std::min(site.strap_lo, y - wire);
                site.strap_hi = std::max(site.strap_hi, y + wire);
                grown = true;
            }
        }
    }

    site.row_lo = grid.top_row + 1;
    site.row_hi = -1;
    for (int row = 0; row <= grid.top_row; ++row) {
        const Coord y = grid.row_y(row);
        if (y >= site.strap_lo && y <= site.strap_hi) {
            site.row_lo = std::min(site.row_lo, row);
            site.row_hi = std::max(site.row_hi, row);
        }
    }
    if (site.row_hi < 0)
        throw Error(where + "the strap of net " + site.net + " reaches no track");
}

int band_of(char code) { return code == 'n' ? kNmos : kPmos; }

PinDirection direction_of(char code) {
    switch (code) {
        case 'I': return PinDirection::Input;
        case 'O': return PinDirection::Output;
        default: return PinDirection::Inout;
    }
}

// Device values that the generator cannot draw, cited at the schematic's line.
void check_device(const Subckt& schematic, const Device& device, const Tech& tech) {
    const std::string where = schematic.where(device.line);
    if (!device.is_nmos() && !device.is_pmos())
        throw Error(where + "device " + device.name + " has model " + device.model +
                    "; only sg13_lv_nmos and sg13_lv_pmos are drawn");
    if (device.m != 1)
        throw Error(where + "device " + device.name + " has m=" + std::to_string(device.m) +
                    "; each device is drawn once, so give its fingers as ng");
    const char* body = device.is_nmos() ? SymbolicCell::kGround : SymbolicCell::kPower;
    if (device.bulk != body)
        throw Error(where + "device " + device.name + " has its bulk on " + device.bulk + "; the template ties every " +
                    (device.is_nmos() ? "NMOS body to VSS" : "PMOS body to VDD") + " through the taps");
    if (device.w % device.ng != 0 || device.finger_width() % tech.rule("grid") != 0)
        throw Error(where + "device " + device.name + " has w=" + format_um(device.w) + " um over ng=" +
                    std::to_string(device.ng) + ", a finger width off the " + format_um(tech.rule("grid")) +
                    " um grid");
}

}  // namespace

Coord least_finger_for_contact(const Template& grid, const Tech& tech, int band, int row) {
    const Coord reach = tech.rule("Cnt_a") / 2 + tech.rule("Cnt_c");
    if (band == kNmos)
        return grid.row_y(row) + reach - grid.nmos_bottom;
    return grid.pmos_top - (grid.row_y(row) - reach);
}

SymbolicCell build_symbolic(const Subckt& schematic, const SymCell& placement, const Template& grid,
                            const Tech& tech) {
    SymbolicCell cell;
    cell.name = placement.name;
    cell.kind = placement.kind;
    cell.least_sites = placement.sites;
    for (int track : placement.metal2) {
        if (track < grid.first_signal_row || track > grid.last_signal_row)
            throw Error(placement.where(placement.metal2_line) + "Metal2 track " + std::to_string(track) +
                        " is not a signal track");
        cell.metal2_tracks.push_back(track);
    }
    cell.grid = grid;
    const std::string at_cell = placement.where(placement.line);
    if (schematic.name != placement.name)
        throw Error(at_cell + "the symbolic cell " + placement.name + " is read with the schematic of " +
                    schematic.name);

    // PORTS
    for (const std::string& port : schematic.ports) {
        auto found = schematic.directions.find(port);
        if (found == schematic.directions.end())
            throw Error(schematic.where(schematic.line) + "port " + port + " of " + schematic.name +
                        " has no direction in *.PININFO");
        Pin pin;
        pin.name = port;
        pin.direction = direction_of(found->second);
        if (port == SymbolicCell::kPower)
            pin.use = PinUse::Power;
        else if (port == SymbolicCell::kGround)
            pin.use = PinUse::Ground;
        cell.pins.push_back(pin);
    }
    for (const char* rail : {SymbolicCell::kPower, SymbolicCell::kGround})
        if (std::find(schematic.ports.begin(), schematic.ports.end(), rail) == schematic.ports.end())
            throw Error(schematic.where(schematic.line) + "the schematic of " + schematic.name + " has no port " +
                        rail);
    cell.nets = schematic.nets();

    if (placement.kind != "logic") {
        if (!schematic.devices.empty())
            throw Error(schematic.where(schematic.devices.front().line) + "the " + placement.kind + " cell " +
                        cell.name + " must have no devices");
        if (!placement.devices.empty())
            throw Error(placement.where(placement.devices.front().line) + "the " + placement.kind + " cell " +
                        cell.name + " must have no devices");
        if (placement.sites <= 0)
            throw Error(placement.where(placement.sites_line) + "the " + placement.kind + " cell " + cell.name +
                        " needs a width in sites");
        return cell;
    }

    // DEVICES ON GATE COLUMNS
    for (const Device& device : schematic.devices)
        check_device(schematic, device, tech);
    auto device_of = [&](const SymDevice& placed) -> const Device& {
        for (const Device& device : schematic.devices)
            if (device.name == placed.name)
                return device;
        throw Error(placement.where(placed.line) + "device " + placed.name + " is not in the schematic of " +
                    schematic.name);
    };
    int last_column = 0;
    for (const SymDevice& placed : placement.devices)
        last_column = std::max(last_column, placed.column + 2 * (device_of(placed).ng - 1) + 1);
    cell.columns.resize(last_column + 1);
    for (int c = 0; c <= last_column; ++c)
        cell.columns[c].gate = c % 2 == 1;
    std::vector<std::array<int, 2>> site_lines(last_column + 1, {placement.line, placement.line});

    std::set<std::string> placed_devices;
    for (const SymDevice& placed : placement.devices) {
        const Device& device = device_of(placed);
        const std::string where = placement.where(placed.line);
        const std::string schematic_line = " (" + schematic.place(device.line) + ")";
        const int band = placed.band == 'n' ? kNmos : kPmos;
        if ((band == kNmos && !device.is_nmos()) || (band == kPmos && !device.is_pmos()))
            throw Error(where + "device " + device.name + " (" + device.model + ") is placed in the " +
                        band_name(band) + " band");
        const Coord finger = device.finger_width();
        const Coord room = band == kNmos ? grid.nmos_top - grid.nmos_bottom : grid.pmos_top - grid.pmos_bottom;
        if (finger > room)
            throw Error(where + "device " + device.name + schematic_line + " has fingers of " + format_um(finger) +
                        " um, wider than the " + band_name(band) + " band's " + format_um(room) + " um");
        placed_devices.insert(device.name);

        const Coord lo = band == kNmos ? grid.nmos_bottom : grid.pmos_top - finger;
        const Coord hi = band == kNmos ? grid.nmos_bottom + finger : grid.pmos_top;
        for (int f = 0; f < device.ng; ++f) {
            const int column = placed.column + 2 * f;
            GateSite& gate = cell.columns[column].gates[band];
            if (gate.present)
                throw Error(where + "devices " + gate.device + " and " + device.name + " share gate column " +
                            std::to_string(column));
            // The gate poly reaches past the band's last grid row, so a route that leaves from that row joins it.
            Coord poly_lo = lo - tech.rule("Gat_c"), poly_hi = hi + tech.rule("Gat_c");
            if (band == kNmos)
                poly_hi = std::max(poly_hi, grid.row_y(grid.nmos_rows[1]) + tech.rule("Gat_a") / 2);
            else
                poly_lo = std::min(poly_lo, grid.row_y(grid.pmos_rows[0]) - tech.rule("Gat_a") / 2);
            gate = {true, device.name, device.gate, device.l, poly_lo, poly_hi};

            const bool source_left = (f % 2 == 0) != placed.flip;
            const std::string& left = source_left ? device.source : device.drain;
            const std::string& right = source_left ? device.drain : device.source;
            DiffusionSite& left_site = cell.columns[column - 1].diffusions[band];
            DiffusionSite& right_site = cell.columns[column + 1].diffusions[band];
            set_diffusion_net(left_site, left, column - 1, band, device.name, where);
            set_diffusion_net(right_site, right, column + 1, band, device.name, where);
            site_lines[column - 1][band] = site_lines[column + 1][band] = placed.line;
            left_site.right_gate = true;
            left_site.right_lo = lo;
            left_site.right_hi = hi;
            right_site.left_gate = true;
            right_site.left_lo = lo;
            right_site.left_hi = hi;
        }
    }
    for (const Device& device : schematic.devices)
        if (!placed_devices.count(device.name))
            throw Error(schematic.where(device.line) + "device " + device.name + " of the schematic is not placed in " +
                        placement.source);

    // CONTACT TRACKS
    std::vector<std::array<int, 2>> contact_lines(last_column + 1, {0, 0});
    for (const SymContacts& given : placement.contacts) {
        const std::string where = placement.where(given.line);
        const int band = band_of(given.band);
        if (given.column > last_column || !cell.columns[given.column].diffusions[band].present)
            throw Error(where + "column " + std::to_string(given.column) + " of the " + band_name(band) +
                        " band has no diffusion");
        for (int row : given.tracks)
            if ((band == kNmos && !grid.is_nmos_row(row)) || (band == kPmos && !grid.is_pmos_row(row)))
                throw Error(where + "track " + std::to_string(row) + " is not a track of the " + band_name(band) +
                            " band");
        cell.columns[given.column].diffusions[band].contact_rows = given.tracks;
        contact_lines[given.column][band] = given.line;
    }

    // CONTACTS AND STRAPS
    std::map<std::string, int> uses;
    for (const std::string& port : schematic.ports)
        uses[port] += 2;
    for (const Column& column : cell.columns)
        for (int band : {kNmos, kPmos}) {
            if (column.gates[band].present)
                ++uses[column.gates[band].net];
            if (column.diffusions[band].present)
                ++uses[column.diffusions[band].net];
        }
    for (int c = 0; c <= last_column; ++c)
        for (int band : {kNmos, kPmos}) {
            DiffusionSite& site = cell.columns[c].diffusions[band];
            if (!site.present)
                continue;
            site.contacted = uses[site.net] > 1;
            if (!site.contacted && !site.contact_rows.empty())
                throw Error(placement.where(contact_lines[c][band]) + "column " + std::to_string(c) + " of the " +
                            band_name(band) + " band holds net " + site.net + ", which needs no contact");
            if (site.contacted) {
                const std::string where =
                    placement.where(site.contact_rows.empty() ? site_lines[c][band] : contact_lines[c][band]);
                place_contacts(site, band, c, grid, tech, where);
                place_strap(site, band, grid, tech, where);
            }
        }

    // PINS
    for (const SymPin& pin : placement.pins) {
        const std::string where = placement.where(pin.line);
        if (std::find(schematic.ports.begin(), schematic.ports.end(), pin.net) == schematic.ports.end())
            throw Error(where + "pin " + pin.net + " is not a port of the schematic");
        if (pin.net == SymbolicCell::kPower || pin.net == SymbolicCell::kGround)
            throw Error(where + "the rails need no pin column");
        if (pin.column < 0 || pin.column > last_column)
            throw Error(where + "pin " + pin.net + " is on column " + std::to_string(pin.column) +
                        ", outside the cell's columns 0 to " + std::to_string(last_column));
        for (const auto& [other, column] : cell.pin_columns)
            if (column == pin.column)
                throw Error(where + "pins " + other + " and " + pin.net + " share column " + std::to_string(column));
        cell.pin_columns[pin.net] = pin.column;
    }
    for (const std::string& port : schematic.ports)
        if (port != SymbolicCell::kPower && port != SymbolicCell::kGround && !cell.pin_columns.count(port))
            throw Error(at_cell + "port " + port + " has no pin column");

    // BRIDGES
    // A bridge on track 4 joins NMOS gates, one on track 6 PMOS gates.
    for (const SymBridge& given : placement.bridges) {
        const std::string where = placement.where(given.line);
        const int band = given.track == grid.channel_rows[0] ? kNmos : kPmos;
        if (given.track != grid.channel_rows[0] && given.track != grid.channel_rows[2])
            throw Error(where + "a bridge sits on track " + std::to_string(grid.channel_rows[0]) + " or " +
                        std::to_string(grid.channel_rows[2]) + ", not " + std::to_string(given.track));
        if (given.column < 1 || given.column + 1 > last_column)
            throw Error(where + "a bridge on column " + std::to_string(given.column) + " has no gate column on each side");
        const GateSite& left = cell.columns[given.column - 1].gates[band];
        const GateSite& right = cell.columns[given.column + 1].gates[band];
        if (!left.present || !right.present || left.net != right.net)
            throw Error(where + "the bridge on column " + std::to_string(given.column) + " needs " + band_name(band) +
                        " gates of one net on both sides");
        cell.bridges.push_back({given.column, given.track, left.net});
    }

    // ROUTE HINTS
    const std::vector<std::string> nets = schematic.nets();
    for (const SymRoute& given : placement.routes) {
        const std::string where = placement.where(given.line);
        if (std::find(nets.begin(), nets.end(), given.net) == nets.end())
            throw Error(where + "net " + given.net + " is not in the schematic of " + schematic.name);
        if (given.layer == "metal2") {
            if (std::find(cell.metal2_tracks.begin(), cell.metal2_tracks.end(), given.track) == cell.metal2_tracks.end())
                throw Error(where + "track " + std::to_string(given.track) + " is not on the metal2 line");
        } else if (!grid.is_channel_row(given.track)) {
            throw Error(where + "track " + std::to_string(given.track) + " is not a channel track");
        }
        cell.hints.push_back({given.net, given.layer, given.track, where});
    }
    return cell;
}

}  // namespace culvert
