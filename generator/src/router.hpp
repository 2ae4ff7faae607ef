#pragma once

#include <string>
#include <vector>

namespace pavise {

enum Layer { li1 = 0, met1 = 1 };

struct Node {
    int layer = li1;
    int x = 0;
    int y = 0;
    bool operator==(const Node& other) const { return layer == other.layer && x == other.x && y == other.y; }
    bool operator<(const Node& other) const;
};

// owner codes of nodes, edges and via sites
constexpr int free_site = -1;
constexpr int blocked_site = -2;

// two layers of columns by rows; a net id >= 0 as owner reserves a site for that net
class Grid {
public:
    Grid(int columns, int rows);

    int columns() const { return columns_; }
    int rows() const { return rows_; }
    bool inside(const Node& node) const;

    int node_owner(const Node& node) const;
    void set_node_owner(const Node& node, int owner);

    // edge from node to its right (+x) or upper (+y) neighbour on the same layer
    int right_edge_owner(const Node& node) const;
    void set_right_edge_owner(const Node& node, int owner);
    int up_edge_owner(const Node& node) const;
    void set_up_edge_owner(const Node& node, int owner);

    // via between li1 and met1 at column x, row y
    int via_owner(int x, int y) const;
    void set_via_owner(int x, int y, int owner);

private:
    int index(int layer, int x, int y) const;
    int columns_;
    int rows_;
    std::vector<int> nodes_;
    std::vector<int> right_edges_;
    std::vector<int> up_edges_;
    std::vector<int> vias_;
};

// nodes already joined by a drawn shape; reaching any one reaches all
struct Terminal {
    std::vector<Node> nodes;
};

struct NetRequest {
    int id = 0;
    std::string name;
    std::vector<Terminal> terminals;
};

struct Costs {
    double x_step = 1.0;
    double y_step = 1.0;
    double met1_factor = 1.5;
    double via = 4.0;
    double bend = 0.5;
    double congestion = 6.0;
};

struct Segment {
    Node from;
    Node to;  // same layer and one step away, or same x and y on the other layer (a via)
};

struct RoutedNet {
    int id = 0;
    std::string name;
    bool routed = false;
    std::vector<Segment> segments;
};

struct RouteResult {
    bool complete = false;
    int passes_used = 0;
    std::vector<RoutedNet> nets;          // in request order
    std::vector<std::string> unrouted;    // names, in request order
};

struct RouterOptions {
    Costs costs;
    int passes = 12;
};

RouteResult route(const Grid& grid, const std::vector<NetRequest>& nets, const RouterOptions& options);

}  // namespace pavise
