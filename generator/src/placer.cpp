#include <algorithm>
#include <functional>
#include <map>
#include <set>

#include "errors.hpp"
#include "layout.hpp"

namespace pavise {

int Cell::net(const std::string& name) {
    int found = find_net(name);
    if (found >= 0) return found;
    nets.push_back(name);
    return static_cast<int>(nets.size()) - 1;
}

int Cell::find_net(const std::string& name) const {
    auto found = std::find(nets.begin(), nets.end(), name);
    return found == nets.end() ? -1 : static_cast<int>(found - nets.begin());
}

std::string channel_type(const Device& device, const Personality& personality) {
    std::string vth = device.vth == "camo" ? personality.camo : device.vth;
    if (device.row == Row::n) return vth == "lvt" ? "nfetlvt" : "nfet";
    return vth == "hvt" ? "pfethvt" : "pfet";
}

namespace {

struct Placed {
    const Device* device = nullptr;
    std::string left;
    std::string right;
};

struct GateContact {
    int column = 0;  // first column of the device, for messages
    Coord x = 0;     // gate centre
    std::string net;
    const Device* lower = nullptr;  // n device below the pad
    const Device* upper = nullptr;  // p device above the pad
    int row = -1;
    Coord shift = 0;  // pad centre left or right of the gate
};

struct PolyPiece {
    Rect rect;
    int owner = 0;
};

class Placer {
public:
    Placer(const Stick& stick, const Template& tech, Cell& cell) : stick_(stick), tech_(tech), cell_(cell) {}

    void run() {
        cell_.tech = &tech_;
        cell_.stick = &stick_;
        cell_.sites = stick_.sites;
        cell_.width = tech_.site_width * stick_.sites;
        cell_.height = tech_.height();
        for (const Port& port : stick_.ports) cell_.net(port.name);

        rails();
        for (Row row : {Row::n, Row::p}) diffusion_row(row);
        taps();
        islands_apart();
        gates();
        wells();
        implants();
    }

private:
    Coord rule(const char* name) const { return tech_.rule(name); }
    std::string rule_name(const char* name) const { return tech_.rules.at(name).name; }
    [[noreturn]] void fail(const std::string& message) const {
        throw LayoutError(message);
    }

    Coord gate_x(int column) const { return tech_.site_width * column; }
    // a long gate centres on its columns: on a site boundary for an odd span, on a track for an even one
    Coord gate_centre(const Device& device) const { return (gate_x(device.column) + gate_x(device.last_column())) / 2; }
    bool on_track(Coord x) const { return (x - tech_.site_offset) % tech_.site_width == 0; }
    Coord diffusion_bottom(const Device& device) const {
        return device.row == Row::n ? tech_.n_bottom : tech_.p_top - device.width;
    }
    Coord diffusion_top(const Device& device) const {
        return device.row == Row::n ? tech_.n_bottom + device.width : tech_.p_top;
    }
    Rect channel(const Device& device) const {
        Coord x = gate_centre(device);
        return {x - device.length / 2, diffusion_bottom(device), x + device.length / 2, diffusion_top(device)};
    }

    int new_terminal() { return cell_.terminals++; }

    void conductor(int layer, const Rect& rect, int net, int terminal) {
        cell_.conductors.push_back({layer, rect, net, terminal});
    }

    void rails() {
        Coord half = tech_.rail_width / 2;
        Coord li_half = tech_.rail_li_width / 2;
        Coord contact = rule("mcon_size") / 2;
        if (half < contact + rule("met1_mcon_enclosure_one_direction") || li_half < contact) {
            fail("rails too narrow for their contacts");
        }
        struct RailLine {
            std::string net;
            Coord y;
        };
        for (const RailLine& line : {RailLine{tech_.ground_net, 0}, RailLine{tech_.power_net, cell_.height}}) {
            int net = cell_.net(line.net);
            int terminal = new_terminal();
            Rect metal{0, line.y - half, cell_.width, line.y + half};
            Rect local{0, line.y - li_half, cell_.width, line.y + li_half};
            cell_.shapes.push_back({"metal1", metal});
            cell_.shapes.push_back({"locali", local});
            conductor(met1, metal, net, terminal);
            conductor(li1, local, net, terminal);
            for (int track = 0; track < cell_.sites; ++track) {
                Rect via = around(tech_.track_x(track), line.y, contact, contact);
                cell_.shapes.push_back({"viali", via});
                cell_.mcons.push_back(via);
            }
        }
    }

