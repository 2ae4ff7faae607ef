#pragma once

#include <algorithm>
#include <string>
#include <vector>

namespace pavise {

// integer lengths in units of the template grid
using Coord = long long;

struct Rect {
    Coord x1 = 0;
    Coord y1 = 0;
    Coord x2 = 0;
    Coord y2 = 0;

    Coord width() const { return x2 - x1; }
    Coord height() const { return y2 - y1; }
    bool empty() const { return x2 <= x1 || y2 <= y1; }
    bool operator==(const Rect& other) const {
        return x1 == other.x1 && y1 == other.y1 && x2 == other.x2 && y2 == other.y2;
    }
};

inline Rect around(Coord x, Coord y, Coord half_width, Coord half_height) {
    return {x - half_width, y - half_height, x + half_width, y + half_height};
}

inline Rect grown(const Rect& rect, Coord by) {
    return {rect.x1 - by, rect.y1 - by, rect.x2 + by, rect.y2 + by};
}

inline Rect hull(const Rect& a, const Rect& b) {
    return {std::min(a.x1, b.x1), std::min(a.y1, b.y1), std::max(a.x2, b.x2), std::max(a.y2, b.y2)};
}

// square (Chebyshev) gap; magic checks corners with a square, which is the stricter reading
inline Coord gap(const Rect& a, const Rect& b) {
    Coord dx = std::max<Coord>(0, std::max(a.x1 - b.x2, b.x1 - a.x2));
    Coord dy = std::max<Coord>(0, std::max(a.y1 - b.y2, b.y1 - a.y2));
    return std::max(dx, dy);
}

// sharing a stretch of edge or area; a lone corner is not a connection in magic
inline bool joined(const Rect& a, const Rect& b) {
    Coord overlap_x = std::min(a.x2, b.x2) - std::max(a.x1, b.x1);
    Coord overlap_y = std::min(a.y2, b.y2) - std::max(a.y1, b.y1);
    return (overlap_x > 0 && overlap_y >= 0) || (overlap_x >= 0 && overlap_y > 0);
}

inline bool contains(const Rect& outer, const Rect& inner) {
    return outer.x1 <= inner.x1 && outer.y1 <= inner.y1 && inner.x2 <= outer.x2 && inner.y2 <= outer.y2;
}

}  // namespace pavise
