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

// One figure of a specification row as signoff sim wrote it, at one place ("typ_1p20V_27C temp=125").
struct SpecValue {
    std::string row;
    std::string where;
    double value = 0;
    std::string unit;
    std::string file;  // the values file it was read from
};

// The rows of a values.csv that signoff sim leaves in its spec folder.
std::vector<SpecValue> read_spec_values(const std::string& path);

struct DatasheetInputs {
    std::string cell;
    std::string cells_folder;
    std::string config_path;
    std::vector<CornerLiberty> corners;  // in the config's order
    std::vector<KitLiberty> kit_files;   // every Liberty the kit ships
    std::vector<SpecRow> specs;          // every row of the configuration
    std::vector<SpecValue> values;       // the figures of those rows that hold a cell
};

std::string datasheet_text(const DatasheetInputs& inputs);

// Delay slope between the table's load points 3 and 5 (the middle one and two past it) at the given
// input slew, in kOhm.
double drive_resistance(const LibertyTable& delay, double slew, const LibertyUnits& units);

// Three significant digits ("0.363", "12.4", "1230").
std::string significant(double value);

}  // namespace culvert