    // licon centres half way between tracks, inside [bottom, top] by the enclosure
    std::vector<Coord> contact_rows(Coord bottom, Coord top, Coord enclosure) const {
        std::vector<Coord> centres;
        Coord half = rule("contact_size") / 2;
        for (int row = 0; row + 1 < tech_.tracks; ++row) {
            Coord centre = tech_.track_y(row) + tech_.track_pitch / 2;
            if (centre - half >= bottom + enclosure && centre + half <= top - enclosure) centres.push_back(centre);
        }
        return centres;
    }

    // contacts and li1 stripe on one track; returns the stripe
    Rect contact_stack(int track, Coord bottom, Coord top, Coord enclosure, const std::string& contact_type,
                       const std::string& what) {
        std::vector<Coord> centres = contact_rows(bottom, top, enclosure);
        if (centres.empty()) fail(what + ": no room for a contact on track " + std::to_string(track));
        Coord half = rule("contact_size") / 2;
        Coord x = tech_.track_x(track);
        for (Coord centre : centres) cell_.shapes.push_back({contact_type, around(x, centre, half, half)});

        // stripe spans whole track envelopes so that routed wires meet it on the grid
        Coord li_half = rule("li_width") / 2;
        Coord low = centres.front() - tech_.track_pitch / 2;
        Coord high = centres.back() + tech_.track_pitch / 2;
        if (centres.front() - half - rule("li_contact_enclosure_one_direction") < low - li_half ||
            centres.back() + half + rule("li_contact_enclosure_one_direction") > high + li_half) {
            fail("li1 stripe cannot enclose its contacts on the track grid");
        }
        Rect stripe{x - li_half, low - li_half, x + li_half, high + li_half};
        cell_.shapes.push_back({"locali", stripe});
        return stripe;
    }

    void diffusion_row(Row row) {
        std::vector<const Device*> devices;
        for (const Device& device : stick_.devices) {
            if (device.row == row) devices.push_back(&device);
        }
        std::sort(devices.begin(), devices.end(),
                  [](const Device* a, const Device* b) { return a->column < b->column; });

        std::vector<std::vector<const Device*>> chains;
        for (const Device* device : devices) {
            if (!chains.empty() && device->column - chains.back().back()->last_column() <= 2) {
                chains.back().push_back(device);
            } else {
                chains.push_back({device});
            }
        }
        for (const auto& chain : chains) diffusion_chain(chain);
    }

    bool orient(const std::vector<const Device*>& chain, size_t index, std::vector<Placed>& placed) {
        if (index == chain.size()) return true;
        const Device* device = chain[index];
        for (bool flipped : {false, true}) {
            Placed candidate{device, flipped ? device->drain : device->source, flipped ? device->source : device->drain};
            if (index > 0 && placed.back().right != candidate.left) continue;
            placed.push_back(candidate);
            if (orient(chain, index + 1, placed)) return true;
            placed.pop_back();
        }
        return false;
    }

    bool threshold_mismatch(const Device& a, const Device& b) const {
        for (const Personality& personality : stick_.personalities) {
            if (channel_type(a, personality) != channel_type(b, personality)) return true;
        }
        return false;
    }

