#pragma once

#include <map>
#include <vector>

#include "layout.hpp"
#include "router.hpp"

namespace pavise {

// wanted: for each signal net given a landing before routing, its candidate li1 nodes in order; landings:
// the node each took, kept free from above for the block's router
Grid build_grid(const Cell& cell, const std::map<int, std::vector<Node>>& wanted, std::map<int, Node>& landings);
std::vector<NetRequest> build_requests(const Cell& cell, const Grid& grid);

// routes every net, draws the wires and places the pin labels; names unroutable nets
void route_cell(Cell& cell);

}  // namespace pavise
