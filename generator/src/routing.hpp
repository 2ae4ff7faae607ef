#pragma once

#include "layout.hpp"
#include "router.hpp"

namespace pavise {

Grid build_grid(const Cell& cell);
std::vector<NetRequest> build_requests(const Cell& cell, const Grid& grid);

// routes every net, draws the wires and places the pin labels; names unroutable nets
void route_cell(Cell& cell);

}  // namespace pavise