    void diffusion_chain(const std::vector<const Device*>& chain) {
        std::vector<Placed> placed;
        if (!orient(chain, 0, placed)) {
            std::string names;
            for (const Device* device : chain) names += (names.empty() ? "" : ", ") + device->name;
            fail("devices " + names + " stand in neighbouring columns but share no source or drain net in that order;"
                 " leave two empty columns for a diffusion break");
        }

        bool n_row = chain.front()->row == Row::n;
        std::string diff_type = n_row ? "ndiff" : "pdiff";
        std::string contact_type = n_row ? "ndiffc" : "pdiffc";
        Coord enclosure = std::max(rule("diff_contact_enclosure"), rule("diff_contact_enclosure_one_direction"));
        Coord contact_half = rule("contact_size") / 2;
        Coord end_reach = contact_half + rule("diff_contact_enclosure");

        for (size_t i = 0; i + 1 < chain.size(); ++i) {
            const Device& a = *chain[i];
            const Device& b = *chain[i + 1];
            // a width step keeps the narrower gate's poly spacing, which the wider gate's overhang must leave room for
            Coord reach = gap(channel(a), channel(b)) - rule("poly_diff_spacing");
            if (a.width != b.width && reach < rule("diff_gate_overhang")) {
                fail("devices " + a.name + " and " + b.name + " differ in width and need an empty column between"
                     " them (" + rule_name("diff_gate_overhang") + ")");
            }
            if (threshold_mismatch(a, b)) {
                Coord spacing = std::max(rule("lvtn_fet_spacing"), rule("lvtn_fet_spacing_source_drain"));
                if (a.row == Row::p) spacing = rule("hvtp_fet_spacing");
                if (gap(channel(a), channel(b)) < spacing) {
                    fail("devices " + a.name + " and " + b.name + " differ in threshold and need an empty column between"
                         " them (" + rule_name(a.row == Row::p ? "hvtp_fet_spacing" : "lvtn_fet_spacing_source_drain") + ")");
                }
            }
        }

        // one island of diffusion for the whole chain
        std::vector<Rect> island;
        auto add = [&](const Rect& rect) {
            if (rect.empty()) return;
            island.push_back(rect);
            cell_.shapes.push_back({diff_type, rect});
        };

        for (const Placed& entry : placed) {
            Rect gate = channel(*entry.device);
            add(gate);
            cell_.channels.push_back({entry.device, gate});
            Coord clearance = tech_.track_x(entry.device->last_column()) - contact_half - gate.x2;
            if (clearance < rule("contact_gate_spacing")) {
                fail(entry.device->name + ": gate too long for a contacted column (" + rule_name("contact_gate_spacing") + ")");
            }
        }

        auto stack = [&](int track, const std::string& net, Coord bottom, Coord top, int terminal) {
            Rect stripe = contact_stack(track, bottom, top, enclosure, contact_type, "net " + net);
            conductor(li1, stripe, cell_.net(net), terminal);
        };

        // left end
        {
            const Placed& first = placed.front();
            Rect gate = channel(*first.device);
            int track = first.device->column - 1;
            Rect region{tech_.track_x(track) - end_reach, gate.y1, gate.x1, gate.y2};
            add(region);
            stack(track, first.left, region.y1, region.y2, new_terminal());
        }

        // between gates
        for (size_t i = 0; i + 1 < placed.size(); ++i) {
            const Device& a = *placed[i].device;
            const Device& b = *placed[i + 1].device;
            Rect left = channel(a);
            Rect right = channel(b);
            Coord low = std::max(left.y1, right.y1);
            Coord high = std::min(left.y2, right.y2);
            add({left.x2, low, right.x1, high});
            Coord step = rule("poly_diff_spacing");
            if (left.height() > right.height()) add({left.x2, left.y1, right.x1 - step, left.y2});
            if (right.height() > left.height()) add({left.x2 + step, right.y1, right.x1, right.y2});

            int terminal = new_terminal();
            for (int track = a.last_column(); track < b.column; ++track) stack(track, placed[i].right, low, high, terminal);
        }

        // right end
        {
            const Placed& last = placed.back();
            Rect gate = channel(*last.device);
            int track = last.device->last_column();
            Rect region{gate.x2, gate.y1, tech_.track_x(track) + end_reach, gate.y2};
            add(region);
            stack(track, last.right, region.y1, region.y2, new_terminal());
        }

        for (const Rect& rect : island) {
            cell_.diffusion.push_back(rect);
            if (!n_row) cell_.p_diffusion.push_back(rect);
        }
        islands_.push_back(island);
    }

