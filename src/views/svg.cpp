#include "views/svg.hpp"

#include <algorithm>
#include <set>
#include <sstream>

namespace culvert {

namespace {

struct Style {
    const char* layer;
    const char* colour;
    const char* opacity;
};

// Drawn bottom to top.
const Style kStyles[] = {
    {"NWell", "#c8d86a", "0.35"},
    {"pSD", "#e8a0a0", "0.30"},
    {"Activ", "#3c9a3c", "0.55"},
    {"GatPoly", "#d03030", "0.65"},
    {"Cont", "#202020", "0.90"},
    {"Metal1", "#3a68d0", "0.45"},
    {"Via1", "#7a2ab8", "0.85"},
    {"Metal2", "#d89a30", "0.40"},
};

constexpr Coord kMargin = 200;  // nm around the drawing

// The scale is 100 px per um, so one nm is exactly a tenth of a pixel and every
// coordinate is written with at most one decimal.
std::string px(Coord nanometres) {
    const bool negative = nanometres < 0;
    const Coord magnitude = negative ? -nanometres : nanometres;
    std::string text = std::to_string(magnitude / 10);
    if (magnitude % 10 != 0)
        text += "." + std::to_string(magnitude % 10);
    return negative ? "-" + text : text;
}

std::string escaped(const std::string& text) {
    std::string result;
    for (char c : text) {
        switch (c) {
        case '&': result += "&amp;"; break;
        case '<': result += "&lt;"; break;
        case '>': result += "&gt;"; break;
        case '"': result += "&quot;"; break;
        default: result += c;
        }
    }
    return result;
}

}  // namespace

std::string svg_text(const CellLayout& cell) {
    // EXTENT
    Rect extent{0, 0, cell.width, cell.height};
    for (const Shape& shape : cell.shapes) {
        extent.x0 = std::min(extent.x0, shape.rect.x0);
        extent.y0 = std::min(extent.y0, shape.rect.y0);
        extent.x1 = std::max(extent.x1, shape.rect.x1);
        extent.y1 = std::max(extent.y1, shape.rect.y1);
    }
    extent = {extent.x0 - kMargin, extent.y0 - kMargin, extent.x1 + kMargin, extent.y1 + kMargin};

    // The picture is drawn with y up, so every y is measured down from the top of the extent.
    auto x_of = [&](Coord x) { return px(x - extent.x0); };
    auto y_of = [&](Coord y) { return px(extent.y1 - y); };
    auto rect = [&](const Rect& r) {
        return "x=\"" + x_of(r.x0) + "\" y=\"" + y_of(r.y1) + "\" width=\"" + px(r.width()) +
               "\" height=\"" + px(r.height()) + "\"";
    };

    std::ostringstream out;
    out << "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"" << px(extent.width()) << "\" height=\""
        << px(extent.height()) << "\" viewBox=\"0 0 " << px(extent.width()) << " " << px(extent.height())
        << "\">\n"
        << "  <title>" << escaped(cell.name) << "</title>\n"
        << "  <rect width=\"100%\" height=\"100%\" fill=\"#ffffff\"/>\n";

    // LAYERS
    for (const Style& style : kStyles) {
        const std::string layer = std::string(style.layer) + ".drawing";
        const std::vector<Rect> rects = cell.on_layer(layer);
        if (rects.empty())
            continue;
        out << "  <g id=\"" << style.layer << "\" fill=\"" << style.colour << "\" fill-opacity=\""
            << style.opacity << "\">\n";
        for (const Rect& r : rects)
            if (!r.empty())
                out << "    <rect " << rect(r) << "/>\n";
        out << "  </g>\n";
    }

    // OUTLINE
    out << "  <rect " << rect({0, 0, cell.width, cell.height})
        << " fill=\"none\" stroke=\"#000000\" stroke-width=\"1\" stroke-dasharray=\"6 4\"/>\n";

    // PIN LABELS
    std::set<std::string> pin_names;
    for (const Pin& pin : cell.pins)
        pin_names.insert(pin.name);
    out << "  <g font-family=\"sans-serif\" font-size=\"14\" text-anchor=\"middle\" "
           "dominant-baseline=\"middle\" fill=\"#000000\">\n";
    for (const Label& label : cell.labels)
        if (pin_names.count(label.text))
            out << "    <text x=\"" << x_of(label.x) << "\" y=\"" << y_of(label.y) << "\">"
                << escaped(label.text) << "</text>\n";
    out << "  </g>\n"
        << "</svg>\n";
    return out.str();
}

}  // namespace culvert
