#include "geometry/layout.hpp"

#include <tuple>

#include <boost/polygon/polygon.hpp>

namespace culvert {

namespace gtl = boost::polygon;
using PolygonSet = gtl::polygon_90_set_data<Coord>;
using GtlRect = gtl::rectangle_data<Coord>;

bool Rect::operator<(const Rect& other) const {
    return std::tie(x0, y0, x1, y1) < std::tie(other.x0, other.y0, other.x1, other.y1);
}

std::vector<Rect> CellLayout::on_layer(const std::string& layer) const {
    std::vector<Rect> found;
    for (const Shape& shape : shapes)
        if (shape.layer == layer)
            found.push_back(shape.rect);
    return found;
}

std::vector<Rect> CellLayout::on_layer(const std::string& layer, const std::string& net) const {
    std::vector<Rect> found;
    for (const Shape& shape : shapes)
        if (shape.layer == layer && shape.net == net)
            found.push_back(shape.rect);
    return found;
}

static PolygonSet as_set(const std::vector<Rect>& rects) {
    PolygonSet set;
    for (const Rect& r : rects)
        if (!r.empty())
            set.insert(GtlRect(r.x0, r.y0, r.x1, r.y1));
    return set;
}

std::vector<Rect> merged(const std::vector<Rect>& rects) {
    std::vector<GtlRect> pieces;
    as_set(rects).get_rectangles(pieces);
    std::vector<Rect> result;
    for (const GtlRect& piece : pieces)
        result.push_back({gtl::xl(piece), gtl::yl(piece), gtl::xh(piece), gtl::yh(piece)});
    return result;
}

}  // namespace culvert

namespace culvert {

std::vector<Coord> piece_areas(const std::vector<Rect>& rects) {
    std::vector<gtl::polygon_90_with_holes_data<Coord>> pieces;
    as_set(rects).get(pieces);
    std::vector<Coord> areas;
    for (const auto& piece : pieces)
        areas.push_back(static_cast<Coord>(gtl::area(piece)));
    return areas;
}

}  // namespace culvert