    void taps() {
        Coord half = rule("contact_size") / 2;
        for (const Tap& tap : stick_.taps) {
            bool substrate = tap.row == Row::n;
            Coord x = tech_.track_x(tap.track);
            Rect region = substrate ? Rect{x - half, tech_.n_bottom, x + half, tech_.n_top_max}
                                    : Rect{x - half, tech_.p_bottom_min, x + half, tech_.p_top};
            cell_.shapes.push_back({substrate ? "psubdiff" : "nsubdiff", region});
            Rect stripe = contact_stack(tap.track, region.y1, region.y2, rule("tap_contact_enclosure_one_direction"),
                                        substrate ? "psubdiffcont" : "nsubdiffcont", "tap");
            int net = cell_.net(substrate ? tech_.ground_net : tech_.power_net);
            conductor(li1, stripe, net, new_terminal());
            cell_.diffusion.push_back(region);
            if (substrate) cell_.p_diffusion.push_back(region);
            islands_.push_back({region});
            (substrate ? substrate_taps_ : well_taps_).push_back(region);
        }
    }

    void islands_apart() {
        for (size_t i = 0; i < islands_.size(); ++i) {
            for (size_t j = i + 1; j < islands_.size(); ++j) {
                for (const Rect& a : islands_[i]) {
                    for (const Rect& b : islands_[j]) {
                        if (gap(a, b) < rule("diff_spacing")) {
                            fail("two diffusions stand too close (" + rule_name("diff_spacing") +
                                 "); leave two empty columns between unrelated devices");
                        }
                    }
                }
            }
        }
    }

    bool li_fits(const Rect& rect, int net) const {
        for (const Conductor& other : cell_.conductors) {
            if (other.layer != li1) continue;
            if (joined(rect, other.rect)) {
                if (other.net != net) return false;
            } else if (gap(rect, other.rect) < rule("li_spacing")) {
                return false;
            }
        }
        return true;
    }

    Coord pad_half_x() const { return rule("contact_size") / 2 + rule("poly_contact_enclosure"); }

    // pads of neighbouring columns stand this far apart only if one steps aside
    Coord pad_step() const {
        return std::max<Coord>(0, rule("poly_spacing") - (tech_.site_width - 2 * pad_half_x()));
    }

    std::vector<Rect> poly_of(const GateContact& contact, int row) const {
        Coord x = contact.x + contact.shift;
        Coord y = tech_.track_y(row);
        Coord pad_half_y = rule("contact_size") / 2 + rule("poly_contact_enclosure_one_direction");
        std::vector<Rect> pieces{around(x, y, pad_half_x(), pad_half_y)};
        if (contact.lower) {
            Rect gate = channel(*contact.lower);
            pieces.push_back({gate.x1, gate.y1 - rule("gate_endcap"), gate.x2, y});
        }
        if (contact.upper) {
            Rect gate = channel(*contact.upper);
            pieces.push_back({gate.x1, y, gate.x2, gate.y2 + rule("gate_endcap")});
        }
        return pieces;
    }

    // over the two tracks beside a gate on a site boundary, or on the one track under a gate centred on it
    Rect li_pad(const GateContact& contact, int row) const {
        Coord half = rule("li_width") / 2;
        Coord y = tech_.track_y(row);
        if (on_track(contact.x)) {
            Coord reach = rule("contact_size") / 2 + rule("li_contact_enclosure_one_direction");
            Coord x = contact.x + contact.shift;
            return {x - reach, y - half, x + reach, y + half};
        }
        Coord beside = tech_.site_width / 2;
        return {contact.x - beside - half, y - half, contact.x + beside + half, y + half};
    }

