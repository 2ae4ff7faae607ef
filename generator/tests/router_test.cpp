#include "router.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdlib>
#include <functional>
#include <map>
#include <set>
#include <stdexcept>
#include <tuple>
#include <utility>

using namespace pavise;

namespace {

Terminal pin(int layer, int x, int y) { return Terminal{{Node{layer, x, y}}}; }

NetRequest net(int id, const std::string& name, std::vector<Terminal> terminals)
{
    return NetRequest{id, name, std::move(terminals)};
}

void block_layer(Grid& grid, int layer)
{
    for (int x = 0; x < grid.columns(); ++x)
        for (int y = 0; y < grid.rows(); ++y)
            grid.set_node_owner(Node{layer, x, y}, blocked_site);
}

void block_vias(Grid& grid)
{
    for (int x = 0; x < grid.columns(); ++x)
        for (int y = 0; y < grid.rows(); ++y)
            grid.set_via_owner(x, y, blocked_site);
}

bool is_via(const Segment& segment) { return segment.from.layer != segment.to.layer; }

int via_count(const RoutedNet& routed)
{
    int count = 0;
    for (const Segment& segment : routed.segments)
        count += is_via(segment) ? 1 : 0;
    return count;
}

const RoutedNet& find(const RouteResult& result, const std::string& name)
{
    for (const RoutedNet& routed : result.nets)
        if (routed.name == name)
            return routed;
    throw std::logic_error("no net " + name);
}

using Key = std::tuple<int, int, int>;

Key key(const Node& node) { return Key{node.layer, node.x, node.y}; }

// every routed net is connected, stays on its own or free sites, shares no node with
// another net and stacks no via directly above another
void require_legal(const Grid& grid, const std::vector<NetRequest>& nets, const RouteResult& result)
{
    REQUIRE(result.nets.size() == nets.size());
    std::map<Key, int> user;
    std::set<std::pair<int, int>> vias;
    for (const NetRequest& request : nets)
        for (const Terminal& terminal : request.terminals)
            for (const Node& node : terminal.nodes)
                user[key(node)] = request.id;

    for (std::size_t k = 0; k < nets.size(); ++k) {
        const NetRequest& request = nets[k];
        const RoutedNet& routed = result.nets[k];
        REQUIRE(routed.id == request.id);
        REQUIRE(routed.name == request.name);
        if (!routed.routed)
            continue;
        const int id = request.id;
        auto own = [&](int owner) { return owner == free_site || owner == id; };

        std::map<Key, Key> parent;
        std::function<Key(Key)> root = [&](Key k) {
            if (!parent.count(k))
                parent[k] = k;
            return parent[k] == k ? k : parent[k] = root(parent[k]);
        };
        for (const Terminal& terminal : request.terminals)
            for (const Node& node : terminal.nodes)
                parent[root(key(node))] = root(key(terminal.nodes.front()));

        for (const Segment& segment : routed.segments) {
            const Node& a = segment.from;
            const Node& b = segment.to;
            for (const Node& node : {a, b}) {
                REQUIRE(grid.inside(node));
                REQUIRE(own(grid.node_owner(node)));
                auto [it, fresh] = user.emplace(key(node), id);
                REQUIRE((fresh || it->second == id));
            }
            const int steps = std::abs(a.x - b.x) + std::abs(a.y - b.y);
            if (is_via(segment)) {
                REQUIRE(steps == 0);
                REQUIRE(own(grid.via_owner(a.x, a.y)));
                vias.insert({a.x, a.y});
            } else {
                REQUIRE(steps == 1);
                const Node& low = (a.x < b.x || a.y < b.y) ? a : b;
                REQUIRE(own(a.x != b.x ? grid.right_edge_owner(low) : grid.up_edge_owner(low)));
            }
            parent[root(key(a))] = root(key(b));
        }

        const Key first = root(key(request.terminals.front().nodes.front()));
        for (const Terminal& terminal : request.terminals)
            REQUIRE(root(key(terminal.nodes.front())) == first);
    }

    for (const auto& [x, y] : vias)
        REQUIRE(vias.count({x, y + 1}) == 0);
}

}  // namespace

TEST_CASE("a straight net takes the shortest path", "[router]")
{
    Grid grid(8, 3);
    const std::vector<NetRequest> nets{net(0, "a", {pin(li1, 1, 1), pin(li1, 6, 1)})};

    const RouteResult result = route(grid, nets, RouterOptions{});

    REQUIRE(result.complete);
    REQUIRE(result.unrouted.empty());
    REQUIRE(result.passes_used == 1);
    REQUIRE(result.nets[0].routed);
    REQUIRE(result.nets[0].segments.size() == 5);
    REQUIRE(via_count(result.nets[0]) == 0);
    for (const Segment& segment : result.nets[0].segments)
        REQUIRE(segment.from.layer == li1);
    require_legal(grid, nets, result);
}

