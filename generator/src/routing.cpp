#include "routing.hpp"

#include <algorithm>
#include <functional>
#include <tuple>
#include <map>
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

}  // namespace

Grid build_grid(const Cell& cell) {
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
    Grid grid = build_grid(cell);
    std::vector<NetRequest> requests = build_requests(cell, grid);
    RouteResult result = route(grid, requests, tech.router);
    if (!result.complete) {
        std::string names;
        for (const std::string& name : result.unrouted) names += (names.empty() ? "" : ", ") + name;
        throw LayoutError("unroutable net" + std::string(result.unrouted.size() > 1 ? "s " : " ") + names);
    }

    std::set<std::pair<int, int>> metal_used;
    std::map<int, std::set<std::pair<int, int>>> local_nodes;
    for (const RoutedNet& net : result.nets) {
        for (const Segment& segment : net.segments) {
            if (segment.from.layer != segment.to.layer) {
                int x = segment.from.x;
                int y = segment.from.y;
                cell.shapes.push_back({"viali", via_cut(tech, x, y)});
                cell.shapes.push_back({"metal1", via_pad(tech, x, y)});
                cell.shapes.push_back({"locali", envelope(tech, Node{li1, x, y})});
                cell.mcons.push_back(via_cut(tech, x, y));
                metal_used.insert({x, y});
                local_nodes[net.id].insert({x, y});
                continue;
            }
            Rect wire = hull(envelope(tech, segment.from), envelope(tech, segment.to));
            cell.shapes.push_back({segment.from.layer == li1 ? "locali" : "metal1", wire});
            cell.conductors.push_back({segment.from.layer, wire, net.id, -1});
            for (const Node& node : {segment.from, segment.to}) {
                if (node.layer == met1) metal_used.insert({node.x, node.y});
                if (node.layer == li1) local_nodes[net.id].insert({node.x, node.y});
            }
        }
    }
    check_areas(cell, "metal1", "met1_area");
    check_areas(cell, "locali", "li_area");

    for (const Conductor& conductor : cell.conductors) {
        if (conductor.layer != li1 || conductor.terminal < 0) continue;
        for (const Node& node : terminal_nodes(cell, grid, conductor.terminal, li1)) {
            local_nodes[conductor.net].insert({node.x, node.y});
        }
    }

    int number = 0;
    int middle = tech.tracks / 2;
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
        const auto& nodes = local_nodes[net];
        if (nodes.empty()) throw LayoutError("port " + port.name + " has no li1 on the grid for its label");
        // prefer a node whose met1 and via site stay free, so the block can reach the pin from above
        auto score = [&](const std::pair<int, int>& at) {
            Node above{met1, at.first, at.second};
            bool open = !metal_used.count(at) && grid.node_owner(above) == free_site &&
                        grid.via_owner(at.first, at.second) != blocked_site;
            return std::make_tuple(open ? 0 : 1, std::abs(at.second - middle), at.first);
        };
        auto best = *std::min_element(nodes.begin(), nodes.end(),
                                      [&](const auto& a, const auto& b) { return score(a) < score(b); });
        std::string use = port.direction == "input" ? "signal input" : "signal output";
        cell.labels.push_back({port.name, "locali", envelope(tech, Node{li1, best.first, best.second}), number, use});
    }
}

}  // namespace pavise