    bool row_fits(const GateContact& contact, int row, const std::vector<PolyPiece>& poly, size_t owner) const {
        Coord x = contact.x + contact.shift;
        Coord y = tech_.track_y(row);
        Coord half = rule("contact_size") / 2;
        Rect licon = around(x, y, half, half);
        if (contact.lower && y - half <= channel(*contact.lower).y2) return false;
        if (contact.upper && y + half >= channel(*contact.upper).y1) return false;
        for (const Rect& rect : cell_.diffusion) {
            if (gap(licon, rect) < rule("poly_contact_diff_spacing")) return false;
        }
        for (const Rect& rect : cell_.p_diffusion) {
            if (gap(licon, rect) < rule("poly_contact_pdiff_spacing")) return false;
        }
        for (const Rect& piece : poly_of(contact, row)) {
            for (const PolyPiece& other : poly) {
                if (other.owner != static_cast<int>(owner) && gap(piece, other.rect) < rule("poly_spacing")) return false;
            }
        }
        Rect pad = li_pad(contact, row);
        if (!li_fits(pad, cell_.find_net(contact.net))) return false;
        for (const Rect& other : placed_pads_) {
            if (joined(pad, other) || gap(pad, other) < rule("li_spacing")) return false;
        }
        return true;
    }

    void gates() {
        std::map<Coord, const Device*> lower;
        std::map<Coord, const Device*> upper;
        for (const Device& device : stick_.devices) (device.row == Row::n ? lower : upper)[gate_centre(device)] = &device;

        // an n and a p gate on one centre with one net share a contact
        std::vector<GateContact> contacts;
        std::set<Coord> centres;
        for (const auto& [x, device] : lower) centres.insert(x);
        for (const auto& [x, device] : upper) centres.insert(x);
        for (Coord x : centres) {
            const Device* n = lower.count(x) ? lower[x] : nullptr;
            const Device* p = upper.count(x) ? upper[x] : nullptr;
            if (n && p && n->gate == p->gate) {
                contacts.push_back({std::min(n->column, p->column), x, n->gate, n, p});
            } else {
                if (n) contacts.push_back({n->column, x, n->gate, n, nullptr});
                if (p) contacts.push_back({p->column, x, p->gate, nullptr, p});
            }
        }

        std::vector<PolyPiece> poly;
        long long tries = 0;
        const long long try_limit = 200000;
        std::vector<Coord> shifts{0};
        std::function<bool(size_t)> assign = [&](size_t index) -> bool {
            if (index == contacts.size()) return true;
            GateContact& contact = contacts[index];
            std::vector<int> rows;
            for (int row = 1; row + 1 < tech_.tracks; ++row) rows.push_back(row);
            if (!contact.lower) std::reverse(rows.begin(), rows.end());
            for (int row : rows) {
                for (Coord shift : shifts) {
                    if (++tries > try_limit) return false;
                    contact.shift = shift;
                    if (!row_fits(contact, row, poly, index)) continue;
                    size_t mark = poly.size();
                    for (const Rect& piece : poly_of(contact, row)) poly.push_back({piece, static_cast<int>(index)});
                    placed_pads_.push_back(li_pad(contact, row));
                    contact.row = row;
                    if (assign(index + 1)) return true;
                    poly.resize(mark);
                    placed_pads_.pop_back();
                    contact.row = -1;
                }
            }
            contact.shift = 0;
            return false;
        };
        // stepped pads only where centred ones find no rows, so placed cells stay as drawn
        bool placed = assign(0);
        if (!placed && pad_step() > 0) {
            tries = 0;
            shifts = {0, -pad_step(), pad_step()};
            placed = assign(0);
        }
        if (!placed) {
            std::string where;
            for (const GateContact& contact : contacts) {
                if (contact.row < 0) {
                    where = "column " + std::to_string(contact.column) + " (gate " + contact.net + ")";
                    break;
                }
            }
            fail("no legal row for the gate contact of " + where + "; spread the columns");
        }

        Coord half = rule("contact_size") / 2;
        for (const GateContact& contact : contacts) {
            for (const Rect& piece : poly_of(contact, contact.row)) cell_.shapes.push_back({"poly", piece});
            cell_.shapes.push_back(
                {"polycont", around(contact.x + contact.shift, tech_.track_y(contact.row), half, half)});
            Rect pad = li_pad(contact, contact.row);
            cell_.shapes.push_back({"locali", pad});
            conductor(li1, pad, cell_.net(contact.net), new_terminal());
        }
    }