TEST_CASE("a wall forces a detour around blocked and reserved sites", "[router]")
{
    // with the vias shut the only way past column 3 is along the top row
    Grid grid(7, 5);
    block_vias(grid);
    for (int y = 0; y < 3; ++y)
        grid.set_node_owner(Node{li1, 3, y}, blocked_site);
    grid.set_node_owner(Node{li1, 3, 3}, 7);
    const std::vector<NetRequest> nets{net(0, "a", {pin(li1, 1, 1), pin(li1, 5, 1)})};

    const RouteResult result = route(grid, nets, RouterOptions{});

    REQUIRE(result.complete);
    REQUIRE(result.nets[0].segments.size() == 10);
    require_legal(grid, nets, result);
}

TEST_CASE("vias never sit directly above one another", "[router]")
{
    // li1 is open only at the two pins and at (3, 2), and the li1 edge between the pins is
    // blocked; the cheapest climb would drop straight back down at (2, 2)
    Grid grid(5, 4);
    block_layer(grid, li1);
    for (const Node& node : {Node{li1, 2, 1}, Node{li1, 2, 2}, Node{li1, 3, 2}})
        grid.set_node_owner(node, free_site);
    grid.set_up_edge_owner(Node{li1, 2, 1}, blocked_site);
    const std::vector<NetRequest> nets{net(0, "a", {pin(li1, 2, 1), pin(li1, 2, 2)})};

    const RouteResult result = route(grid, nets, RouterOptions{});

    REQUIRE(result.complete);
    const RoutedNet& routed = result.nets[0];
    REQUIRE(via_count(routed) == 2);
    REQUIRE(routed.segments.size() == 5);
    for (const Segment& segment : routed.segments)
        if (is_via(segment))
            REQUIRE(!(segment.from.x == 2 && segment.from.y == 2));
    require_legal(grid, nets, result);
}

TEST_CASE("vias of different nets keep apart vertically", "[router]")
{
    // both nets must climb over a li1 wall; their cheapest crossings would stack at x = 2
    Grid grid(5, 2);
    for (int y = 0; y < 2; ++y)
        grid.set_node_owner(Node{li1, 3, y}, blocked_site);
    const std::vector<NetRequest> nets{
        net(0, "a", {pin(li1, 2, 0), pin(met1, 4, 0)}),
        net(1, "b", {pin(li1, 2, 1), pin(met1, 4, 1)}),
    };

    const RouteResult result = route(grid, nets, RouterOptions{});

    REQUIRE(result.complete);
    REQUIRE(result.nets[0].segments.size() == 3);
    REQUIRE(result.nets[1].segments.size() == 5);
    require_legal(grid, nets, result);
}

TEST_CASE("multi-terminal nets grow one tree", "[router]")
{
    Grid grid(8, 5);
    const std::vector<NetRequest> nets{
        net(0, "a", {pin(li1, 0, 0), pin(li1, 4, 0), pin(li1, 2, 3)}),
        net(1, "b", {pin(li1, 0, 4), Terminal{{Node{li1, 6, 2}, Node{li1, 6, 3}, Node{li1, 6, 4}}}}),
        net(2, "c", {pin(li1, 7, 0)}),
    };

    const RouteResult result = route(grid, nets, RouterOptions{});

    REQUIRE(result.complete);
    REQUIRE(find(result, "a").segments.size() == 7);
    REQUIRE(find(result, "b").segments.size() == 6);
    REQUIRE(find(result, "c").routed);
    REQUIRE(find(result, "c").segments.empty());
    require_legal(grid, nets, result);
}

TEST_CASE("an impossible net is reported and the rest still route", "[router]")
{
    Grid grid(6, 4);
    grid.set_node_owner(Node{li1, 1, 0}, blocked_site);
    grid.set_node_owner(Node{li1, 0, 1}, blocked_site);
    grid.set_via_owner(0, 0, blocked_site);
    const std::vector<NetRequest> nets{
        net(0, "a", {pin(li1, 2, 0), pin(li1, 5, 0)}),
        net(1, "walled", {pin(li1, 0, 0), pin(li1, 5, 3)}),
        net(2, "b", {pin(li1, 2, 2), pin(met1, 5, 2)}),
    };

    const RouteResult result = route(grid, nets, RouterOptions{});

    REQUIRE_FALSE(result.complete);
    REQUIRE(result.unrouted == std::vector<std::string>{"walled"});
    REQUIRE(result.nets[0].routed);
    REQUIRE_FALSE(result.nets[1].routed);
    REQUIRE(result.nets[1].segments.empty());
    REQUIRE(result.nets[2].routed);
    require_legal(grid, nets, result);
}

