#include "router.hpp"

#include <algorithm>
#include <cstdlib>
#include <functional>
#include <limits>
#include <queue>
#include <stdexcept>
#include <tuple>

namespace pavise {

bool Node::operator<(const Node& other) const
{
    return std::tie(layer, x, y) < std::tie(other.layer, other.x, other.y);
}

// grid

Grid::Grid(int columns, int rows) : columns_(columns), rows_(rows)
{
    if (columns < 1 || rows < 1)
        throw std::invalid_argument("grid needs at least one column and one row");
    const std::size_t plane = static_cast<std::size_t>(columns) * rows;
    nodes_.assign(2 * plane, free_site);
    right_edges_.assign(2 * plane, free_site);
    up_edges_.assign(2 * plane, free_site);
    vias_.assign(plane, free_site);
}

bool Grid::inside(const Node& node) const
{
    return (node.layer == li1 || node.layer == met1) && node.x >= 0 && node.x < columns_ && node.y >= 0 &&
           node.y < rows_;
}

int Grid::index(int layer, int x, int y) const { return (layer * rows_ + y) * columns_ + x; }

static void check_owner(int owner)
{
    if (owner < blocked_site)
        throw std::invalid_argument("owner must be free_site, blocked_site or a net id");
}

int Grid::node_owner(const Node& node) const
{
    return inside(node) ? nodes_[index(node.layer, node.x, node.y)] : blocked_site;
}

void Grid::set_node_owner(const Node& node, int owner)
{
    check_owner(owner);
    if (!inside(node))
        throw std::out_of_range("node outside the grid");
    nodes_[index(node.layer, node.x, node.y)] = owner;
}

int Grid::right_edge_owner(const Node& node) const
{
    if (!inside(node) || node.x + 1 >= columns_)
        return blocked_site;
    return right_edges_[index(node.layer, node.x, node.y)];
}

void Grid::set_right_edge_owner(const Node& node, int owner)
{
    check_owner(owner);
    if (!inside(node) || node.x + 1 >= columns_)
        throw std::out_of_range("right edge outside the grid");
    right_edges_[index(node.layer, node.x, node.y)] = owner;
}

int Grid::up_edge_owner(const Node& node) const
{
    if (!inside(node) || node.y + 1 >= rows_)
        return blocked_site;
    return up_edges_[index(node.layer, node.x, node.y)];
}

void Grid::set_up_edge_owner(const Node& node, int owner)
{
    check_owner(owner);
    if (!inside(node) || node.y + 1 >= rows_)
        throw std::out_of_range("upper edge outside the grid");
    up_edges_[index(node.layer, node.x, node.y)] = owner;
}

int Grid::via_owner(int x, int y) const
{
    if (!inside(Node{li1, x, y}))
        return blocked_site;
    return vias_[y * columns_ + x];
}

void Grid::set_via_owner(int x, int y, int owner)
{
    check_owner(owner);
    if (!inside(Node{li1, x, y}))
        throw std::out_of_range("via site outside the grid");
    vias_[y * columns_ + x] = owner;
}

// router

namespace {

// a search state is a node index times three plus the axis of the last step;
// no_axis marks a wave source (no parent) or a node entered by a via
enum Axis { along_x = 0, along_y = 1, no_axis = 2 };

struct Route {
    bool routed = false;
    std::vector<Segment> segments;
    std::vector<int> nodes;
    std::vector<int> vias;  // x + y * columns
};

struct Entry {
    double estimate;
    long order;
    int state;
    double cost;
    bool operator>(const Entry& other) const
    {
        return std::tie(estimate, order) > std::tie(other.estimate, other.order);
    }
};

class Router {
public:
    Router(const Grid& grid, const std::vector<NetRequest>& nets, const RouterOptions& options);
    RouteResult run();

private:
    int node_index(const Node& node) const { return (node.layer * rows_ + node.y) * columns_ + node.x; }
    Node node_at(int index) const { return Node{index / plane_, index % columns_, index % plane_ / columns_}; }
    bool usable(int owner, int net) const { return owner == free_site || owner == nets_[net].id; }
    bool step_open(int net, const Node& from, const Node& to) const;
    double entry_cost(int net, bool relaxed, int index, const std::vector<char>& in_tree) const;
    bool via_in_chain(int state, int x, int y) const;
    bool wave(int net, bool relaxed, const std::vector<char>& in_tree, const std::vector<char>& tree_via,
              const std::vector<int>& target, std::vector<int>& path);
    bool search(int net, bool relaxed, Route& route);
    std::vector<int> contest(const Route& route);
    void commit(int net, Route route);
    void rip_up(int net);

