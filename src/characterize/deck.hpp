#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "characterize/config.hpp"
#include "characterize/model.hpp"

namespace culvert {

// What every deck of one cell at one corner shares.
// Times that an arc deck's point runs again with four times the settle time when its output has not settled.
constexpr int kSettleRetries = 3;

struct DeckSetup {
    std::string pdk_root;              // holds ihp-sg13g2
    std::string netlist;               // build/extracted/NAME.spice, as an absolute path
    std::string cell;
    std::vector<std::string> ports;    // the subckt's port order
    Corner corner;
};

// One combinational arc in one side state, run at the listed grid points. The related pin rises,
// then falls, and the output follows in the arc's sense.
struct ArcDeck {
    std::string pin;
    std::string output;
    bool positive = true;
    std::map<std::string, bool> side;  // every other input
    std::vector<std::pair<int, int>> points;  // slew and load index
    TableGrid grid;
    std::string title;  // for the deck's first line
};

// One three-state output in one side state. The related pin moves the driver from off to on
// (enable) or from on to off (disable) once, and level is the output's level while driven.
struct ThreeStateDeck {
    std::string pin;
    std::string output;
    bool enable_rising = false;  // the pin's rising edge turns the driver on
    bool level = true;
    std::map<std::string, bool> side;
    std::vector<std::pair<int, int>> points;
    TableGrid grid;
    std::string title;
};

// The ngspice deck and the .spiceinit that loads the kit's PSP models beside it.
std::string arc_deck_text(const DeckSetup& setup, const ArcDeck& arc);
std::string enable_deck_text(const DeckSetup& setup, const ThreeStateDeck& arc);
std::string disable_deck_text(const DeckSetup& setup, const ThreeStateDeck& arc);
std::string output_capacitance_deck_text(const DeckSetup& setup, const std::string& output,
                                         const std::vector<std::map<std::string, bool>>& off_states);
std::string leakage_deck_text(const DeckSetup& setup, const std::vector<std::map<std::string, bool>>& states);
std::string spiceinit_text(const std::string& pdk_root);

// The model library section of a process corner ("mos_tt").
std::string mos_section(const std::string& process);

// Names that the decks give each port's net and source.
std::string net_name(const std::string& port);
std::string source_name(const std::string& port);

}  // namespace culvert