TEST_CASE("rip-up is needed to complete", "[router]")
{
    // li1 only:
    //   y=3  .  .  .  .  .
    //   y=2  .  #  b  #  .
    //   y=1  a  .  .  .  a
    //   y=0  #  #  b  #  #
    // a takes row 1 first and walls b into its pocket; only when a gives up row 1 and
    // goes round by row 3 can b climb out
    Grid grid(5, 4);
    block_layer(grid, met1);
    block_vias(grid);
    for (const Node& node : {Node{li1, 0, 0}, Node{li1, 1, 0}, Node{li1, 3, 0}, Node{li1, 4, 0}, Node{li1, 1, 2},
                             Node{li1, 3, 2}})
        grid.set_node_owner(node, blocked_site);
    const std::vector<NetRequest> nets{
        net(0, "a", {pin(li1, 0, 1), pin(li1, 4, 1)}),
        net(1, "b", {pin(li1, 2, 0), pin(li1, 2, 2)}),
    };

    const RouteResult result = route(grid, nets, RouterOptions{});

    REQUIRE(result.complete);
    REQUIRE(result.unrouted.empty());
    REQUIRE(result.passes_used == 2);
    REQUIRE(result.nets[0].segments.size() == 8);
    REQUIRE(result.nets[1].segments.size() == 2);
    require_legal(grid, nets, result);
}

TEST_CASE("the same request routes the same way twice", "[router]")
{
    Grid grid(12, 8);
    for (int y = 1; y < 7; ++y)
        grid.set_node_owner(Node{li1, 5, y}, blocked_site);
    grid.set_node_owner(Node{met1, 8, 3}, blocked_site);
    grid.set_node_owner(Node{li1, 9, 5}, 3);
    const std::vector<NetRequest> nets{
        net(0, "a", {pin(li1, 0, 0), pin(li1, 11, 7), pin(li1, 3, 5)}),
        net(1, "b", {pin(li1, 0, 7), pin(li1, 11, 0)}),
        net(2, "c", {pin(li1, 2, 3), pin(li1, 9, 3), pin(met1, 6, 6)}),
        net(3, "d", {Terminal{{Node{li1, 9, 5}, Node{li1, 10, 5}}}, pin(li1, 7, 1)}),
    };

    const RouteResult first = route(grid, nets, RouterOptions{});
    const RouteResult second = route(grid, nets, RouterOptions{});

    REQUIRE(first.complete == second.complete);
    REQUIRE(first.passes_used == second.passes_used);
    REQUIRE(first.unrouted == second.unrouted);
    REQUIRE(first.nets.size() == second.nets.size());
    for (std::size_t k = 0; k < first.nets.size(); ++k) {
        const auto& a = first.nets[k].segments;
        const auto& b = second.nets[k].segments;
        REQUIRE(a.size() == b.size());
        for (std::size_t i = 0; i < a.size(); ++i) {
            REQUIRE(a[i].from == b[i].from);
            REQUIRE(a[i].to == b[i].to);
        }
    }
    require_legal(grid, nets, first);
}

TEST_CASE("terminals on blocked sites or off the grid are caller errors", "[router]")
{
    using Catch::Matchers::ContainsSubstring;
    Grid grid(4, 4);
    grid.set_node_owner(Node{li1, 1, 1}, blocked_site);

    const std::vector<NetRequest> blocked{net(0, "vdd", {pin(li1, 0, 0), pin(li1, 1, 1)})};
    REQUIRE_THROWS_AS(route(grid, blocked, RouterOptions{}), std::invalid_argument);
    REQUIRE_THROWS_WITH(route(grid, blocked, RouterOptions{}), ContainsSubstring("vdd"));

    const std::vector<NetRequest> outside{net(0, "clk_out", {pin(li1, 0, 0), pin(met1, 4, 2)})};
    REQUIRE_THROWS_AS(route(grid, outside, RouterOptions{}), std::invalid_argument);
    REQUIRE_THROWS_WITH(route(grid, outside, RouterOptions{}), ContainsSubstring("clk_out"));

    const std::vector<NetRequest> below{net(0, "a", {pin(li1, 0, 0), pin(li1, 0, -1)})};
    REQUIRE_THROWS_AS(route(grid, below, RouterOptions{}), std::invalid_argument);
}