    const Grid& grid_;
    const std::vector<NetRequest>& nets_;
    Costs costs_;
    int passes_;
    int columns_;
    int rows_;
    int plane_;
    int count_;
    double crossing_;
    std::vector<int> reserved_;
    std::vector<int> occupant_;
    std::vector<int> via_user_;
    std::vector<double> history_;
    std::vector<Route> routes_;
    std::vector<double> best_;
    std::vector<int> parent_;
};

Router::Router(const Grid& grid, const std::vector<NetRequest>& nets, const RouterOptions& options)
    : grid_(grid), nets_(nets), costs_(options.costs), passes_(options.passes), columns_(grid.columns()),
      rows_(grid.rows()), plane_(columns_ * rows_), count_(2 * plane_), reserved_(count_),
      occupant_(count_, -1), via_user_(plane_, -1), history_(count_, 0.0), routes_(nets.size())
{
    const Costs& c = costs_;
    if (c.x_step < 0 || c.y_step < 0 || c.met1_factor < 0 || c.via < 0 || c.bend < 0 || c.congestion < 0)
        throw std::invalid_argument("router costs must not be negative");

    for (int i = 0; i < count_; ++i)
        reserved_[i] = grid.node_owner(node_at(i));

    // terminals are drawn shapes, so their nodes belong to their net alone
    for (const NetRequest& net : nets) {
        const std::string prefix = "net " + net.name + ": ";
        if (net.id < 0)
            throw std::invalid_argument(prefix + "id must not be negative");
        for (const Terminal& terminal : net.terminals) {
            if (terminal.nodes.empty())
                throw std::invalid_argument(prefix + "terminal without nodes");
            for (const Node& node : terminal.nodes) {
                if (!grid.inside(node))
                    throw std::invalid_argument(prefix + "terminal node outside the grid");
                int& owner = reserved_[node_index(node)];
                if (owner == blocked_site)
                    throw std::invalid_argument(prefix + "terminal node on a blocked site");
                if (owner >= 0 && owner != net.id)
                    throw std::invalid_argument(prefix + "terminal node on a site of net " + std::to_string(owner));
                owner = net.id;
            }
        }
    }

    // one crossing must outweigh any path that crosses nothing
    const double step = std::max(c.x_step, c.y_step) * std::max(1.0, c.met1_factor);
    crossing_ = (step + c.via + c.bend + 1.0) * count_;
}

bool Router::step_open(int net, const Node& from, const Node& to) const
{
    if (to.x > from.x)
        return usable(grid_.right_edge_owner(from), net);
    if (to.x < from.x)
        return usable(grid_.right_edge_owner(to), net);
    if (to.y > from.y)
        return usable(grid_.up_edge_owner(from), net);
    return usable(grid_.up_edge_owner(to), net);
}

// negative when the node is closed to this net
double Router::entry_cost(int net, bool relaxed, int index, const std::vector<char>& in_tree) const
{
    if (in_tree[index] || !usable(reserved_[index], net))
        return -1.0;
    if (occupant_[index] < 0)
        return history_[index];
    return relaxed ? history_[index] + crossing_ : -1.0;
}

bool Router::via_in_chain(int state, int x, int y) const
{
    for (int s = state; parent_[s] >= 0; s = parent_[s]) {
        if (s % 3 != no_axis)
            continue;
        const Node node = node_at(s / 3);
        if (node.x == x && node.y == y)
            return true;
    }
    return false;
}

bool Router::wave(int net, bool relaxed, const std::vector<char>& in_tree, const std::vector<char>& tree_via,
                  const std::vector<int>& target, std::vector<int>& path)
{
    std::vector<Node> goals;
    for (int i = 0; i < count_; ++i)
        if (target[i] >= 0)
            goals.push_back(node_at(i));

    const double low = std::min(1.0, costs_.met1_factor);
    auto estimate = [&](const Node& node) {
        double nearest = std::numeric_limits<double>::infinity();
        for (const Node& goal : goals) {
            double value = std::abs(goal.x - node.x) * costs_.x_step * low + std::abs(goal.y - node.y) * costs_.y_step * low;
            if (goal.layer != node.layer)
                value += costs_.via;
            nearest = std::min(nearest, value);
        }
        return nearest;
    };

    best_.assign(3 * count_, std::numeric_limits<double>::infinity());
    parent_.assign(3 * count_, -1);
    std::priority_queue<Entry, std::vector<Entry>, std::greater<Entry>> open;
    long order = 0;
    auto push = [&](int state, int from, double cost) {
        if (cost >= best_[state])
            return;
        best_[state] = cost;
        parent_[state] = from;
        open.push(Entry{cost + estimate(node_at(state / 3)), order++, state, cost});
    };

    for (int i = 0; i < count_; ++i)
        if (in_tree[i])
            push(3 * i + no_axis, -1, 0.0);

    static const int dx[4] = {1, -1, 0, 0};
    static const int dy[4] = {0, 0, 1, -1};
    while (!open.empty()) {
        const Entry entry = open.top();
        open.pop();
        if (entry.cost > best_[entry.state])
            continue;
        const int index = entry.state / 3;
        const int axis = entry.state % 3;
        if (target[index] >= 0) {
            for (int s = entry.state; s >= 0; s = parent_[s])
                path.push_back(s / 3);
            std::reverse(path.begin(), path.end());
            return true;
        }
        const Node here = node_at(index);

        // steps on this layer
        for (int d = 0; d < 4; ++d) {
            const Node next{here.layer, here.x + dx[d], here.y + dy[d]};
            if (!grid_.inside(next) || !step_open(net, here, next))
                continue;
            const double extra = entry_cost(net, relaxed, node_index(next), in_tree);
            if (extra < 0)
                continue;
            const int step_axis = dx[d] != 0 ? along_x : along_y;
            double cost = (dx[d] != 0 ? costs_.x_step : costs_.y_step) * (here.layer == met1 ? costs_.met1_factor : 1.0);
            if (axis != no_axis && axis != step_axis)
                cost += costs_.bend;
            push(3 * node_index(next) + step_axis, entry.state, entry.cost + cost + extra);
        }

        // via, never two in a row
        if (axis == no_axis && parent_[entry.state] >= 0)
            continue;
        if (!usable(grid_.via_owner(here.x, here.y), net))
            continue;
        const Node other{1 - here.layer, here.x, here.y};
        double extra = entry_cost(net, relaxed, node_index(other), in_tree);
        if (extra < 0)
            continue;

        // ct.2: no via directly above or below another via, whatever its net
        bool legal = true;
        for (int side : {-1, 1}) {
            const int y = here.y + side;
            if (y < 0 || y >= rows_)
                continue;
            const int site = y * columns_ + here.x;
            if (tree_via[site] || via_in_chain(entry.state, here.x, y) || (via_user_[site] >= 0 && !relaxed))
                legal = false;
            else if (via_user_[site] >= 0)
                extra += crossing_;
        }
        if (legal)
            push(3 * node_index(other) + no_axis, entry.state, entry.cost + costs_.via + extra);
    }
    return false;
}

bool Router::search(int net, bool relaxed, Route& route)
{
    const std::vector<Terminal>& terminals = nets_[net].terminals;
    std::vector<char> in_tree(count_, 0);
    std::vector<char> tree_via(plane_, 0);
    std::vector<char> joined(terminals.size(), 0);

    // a terminal touching the tree joins it, and may bring others along
    auto absorb = [&](std::size_t first) {
        joined[first] = 1;
        for (const Node& node : terminals[first].nodes)
            in_tree[node_index(node)] = 1;
        for (bool grew = true; grew;) {
            grew = false;
            for (std::size_t t = 0; t < terminals.size(); ++t) {
                if (joined[t])
                    continue;
                const auto& nodes = terminals[t].nodes;
                if (std::none_of(nodes.begin(), nodes.end(), [&](const Node& n) { return in_tree[node_index(n)]; }))
                    continue;
                joined[t] = 1;
                grew = true;
                for (const Node& node : nodes)
                    in_tree[node_index(node)] = 1;
            }
        }
    };

    absorb(0);
    while (std::find(joined.begin(), joined.end(), 0) != joined.end()) {
        std::vector<int> target(count_, -1);
        for (std::size_t t = 0; t < terminals.size(); ++t)
            if (!joined[t])
                for (const Node& node : terminals[t].nodes)
                    target[node_index(node)] = static_cast<int>(t);

        std::vector<int> path;
        if (!wave(net, relaxed, in_tree, tree_via, target, path))
            return false;

        for (std::size_t i = 0; i < path.size(); ++i) {
            in_tree[path[i]] = 1;
            route.nodes.push_back(path[i]);
            if (i == 0)
                continue;
            const Node from = node_at(path[i - 1]);
            const Node to = node_at(path[i]);
            route.segments.push_back(Segment{from, to});
            if (from.layer != to.layer) {
                tree_via[to.y * columns_ + to.x] = 1;
                route.vias.push_back(to.y * columns_ + to.x);
            }
        }
        absorb(static_cast<std::size_t>(target[path.back()]));
    }

    std::sort(route.nodes.begin(), route.nodes.end());
    route.nodes.erase(std::unique(route.nodes.begin(), route.nodes.end()), route.nodes.end());
    return true;
}

// nets whose routes this one runs over or stacks a via against
std::vector<int> Router::contest(const Route& route)
{
    std::vector<int> victims;
    for (int index : route.nodes) {
        if (occupant_[index] < 0)
            continue;
        victims.push_back(occupant_[index]);
        history_[index] += costs_.congestion;
    }
    for (int site : route.vias) {
        for (int side : {-columns_, columns_}) {
            const int neighbour = site + side;
            if (neighbour < 0 || neighbour >= plane_ || via_user_[neighbour] < 0)
                continue;
            victims.push_back(via_user_[neighbour]);
            history_[site] += costs_.congestion;
            history_[site + plane_] += costs_.congestion;
        }
    }
    std::sort(victims.begin(), victims.end());
    victims.erase(std::unique(victims.begin(), victims.end()), victims.end());
    return victims;
}

void Router::commit(int net, Route route)
{
    for (int index : route.nodes)
        occupant_[index] = net;
    for (int site : route.vias)
        via_user_[site] = net;
    route.routed = true;
    routes_[net] = std::move(route);
}

void Router::rip_up(int net)
{
    for (int index : routes_[net].nodes)
        occupant_[index] = -1;
    for (int site : routes_[net].vias)
        via_user_[site] = -1;
    routes_[net] = Route{};
}

RouteResult Router::run()
{
    RouteResult result;
    std::vector<int> pending;
    for (std::size_t k = 0; k < nets_.size(); ++k) {
        if (nets_[k].terminals.size() < 2)
            routes_[k].routed = true;
        else
            pending.push_back(static_cast<int>(k));
    }

    while (!pending.empty() && result.passes_used < passes_) {
        ++result.passes_used;
        std::vector<int> ripped;
        for (int net : pending) {
            Route route;
            if (!search(net, false, route)) {
                // nothing free is left: run over other nets' routes at a high price, then
                // tear those nets out and queue them for the next pass
                route = Route{};
                if (!search(net, true, route))
                    continue;
                for (int victim : contest(route)) {
                    rip_up(victim);
                    ripped.push_back(victim);
                }
            }
            commit(net, std::move(route));
        }
        std::sort(ripped.begin(), ripped.end());
        ripped.erase(std::unique(ripped.begin(), ripped.end()), ripped.end());
        pending = std::move(ripped);
    }

    for (std::size_t k = 0; k < nets_.size(); ++k) {
        RoutedNet routed;
        routed.id = nets_[k].id;
        routed.name = nets_[k].name;
        routed.routed = routes_[k].routed;
        routed.segments = routes_[k].segments;
        if (!routed.routed)
            result.unrouted.push_back(routed.name);
        result.nets.push_back(std::move(routed));
    }
    result.complete = result.unrouted.empty();
    return result;
}

}  // namespace

RouteResult route(const Grid& grid, const std::vector<NetRequest>& nets, const RouterOptions& options)
{
    Router router(grid, nets, options);
    return router.run();
}

}  // namespace pavise