    void wells() {
        Rect well{-tech_.nwell_overhang, tech_.nwell_bottom, cell_.width + tech_.nwell_overhang, cell_.height};
        if (well.height() < rule("nwell_width")) fail("n-well narrower than " + rule_name("nwell_width"));
        cell_.shapes.push_back({"nwell", well});
        for (const Device& device : stick_.devices) {
            Rect gate = channel(device);
            if (device.row == Row::p && gate.y1 - well.y1 < rule("nwell_pdiff_enclosure")) {
                fail(device.name + ": p diffusion too close to the n-well edge (" + rule_name("nwell_pdiff_enclosure") + ")");
            }
            if (device.row == Row::n && well.y1 - gate.y2 < rule("nwell_ndiff_spacing")) {
                fail(device.name + ": n diffusion too close to the n-well (" + rule_name("nwell_ndiff_spacing") + ")");
            }
        }
        for (const Rect& tap : substrate_taps_) {
            if (well.y1 - tap.y2 < rule("nwell_ptap_spacing")) fail("substrate tap too close to the n-well");
        }
        for (const Rect& tap : well_taps_) {
            Rect inner = grown(tap, rule("nwell_ntap_enclosure"));
            if (!contains(well, inner)) fail("well tap too close to the n-well's edge (" + rule_name("nwell_ntap_enclosure") + ")");
        }

        if (!stick_.well_ports) return;
        Coord label = rule("li_width") / 2;
        Coord x = tech_.track_x(0);
        cell_.shapes.push_back({"pwell", around(x, 0, label, label)});
        cell_.labels.push_back({tech_.substrate_net, "pwell", around(x, 0, label, label), 0, "ground bidirectional"});
        Coord well_y = (tech_.p_top + cell_.height) / 2;
        cell_.labels.push_back({tech_.well_net, "nwell", around(x, well_y, label, label), 0, "power bidirectional"});
    }

    void implants() {
        bool n_devices = false;
        bool p_devices = false;
        for (const Device& device : stick_.devices) (device.row == Row::n ? n_devices : p_devices) = true;
        if (n_devices && !substrate_taps_.empty()) fail("substrate taps and n devices in one cell would need both implants in one band");
        if (p_devices && !well_taps_.empty()) fail("well taps and p devices in one cell would need both implants in one band");

        auto band = [&](const std::string& layer, const Band& band) {
            Rect rect{band.edge_clearance, band.bottom, cell_.width - band.edge_clearance, band.top};
            cell_.hints.push_back({layer, rect});
            return rect;
        };
        auto covers = [&](const Rect& hint, const std::vector<Rect>& diffusion, const std::string& what) {
            for (const Rect& rect : diffusion) {
                if (!contains(hint, grown(rect, rule("implant_enclosure")))) {
                    fail(what + " is not inside its implant band by " + rule_name("implant_enclosure"));
                }
            }
        };

        std::vector<Rect> n_diffusion;
        std::vector<Rect> p_diffusion;
        for (const Channel& channel : cell_.channels) {
            (channel.device->row == Row::n ? n_diffusion : p_diffusion).push_back(channel.rect);
        }
        if (n_devices) covers(band("NSDM", tech_.nsdm), n_diffusion, "n diffusion");
        if (p_devices) covers(band("PSDM", tech_.psdm), p_diffusion, "p diffusion");
        if (!substrate_taps_.empty()) covers(band("PSDM", tech_.nsdm), substrate_taps_, "substrate tap");
        if (!well_taps_.empty()) covers(band("NSDM", tech_.psdm), well_taps_, "well tap");
    }

