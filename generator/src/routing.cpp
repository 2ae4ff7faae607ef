#include "routing.hpp"

#include <algorithm>
#include <functional>
#include <tuple>
#include <map>
#include <optional>
#include <set>

#include "errors.hpp"

namespace pavise {

namespace {

Coord half_width(const Template& tech, int layer) {
    return (layer == li1 ? tech.rule("li_width") : tech.rule("met1_width")) / 2;
}

Coord spacing(const Template& tech, int layer) {
    return layer == li1 ? tech.rule("li_spacing") : tech.rule("met1_spacing");
}

Rect envelope(const Template& tech, const Node& node) {
    Coord half = half_width(tech, node.layer);
    return around(tech.track_x(node.x), tech.track_y(node.y), half, half);
}

Rect via_pad(const Template& tech, int x, int y) {
    Coord half = tech.rule("mcon_size") / 2;
    return around(tech.track_x(x), tech.track_y(y), half + tech.rule("met1_mcon_enclosure_one_direction"),
                  half + tech.rule("met1_mcon_enclosure"));
}

Rect via_cut(const Template& tech, int x, int y) {
    Coord half = tech.rule("mcon_size") / 2;
    return around(tech.track_x(x), tech.track_y(y), half, half);
}

// owner of a wire envelope among the drawn conductors of one layer
int classify(const Cell& cell, int layer, const Rect& rect) {
    int owner = free_site;
    for (const Conductor& conductor : cell.conductors) {
        if (conductor.layer != layer) continue;
        if (joined(rect, conductor.rect)) {
            if (owner == free_site) {
                owner = conductor.net;
            } else if (owner != conductor.net) {
                return blocked_site;
            }
        } else if (gap(rect, conductor.rect) < spacing(*cell.tech, layer)) {
            return blocked_site;
        }
    }
    return owner;
}

int combine(int a, int b) {
    if (a == blocked_site || b == blocked_site) return blocked_site;
    if (a == free_site) return b;
    if (b == free_site || a == b) return a;
    return blocked_site;
}

// area of a union of rectangles, by compressed coordinates
long long union_area(const std::vector<Rect>& rects) {
    std::vector<Coord> xs;
    std::vector<Coord> ys;
    for (const Rect& rect : rects) {
        xs.push_back(rect.x1);
        xs.push_back(rect.x2);
        ys.push_back(rect.y1);
        ys.push_back(rect.y2);
    }
    std::sort(xs.begin(), xs.end());
    xs.erase(std::unique(xs.begin(), xs.end()), xs.end());
    std::sort(ys.begin(), ys.end());
    ys.erase(std::unique(ys.begin(), ys.end()), ys.end());
    long long area = 0;
    for (size_t i = 0; i + 1 < xs.size(); ++i) {
        for (size_t j = 0; j + 1 < ys.size(); ++j) {
            Rect cell{xs[i], ys[j], xs[i + 1], ys[j + 1]};
            for (const Rect& rect : rects) {
                if (contains(rect, cell)) {
                    area += cell.width() * cell.height();
                    break;
                }
            }
        }
    }
    return area;
}

// each group of joined rectangles of a layer must reach the kit's minimum area
void check_areas(const Cell& cell, const std::string& type, const std::string& rule_key) {
    std::vector<Rect> rects;
    for (const Shape& shape : cell.shapes) {
        static const std::set<std::string> contacts{"viali", "polycont", "ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont"};
        bool layer = shape.type == type || (type == "locali" && contacts.count(shape.type));
        if (layer) rects.push_back(shape.rect);
    }
    std::vector<int> group(rects.size());
    for (size_t i = 0; i < rects.size(); ++i) group[i] = static_cast<int>(i);
    std::function<int(int)> root = [&](int i) { return group[i] == i ? i : group[i] = root(group[i]); };
    for (size_t i = 0; i < rects.size(); ++i) {
        for (size_t j = i + 1; j < rects.size(); ++j) {
            if (joined(rects[i], rects[j])) group[root(static_cast<int>(i))] = root(static_cast<int>(j));
        }
    }
    std::map<int, std::vector<Rect>> pieces;
    for (size_t i = 0; i < rects.size(); ++i) pieces[root(static_cast<int>(i))].push_back(rects[i]);
    const Rule& rule = cell.tech->rules.at(rule_key);
    for (const auto& [key, piece] : pieces) {
        if (union_area(piece) < rule.value) {
            const Rect& at = piece.front();
            throw LayoutError(type + " piece at (" + std::to_string(cell.tech->um(at.x1)) + ", " +
                              std::to_string(cell.tech->um(at.y1)) + ") is below the minimum area (" + rule.name + ")");
        }
    }
}

std::vector<Node> terminal_nodes(const Cell& cell, const Grid& grid, int terminal, int layer) {
    std::vector<Node> nodes;
    for (const Conductor& conductor : cell.conductors) {
        if (conductor.terminal != terminal || conductor.layer != layer) continue;
        for (int x = 0; x < grid.columns(); ++x) {
            for (int y = 0; y < grid.rows(); ++y) {
                Node node{layer, x, y};
                if (grid.node_owner(node) != conductor.net || !joined(envelope(*cell.tech, node), conductor.rect)) continue;
                if (std::find(nodes.begin(), nodes.end(), node) == nodes.end()) nodes.push_back(node);
            }
        }
    }
    return nodes;
}

// a terminal walled in on li1 keeps the met1 and via above one of its nodes;
// otherwise wires of other nets passing over it shut it in for good
void reserve_access(const Cell& cell, Grid& grid) {
    std::map<int, int> nets;
    for (const Conductor& conductor : cell.conductors) {
        if (conductor.terminal >= 0 && conductor.layer == li1) nets[conductor.terminal] = conductor.net;
    }
    for (const auto& [terminal, net] : nets) {
        std::vector<Node> nodes = terminal_nodes(cell, grid, terminal, li1);
        bool escapes = false;
        for (const Node& node : nodes) {
            const Node steps[] = {{li1, node.x + 1, node.y}, {li1, node.x - 1, node.y},
                                  {li1, node.x, node.y + 1}, {li1, node.x, node.y - 1}};
            for (const Node& next : steps) {
                if (!grid.inside(next) || std::find(nodes.begin(), nodes.end(), next) != nodes.end()) continue;
                int owner = grid.node_owner(next);
                if (owner != free_site && owner != net) continue;
                Node lower = (next.x < node.x || next.y < node.y) ? next : node;
                int edge = next.y == node.y ? grid.right_edge_owner(lower) : grid.up_edge_owner(lower);
                escapes |= edge == free_site || edge == net;
            }
        }
        if (escapes) continue;

        auto usable = [&](int owner) { return owner == free_site || owner == net; };
        auto foreign_via = [&](int x, int y) {
            int owner = grid.via_owner(x, y);
            return owner >= 0 && owner != net;
        };
        const Node* best = nullptr;
        for (const Node& node : nodes) {
            if (!usable(grid.via_owner(node.x, node.y)) || !usable(grid.node_owner(Node{met1, node.x, node.y}))) continue;
            auto rank = [&](const Node& candidate) {
                bool crowded = foreign_via(candidate.x, candidate.y + 1) || foreign_via(candidate.x, candidate.y - 1);
                return std::make_tuple(crowded, std::abs(candidate.y - grid.rows() / 2), candidate.x);
            };
            if (!best || rank(node) < rank(*best)) best = &node;
        }
        if (!best) throw LayoutError("unroutable net " + cell.nets[net] + ": a terminal is walled in on li1 and met1");
        grid.set_node_owner(Node{met1, best->x, best->y}, net);
        grid.set_via_owner(best->x, best->y, net);
        for (int y : {best->y - 1, best->y + 1}) {
            if (y >= 0 && y < grid.rows() && grid.via_owner(best->x, y) == free_site) grid.set_via_owner(best->x, y, blocked_site);
        }
    }
}

std::vector<int> signal_nets(const Cell& cell) {
    std::vector<int> nets;
    for (const Port& port : cell.stick->ports) {
        if (port.direction == "input" || port.direction == "output") nets.push_back(cell.find_net(port.name));
    }
    return nets;
}

std::vector<Node> net_nodes(const Cell& cell, const Grid& grid, int net) {
    std::set<int> terminals;
    for (const Conductor& conductor : cell.conductors) {
        if (conductor.net == net && conductor.terminal >= 0 && conductor.layer == li1) terminals.insert(conductor.terminal);
    }
    std::vector<Node> nodes;
    for (int terminal : terminals) {
        for (const Node& node : terminal_nodes(cell, grid, terminal, li1)) nodes.push_back(node);
    }
    return nodes;
}

std::tuple<int, int> landing_rank(const Grid& grid, const Node& node) {
    return std::make_tuple(std::abs(node.y - grid.rows() / 2), node.x);
}

// the block's router drops a via onto each signal pin, and the lef writes the cell's met1 as obstruction,
// so a landing keeps its met1 and via, and the vias above and below it, free of the cell's own wires;
// a via beside it is given up unless reserve_access kept it with its met1. each net takes the first of
// its candidates that is still open
void reserve_landings(const Cell& cell, Grid& grid, const std::map<int, std::vector<Node>>& wanted,
                      std::map<int, Node>& landings) {
    for (const auto& [net, candidates] : wanted) {
        auto open = [&, net = net](const Node& node) {
            if (grid.node_owner(Node{met1, node.x, node.y}) != free_site) return false;
            int via = grid.via_owner(node.x, node.y);
            if (via != free_site && via != net) return false;
            for (int y : {node.y - 1, node.y + 1}) {
                if (y >= 0 && y < grid.rows() && grid.node_owner(Node{met1, node.x, y}) >= 0 &&
                    grid.via_owner(node.x, y) >= 0) {
                    return false;
                }
            }
            return true;
        };
        auto best = std::find_if(candidates.begin(), candidates.end(), open);
        if (best == candidates.end()) {
            throw LayoutError("port " + cell.nets[net] + " has no li1 node with a free met1 landing above it");
        }
        grid.set_node_owner(Node{met1, best->x, best->y}, blocked_site);
        grid.set_via_owner(best->x, best->y, blocked_site);
        for (int y : {best->y - 1, best->y + 1}) {
            if (y >= 0 && y < grid.rows()) grid.set_via_owner(best->x, y, blocked_site);
        }
        landings[net] = *best;
    }
}

// the met1 nodes and vias of a routing, by column and row
struct Drawn {
    explicit Drawn(const RouteResult& result) {
        for (const RoutedNet& routed : result.nets) {
            for (const Segment& segment : routed.segments) {
                for (const Node& node : {segment.from, segment.to}) {
                    if (node.layer == met1) metal.insert({node.x, node.y});
                }
                if (segment.from.layer != segment.to.layer) vias.insert({segment.from.x, segment.from.y});
            }
        }
    }

