#pragma once

#include <map>
#include <string>
#include <vector>

#include "geometry/base.hpp"

namespace culvert {

struct Rect {
    Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;

    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    bool empty() const { return x1 <= x0 || y1 <= y0; }
    bool overlaps(const Rect& other) const {
        return x0 < other.x1 && other.x0 < x1 && y0 < other.y1 && other.y0 < y1;
    }
    bool touches(const Rect& other) const {
        return x0 <= other.x1 && other.x0 <= x1 && y0 <= other.y1 && other.y0 <= y1;
    }
    bool operator==(const Rect& other) const {
        return x0 == other.x0 && y0 == other.y0 && x1 == other.x1 && y1 == other.y1;
    }
    bool operator<(const Rect& other) const;
};

// A drawn rectangle on a layer named as in the kit's layer properties ("Metal1.drawing").
struct Shape {
    std::string layer;
    Rect rect;
    std::string net;  // empty for shapes without a net (wells, implants, boundary)
};

struct Label {
    std::string layer;  // "Metal1.text"
    std::string text;
    Coord x = 0, y = 0;
};

enum class PinDirection { Input, Output, Inout };
enum class PinUse { Signal, Power, Ground };

struct Pin {
    std::string name;
    PinDirection direction = PinDirection::Input;
    PinUse use = PinUse::Signal;
};

struct CellLayout {
    std::string name;
    Coord width = 0;
    Coord height = 0;
    std::vector<Shape> shapes;
    std::vector<Label> labels;
    std::vector<Pin> pins;  // in the schematic's port order

    std::vector<Rect> on_layer(const std::string& layer) const;
    std::vector<Rect> on_layer(const std::string& layer, const std::string& net) const;
};

// Merged outlines of one layer, as Boost.Polygon rectangles; touching rectangles are joined.
std::vector<Rect> merged(const std::vector<Rect>& rects);

}  // namespace culvert

namespace culvert {

// Area of each connected piece of a layer, in nm2.
std::vector<Coord> piece_areas(const std::vector<Rect>& rects);

}  // namespace culvert