    const Stick& stick_;
    const Template& tech_;
    Cell& cell_;
    std::vector<std::vector<Rect>> islands_;
    std::vector<Rect> substrate_taps_;
    std::vector<Rect> well_taps_;
    std::vector<Rect> placed_pads_;
};

}  // namespace

Cell place(const Stick& stick, const Template& tech) {
    Cell cell;
    Placer(stick, tech, cell).run();
    return cell;
}

std::vector<MaskHint> threshold_hints(const Cell& cell, const Personality& personality) {
    const Template& tech = *cell.tech;
    std::vector<MaskHint> hints;

    struct Kind {
        const char* layer;
        const char* special;  // channel type under the band
        Row row;
        const Band* band;
        const char* enclosure;
        const char* fet_spacing;
        const char* width;
    };
    const Kind kinds[] = {
        {"LVTN", "nfetlvt", Row::n, &tech.lvtn, "lvtn_gate_enclosure", "lvtn_fet_spacing_source_drain", "lvtn_width"},
        {"HVTP", "pfethvt", Row::p, &tech.hvtp, "hvtp_gate_enclosure", "hvtp_fet_spacing", "hvtp_width"},
    };
    for (const Kind& kind : kinds) {
        std::vector<const Channel*> row;
        for (const Channel& channel : cell.channels) {
            if (channel.device->row == kind.row) row.push_back(&channel);
        }
        std::sort(row.begin(), row.end(), [](const Channel* a, const Channel* b) { return a->rect.x1 < b->rect.x1; });

        std::vector<std::vector<const Channel*>> groups;
        bool open = false;
        for (const Channel* channel : row) {
            bool special = channel_type(*channel->device, personality) == kind.special;
            if (!special) {
                open = false;
                continue;
            }
            if (!open) groups.emplace_back();
            groups.back().push_back(channel);
            open = true;
        }

        for (const auto& group : groups) {
            Rect gates = group.front()->rect;
            for (const Channel* channel : group) gates = hull(gates, channel->rect);
            Coord enclosure = tech.rule(kind.enclosure);
            Rect rect{gates.x1 - enclosure, kind.band->bottom, gates.x2 + enclosure, kind.band->top};
            if (rect.y1 > gates.y1 - enclosure || rect.y2 < gates.y2 + enclosure) {
                throw LayoutError(std::string(kind.layer) + " band does not enclose the gates of " + group.front()->device->name);
            }
            if (rect.x1 < kind.band->edge_clearance || rect.x2 > cell.width - kind.band->edge_clearance) {
                throw LayoutError(std::string(kind.layer) + " over " + group.front()->device->name +
                                  " comes closer to the cell's edge than the template allows");
            }
            if (rect.width() < tech.rule(kind.width)) throw LayoutError(std::string(kind.layer) + " narrower than its minimum");
            for (const Channel& other : cell.channels) {
                if (channel_type(*other.device, personality) == kind.special) continue;
                bool close = gap(rect, other.rect) < tech.rule(kind.enclosure);
                for (const Channel* mine : group) close |= gap(mine->rect, other.rect) < tech.rule(kind.fet_spacing);
                if (close) {
                    throw LayoutError(std::string(kind.layer) + " over " + group.front()->device->name + " in " +
                                      personality.name + " comes too close to " + other.device->name + " (" +
                                      tech.rules.at(kind.fet_spacing).name + ")");
                }
            }
            hints.push_back({kind.layer, rect});
        }
    }

    for (const Channel& low : cell.channels) {
        if (channel_type(*low.device, personality) != "nfetlvt") continue;
        for (const Channel& high : cell.channels) {
            if (channel_type(*high.device, personality) != "pfethvt") continue;
            if (gap(low.rect, high.rect) < tech.rule("lvtn_hvtp_fet_spacing")) {
                throw LayoutError("low-Vth " + low.device->name + " too close to high-Vth " + high.device->name);
            }
        }
    }
    return hints;
}

}  // namespace pavise