    // met1 and vias of the routing where a landing on the node must have none
    int clashes(const Node& node) const {
        return static_cast<int>(metal.count({node.x, node.y}) + vias.count({node.x, node.y - 1}) +
                                vias.count({node.x, node.y + 1}));
    }

    std::set<std::pair<int, int>> metal;
    std::set<std::pair<int, int>> vias;
};

// a net's nodes for a landing kept before routing, fewest clashes with the routing first
std::vector<Node> landing_candidates(const Cell& cell, const Grid& grid, const Drawn& drawn, int net) {
    std::vector<Node> nodes = net_nodes(cell, grid, net);
    std::stable_sort(nodes.begin(), nodes.end(), [&](const Node& a, const Node& b) {
        return std::make_tuple(drawn.clashes(a), landing_rank(grid, a)) <
               std::make_tuple(drawn.clashes(b), landing_rank(grid, b));
    });
    return nodes;
}

// a landing left free by the wires as routed
std::optional<Node> routed_landing(const Cell& cell, const Grid& grid, const Drawn& drawn, int net) {
    std::optional<Node> best;
    for (const Node& node : net_nodes(cell, grid, net)) {
        bool open = drawn.clashes(node) == 0 && grid.via_owner(node.x, node.y) != blocked_site;
        if (open && (!best || landing_rank(grid, node) < landing_rank(grid, *best))) best = node;
    }
    return best;
}

}  // namespace

Grid build_grid(const Cell& cell, const std::map<int, std::vector<Node>>& wanted, std::map<int, Node>& landings) {
    const Template& tech = *cell.tech;
    Grid grid(cell.sites, tech.tracks);
    for (int layer : {li1, met1}) {
        for (int x = 0; x < grid.columns(); ++x) {
            for (int y = 0; y < grid.rows(); ++y) {
                Node node{layer, x, y};
                Rect here = envelope(tech, node);
                grid.set_node_owner(node, classify(cell, layer, here));
                if (x + 1 < grid.columns()) {
                    Rect edge = hull(here, envelope(tech, Node{layer, x + 1, y}));
                    grid.set_right_edge_owner(node, classify(cell, layer, edge));
                }
                if (y + 1 < grid.rows()) {
                    Rect edge = hull(here, envelope(tech, Node{layer, x, y + 1}));
                    grid.set_up_edge_owner(node, classify(cell, layer, edge));
                }
            }
        }
    }
    for (int x = 0; x < grid.columns(); ++x) {
        for (int y = 0; y < grid.rows(); ++y) {
            int owner = combine(grid.node_owner(Node{li1, x, y}), grid.node_owner(Node{met1, x, y}));
            owner = combine(owner, classify(cell, met1, via_pad(tech, x, y)));
            for (const Rect& cut : cell.mcons) {
                if (gap(cut, via_cut(tech, x, y)) < tech.rule("mcon_spacing")) owner = blocked_site;
            }
            grid.set_via_owner(x, y, owner);
        }
    }
    reserve_access(cell, grid);
    reserve_landings(cell, grid, wanted, landings);
    return grid;
}

std::vector<NetRequest> build_requests(const Cell& cell, const Grid& grid) {
    std::map<int, Terminal> terminals;
    std::map<int, int> terminal_net;
    for (const Conductor& conductor : cell.conductors) {
        if (conductor.terminal < 0 || terminal_net.count(conductor.terminal)) continue;
        terminal_net[conductor.terminal] = conductor.net;
        Terminal& terminal = terminals[conductor.terminal];
        for (int layer : {li1, met1}) {
            for (const Node& node : terminal_nodes(cell, grid, conductor.terminal, layer)) terminal.nodes.push_back(node);
        }
    }

    std::map<int, NetRequest> requests;
    for (const auto& [id, terminal] : terminals) {
        int net = terminal_net[id];
        if (terminal.nodes.empty()) {
            throw LayoutError("unroutable net " + cell.nets[net] + ": one of its shapes has no free grid node");
        }
        NetRequest& request = requests[net];
        request.id = net;
        request.name = cell.nets[net];
        request.terminals.push_back(terminal);
    }

    std::vector<NetRequest> ordered;
    for (auto& [net, request] : requests) {
        if (request.terminals.size() > 1) ordered.push_back(request);
    }
    std::stable_sort(ordered.begin(), ordered.end(), [](const NetRequest& a, const NetRequest& b) {
        return a.terminals.size() > b.terminals.size();
    });
    return ordered;
}

void route_cell(Cell& cell) {
    const Template& tech = *cell.tech;
    // a net that a routing leaves without a landing gets one kept before the next routing; when that
    // routing fails, the net last given one moves to its next candidate
    std::map<int, std::vector<Node>> wanted;
    std::map<int, Node> landings;
    RouteResult result;
    int last = -1;
    while (true) {
        landings.clear();
        Grid grid = build_grid(cell, wanted, landings);
        std::vector<NetRequest> requests = build_requests(cell, grid);
        result = route(grid, requests, tech.router);
        if (!result.complete) {
            std::vector<Node>* candidates = last < 0 ? nullptr : &wanted[last];
            if (candidates) {
                candidates->erase(candidates->begin(),
                                  std::find(candidates->begin(), candidates->end(), landings[last]) + 1);
            }
            if (candidates && !candidates->empty()) continue;
            std::string names;
            for (const std::string& name : result.unrouted) names += (names.empty() ? "" : ", ") + name;
            throw LayoutError("unroutable net" + std::string(result.unrouted.size() > 1 ? "s " : " ") + names);
        }
        Drawn drawn(result);
        std::vector<int> missing;
        for (int net : signal_nets(cell)) {
            if (landings.count(net)) continue;
            std::optional<Node> landing = routed_landing(cell, grid, drawn, net);
            if (landing) {
                landings[net] = *landing;
            } else {
                missing.push_back(net);
            }
        }
        if (missing.empty()) break;
        for (int net : missing) {
            wanted[net] = landing_candidates(cell, grid, drawn, net);
            last = net;
        }
    }

    for (const RoutedNet& net : result.nets) {
        for (const Segment& segment : net.segments) {
            if (segment.from.layer != segment.to.layer) {
                int x = segment.from.x;
                int y = segment.from.y;
                cell.shapes.push_back({"viali", via_cut(tech, x, y)});
                cell.shapes.push_back({"metal1", via_pad(tech, x, y)});
                cell.shapes.push_back({"locali", envelope(tech, Node{li1, x, y})});
                cell.mcons.push_back(via_cut(tech, x, y));
                continue;
            }
            Rect wire = hull(envelope(tech, segment.from), envelope(tech, segment.to));
            cell.shapes.push_back({segment.from.layer == li1 ? "locali" : "metal1", wire});
            cell.conductors.push_back({segment.from.layer, wire, net.id, -1});
        }
    }
    check_areas(cell, "metal1", "met1_area");
    check_areas(cell, "locali", "li_area");

    int number = 0;
    for (const Port& port : cell.stick->ports) {
        ++number;
        int net = cell.find_net(port.name);
        if (port.direction == "power" || port.direction == "ground") {
            Coord y = port.direction == "power" ? cell.height : 0;
            Coord half = tech.rail_width / 2;
            cell.labels.push_back({port.name, "metal1", Rect{0, y - half, cell.width, y + half}, number,
                                   port.direction + " bidirectional"});
            continue;
        }
        if (port.direction == "well" || port.direction == "substrate") {
            for (Label& label : cell.labels) {
                if (label.port == port.name) label.number = number;
            }
            continue;
        }
        const Node& landing = landings.at(net);
        std::string use = port.direction == "input" ? "signal input" : "signal output";
        cell.labels.push_back({port.name, "locali", envelope(tech, landing), number, use});
    }
}

}  // namespace pavise
