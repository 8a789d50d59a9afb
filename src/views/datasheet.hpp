#pragma once

#include <string>
#include <vector>

#include "characterize/config.hpp"
#include "views/liberty_read.hpp"

namespace culvert {

// A Liberty file of the kit, known by its name (sg13g2_stdcell_typ_1p20V_25C.lib).
struct KitLiberty {
    std::string path;
    std::string shown;    // the path as pages give it, under $PDK_ROOT
    std::string corner;   // typ_1p20V_25C
    std::string process;  // tt, ss or ff
    double vdd = 0;
    double temp = 0;
};

// shown_folder replaces the folder in the paths that pages print; empty keeps it.
std::vector<KitLiberty> kit_liberty_files(const std::string& folder, const std::string& shown_folder = "");

// Same process and supply, and the nearest temperature within 5 C; null when there is none.
const KitLiberty* kit_liberty_for(const std::vector<KitLiberty>& files, const Corner& corner);

struct CornerLiberty {
    Corner corner;
    std::string path;
    const LibertyGroup* library = nullptr;
    const KitLiberty* kit = nullptr;           // null when the kit has no Liberty at this corner
    const LibertyGroup* kit_library = nullptr;
};

struct DatasheetInputs {
    std::string cell;
    std::string cells_folder;
    std::string config_path;
    std::vector<CornerLiberty> corners;  // in the config's order
    std::vector<KitLiberty> kit_files;   // every Liberty the kit ships
};

std::string datasheet_text(const DatasheetInputs& inputs);

// Delay slope between the table's load points 3 and 5 (the middle one and two past it) at the given
// input slew, in kOhm.
double drive_resistance(const LibertyTable& delay, double slew, const LibertyUnits& units);

// Three significant digits ("0.363", "12.4", "1230").
std::string significant(double value);

}  // namespace culvert
