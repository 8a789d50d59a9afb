#pragma once

#include <map>
#include <string>
#include <vector>

#include "geometry/base.hpp"

namespace culvert {

struct GdsLayer {
    int number = 0;
    int datatype = 0;
};

// Rule values from the kit's DRC rule file (sg13g2_tech_default.json) and GDS layer
// numbers from its KLayout layer properties (sg13g2.lyp).
class Tech {
public:
    static Tech load(const std::string& rules_path, const std::string& layers_path);
    static Tech parse(const std::string& rules_text, const std::string& layers_text,
                      const std::string& rules_name, const std::string& layers_name);

    // A rule in nanometres ("M1_b" gives 180). An absent rule throws an Error that names it.
    Coord rule(const std::string& name) const;
    // A dimensionless or area rule as written ("M1_d" gives 0.09).
    double value(const std::string& name) const;
    bool has_rule(const std::string& name) const;
    // Throws an Error naming the first rule of the list that is absent.
    void require(const std::vector<std::string>& names) const;

    GdsLayer layer(const std::string& name) const;  // "Metal1.drawing"

    const std::string& rules_source() const { return rules_source_; }

private:
    std::map<std::string, double> rules_;
    std::map<std::string, GdsLayer> layers_;
    std::string rules_source_;
    std::string layers_source_;
};

}  // namespace culvert
