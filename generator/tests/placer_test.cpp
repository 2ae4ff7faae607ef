#include "errors.hpp"
#include "layout.hpp"
#include "routing.hpp"
#include "stick.hpp"
#include "template.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <map>
#include <set>
#include <string>
#include <vector>

using namespace pavise;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::MessageMatches;

namespace {

const std::string cases = "tests/cases/generator/";

const Template& tech()
{
    static const Template loaded = load_template("tech/template.toml");
    return loaded;
}

// the cell points into its stick, so the two stay together
struct Placed {
    explicit Placed(const std::string& path) : stick(load_stick(path, tech())), cell(place(stick, tech())) {}
    Placed(const Placed&) = delete;
    Placed& operator=(const Placed&) = delete;

    Stick stick;
    Cell cell;
};

Coord centre_x(const Rect& rect) { return (rect.x1 + rect.x2) / 2; }
Coord centre_y(const Rect& rect) { return (rect.y1 + rect.y2) / 2; }

bool on_site_track(Coord x) { return (x - tech().site_offset) % tech().site_width == 0; }
bool on_track_row(Coord y) { return (y - tech().track_offset) % tech().track_pitch == 0; }

std::vector<Rect> shapes_of(const Cell& cell, const std::string& type)
{
    std::vector<Rect> found;
    for (const Shape& shape : cell.shapes)
        if (shape.type == type)
            found.push_back(shape.rect);
    return found;
}

Rect band_rect(const Cell& cell, const Band& band)
{
    return {band.edge_clearance, band.bottom, cell.width - band.edge_clearance, band.top};
}

std::vector<Rect> hints_of(const std::vector<MaskHint>& hints, const std::string& layer)
{
    std::vector<Rect> found;
    for (const MaskHint& hint : hints)
        if (hint.layer == layer)
            found.push_back(hint.rect);
    return found;
}

std::string rule_name(const std::string& key) { return tech().rules.at(key).name; }

const std::vector<std::string> small_cells{"inverter.stick", "nand2.stick", "camo-pair.stick"};

// poly pads as drawn around each contact
std::vector<Rect> pads_of(const Cell& cell)
{
    std::vector<Rect> pads;
    for (const Rect& contact : shapes_of(cell, "polycont")) {
        Rect pad = contact;
        pad.x1 -= tech().rule("poly_contact_enclosure");
        pad.x2 += tech().rule("poly_contact_enclosure");
        pad.y1 -= tech().rule("poly_contact_enclosure_one_direction");
        pad.y2 += tech().rule("poly_contact_enclosure_one_direction");
        pads.push_back(pad);
    }
    return pads;
}

// pad centre minus its gate's x
Coord step_of(const Rect& contact)
{
    const Coord x = centre_x(contact);
    const Coord column = (x + tech().site_width / 2) / tech().site_width;
    return x - column * tech().site_width;
}

Coord pad_step()
{
    const Coord pad_width = tech().rule("contact_size") + 2 * tech().rule("poly_contact_enclosure");
    return std::max<Coord>(0, tech().rule("poly_spacing") - (tech().site_width - pad_width));
}

// one band over the row's gates of class vth, enclosing them and clearing the row's other gates and the other row
void check_band(const Cell& cell, const Rect& band, Row row, const std::string& vth, const std::string& enclosure,
                const std::string& fet_spacing)
{
    for (const Channel& channel : cell.channels) {
        INFO(channel.device->name << " finger " << channel.device->finger);
        if (channel.device->row != row) {
            CHECK(gap(band, channel.rect) > 0);
            continue;
        }
        if (channel.device->vth == vth) {
            CHECK(contains(band, grown(channel.rect, tech().rule(enclosure))));
            continue;
        }
        CHECK(gap(band, channel.rect) >= tech().rule(enclosure));
        for (const Channel& other : cell.channels)
            if (other.device->vth == vth)
                CHECK(gap(other.rect, channel.rect) >= tech().rule(fet_spacing));
    }
}

// LVTN on the template's band over the camo gates, in the lvt personality only
void check_lvtn(const Cell& cell, const Stick& stick)
{
    for (const Personality& personality : stick.personalities) {
        INFO(personality.name);
        const std::vector<Rect> lvtn = hints_of(threshold_hints(cell, personality), "LVTN");
        if (personality.camo != "lvt") {
            CHECK(lvtn.empty());
            continue;
        }
        REQUIRE(lvtn.size() == 1);
        CHECK(lvtn.front().y1 == tech().lvtn.bottom);
        CHECK(lvtn.front().y2 == tech().lvtn.top);
        check_band(cell, lvtn.front(), Row::n, "camo", "lvtn_gate_enclosure", "lvtn_fet_spacing_source_drain");
    }
}

}  // namespace

// geometry

TEST_CASE("channels sit on their gate column with the device's width and length", "[placer]")
{
    for (const std::string& name : small_cells) {
        INFO(name);
        const Placed placed(cases + name);

        REQUIRE(placed.cell.channels.size() == placed.stick.devices.size());
        for (const Channel& channel : placed.cell.channels) {
            const Device& device = *channel.device;
            INFO(device.name);
            CHECK(channel.rect.x1 + channel.rect.x2 == 2 * device.column * tech().site_width);
            CHECK(channel.rect.width() == device.length);
            CHECK(channel.rect.height() == device.width);
            if (device.row == Row::n)
                CHECK(channel.rect.y1 == tech().n_bottom);
            else
                CHECK(channel.rect.y2 == tech().p_top);
        }
    }
}

TEST_CASE("diffusion contacts sit on the site tracks", "[placer]")
{
    for (const std::string& name : small_cells) {
        INFO(name);
        const Placed placed(cases + name);

        std::vector<Rect> contacts = shapes_of(placed.cell, "ndiffc");
        for (const Rect& rect : shapes_of(placed.cell, "pdiffc"))
            contacts.push_back(rect);
        REQUIRE(!contacts.empty());
        for (const Rect& contact : contacts) {
            CHECK(on_site_track(centre_x(contact)));
            CHECK(contact.width() == tech().rule("contact_size"));
        }
    }
}

TEST_CASE("every gate has one poly contact on a track row, on its gate in the cells that need no step", "[placer]")
{
    for (const std::string& name : small_cells) {
        INFO(name);
        const Placed placed(cases + name);

        std::map<int, std::set<std::string>> gates;
        for (const Device& device : placed.stick.devices)
            gates[device.column].insert(device.gate);
        std::map<int, std::vector<Coord>> rows;
        for (const Rect& contact : shapes_of(placed.cell, "polycont")) {
            const Coord x = centre_x(contact);
            const Coord y = centre_y(contact);
            REQUIRE(x % tech().site_width == 0);
            REQUIRE(on_track_row(y));
            rows[static_cast<int>(x / tech().site_width)].push_back((y - tech().track_offset) / tech().track_pitch);
        }

        for (const auto& [column, nets] : gates) {
            INFO("column " << column);
            CHECK(rows[column].size() == nets.size());
        }
    }
}

TEST_CASE("poly pads of different contacts keep the poly spacing", "[placer]")
{
    std::vector<std::string> names = small_cells;
    names.push_back("transmission-mux2.stick");
    names.push_back("crossed-four-columns.stick");
    for (const std::string& name : names) {
        INFO(name);
        const Placed placed(cases + name);
        const std::vector<Rect> pads = pads_of(placed.cell);
        for (size_t i = 0; i < pads.size(); ++i)
            for (size_t j = i + 1; j < pads.size(); ++j)
                CHECK(gap(pads[i], pads[j]) >= tech().rule("poly_spacing"));
    }
}

TEST_CASE("crossed transmission gates at drive width place with pads stepped off their gates", "[placer]")
{
    // nfet 0.65 and pfet 1.0 leave six contact rows; centred pads of neighbouring columns need eight
    REQUIRE(pad_step() > 0);
    Placed placed(cases + "transmission-mux2.stick");

    const std::vector<Rect> contacts = shapes_of(placed.cell, "polycont");
    CHECK(contacts.size() == 5);
    int stepped = 0;
    for (const Rect& contact : contacts) {
        INFO("contact at " << centre_x(contact) << ", " << centre_y(contact));
        CHECK(on_track_row(centre_y(contact)));
        const Coord step = step_of(contact);
        CHECK((step == 0 || step == pad_step() || step == -pad_step()));
        stepped += step != 0;
    }
    CHECK(stepped > 0);
    CHECK_NOTHROW(route_cell(placed.cell));
}

TEST_CASE("the transmission-gate pair places and routes at every width of the review's table", "[placer]")
{
    // nfet widths by pfet widths, in grid units
    for (const Coord n_width : {84, 110, 130, 152}) {
        for (const Coord p_width : {140, 160, 180, 200, 230}) {
            INFO("nfet " << tech().um(n_width) << " um, pfet " << tech().um(p_width) << " um");
            Stick stick = load_stick(cases + "transmission-mux2.stick", tech());
            for (Device& device : stick.devices)
                device.width = device.row == Row::n ? n_width : p_width;
            CHECK_NOTHROW([&] {
                Cell cell = place(stick, tech());
                route_cell(cell);
            }());
        }
    }
}

TEST_CASE("four columns of crossed gates place up to five contact rows and are refused at four", "[placer]")
{
    CHECK_NOTHROW(Placed(cases + "crossed-four-columns.stick"));

    const Stick stick = load_stick(cases + "crossed-four-columns-wide.stick", tech());
    REQUIRE_THROWS_MATCHES(place(stick, tech()), LayoutError,
                           MessageMatches(ContainsSubstring("no legal row for the gate contact of column") &&
                                          ContainsSubstring("spread the columns")));
}

TEST_CASE("neighbouring devices share one contact stack", "[placer]")
{
    // the n devices stand in columns 2 and 3
    const Placed placed(cases + "nand2.stick");

    std::set<Coord> stacks;
    for (const Rect& contact : shapes_of(placed.cell, "ndiffc"))
        stacks.insert(centre_x(contact));

    CHECK(stacks == std::set<Coord>{tech().track_x(1), tech().track_x(2), tech().track_x(3)});
}

// placement errors

TEST_CASE("neighbouring devices with no shared net are refused", "[placer]")
{
    const Stick stick = load_stick(cases + "no-shared-net.stick", tech());

    REQUIRE_THROWS_MATCHES(place(stick, tech()), LayoutError,
                           MessageMatches(ContainsSubstring("lower_a, lower_b") &&
                                          ContainsSubstring("share no source or drain net")));
}

TEST_CASE("neighbouring devices of unequal width are refused with the overhang rule", "[placer]")
{
    const Stick stick = load_stick(cases + "width-step.stick", tech());

    REQUIRE_THROWS_MATCHES(place(stick, tech()), LayoutError,
                           MessageMatches(ContainsSubstring("lower_a and lower_b differ in width") &&
                                          ContainsSubstring("(" + rule_name("diff_gate_overhang") + ")")));
}

TEST_CASE("a camo device beside a normal one without an empty column is refused", "[placer]")
{
    const Stick stick = load_stick(cases + "camo-beside-svt.stick", tech());

    REQUIRE_THROWS_MATCHES(place(stick, tech()), LayoutError,
                           MessageMatches(ContainsSubstring("plain and pass differ in threshold") &&
                                          ContainsSubstring("(" + rule_name("lvtn_fet_spacing_source_drain") + ")")));
}

TEST_CASE("a low-Vth device beside a normal one without an empty column is refused", "[placer]")
{
    const Stick stick = load_stick(cases + "lvt-beside-svt.stick", tech());

    REQUIRE_THROWS_MATCHES(place(stick, tech()), LayoutError,
                           MessageMatches(ContainsSubstring("low and plain differ in threshold") &&
                                          ContainsSubstring("(" + rule_name("lvtn_fet_spacing_source_drain") + ")")));
}

TEST_CASE("two diffusions closer than the diffusion spacing are refused", "[placer]")
{
    const Stick stick = load_stick(cases + "tap-beside-device.stick", tech());

    REQUIRE_THROWS_MATCHES(place(stick, tech()), LayoutError,
                           MessageMatches(ContainsSubstring("two diffusions stand too close (" +
                                                            rule_name("diff_spacing") + ")")));
}

// implant hints

TEST_CASE("a logic cell carries NSDM and PSDM on the template's bands", "[placer]")
{
    const Placed placed(cases + "inverter.stick");

    CHECK(placed.cell.hints.size() == 2);
    CHECK(hints_of(placed.cell.hints, "NSDM") == std::vector<Rect>{band_rect(placed.cell, tech().nsdm)});
    CHECK(hints_of(placed.cell.hints, "PSDM") == std::vector<Rect>{band_rect(placed.cell, tech().psdm)});
    CHECK(threshold_hints(placed.cell, placed.stick.personalities.front()).empty());
}

TEST_CASE("a tap cell swaps the NSDM and PSDM bands", "[placer]")
{
    const Placed placed("cells/pavise_tap_1/pavise_tap_1.stick");

    CHECK(placed.cell.hints.size() == 2);
    CHECK(hints_of(placed.cell.hints, "NSDM") == std::vector<Rect>{band_rect(placed.cell, tech().psdm)});
    CHECK(hints_of(placed.cell.hints, "PSDM") == std::vector<Rect>{band_rect(placed.cell, tech().nsdm)});
}

TEST_CASE("LVTN covers the camo devices only in the personality whose camo class is lvt", "[placer]")
{
    const Placed placed(cases + "camo-pair.stick");
    check_lvtn(placed.cell, placed.stick);
}

TEST_CASE("the filler carries no implant hints", "[placer]")
{
    const Placed placed("cells/pavise_fill_1/pavise_fill_1.stick");

    CHECK(placed.cell.hints.empty());
    CHECK(threshold_hints(placed.cell, placed.stick.personalities.front()).empty());
}

// long devices and fingers

namespace {

// net of the contact stripe on a track in a row's diffusion band, or "" without one
std::string stripe_net(const Cell& cell, int track, Row row)
{
    const Coord bottom = row == Row::n ? tech().n_bottom : tech().p_bottom_min;
    const Coord top = row == Row::n ? tech().n_top_max : tech().p_top;
    for (const Conductor& conductor : cell.conductors) {
        const Rect& rect = conductor.rect;
        if (conductor.layer == li1 && centre_x(rect) == tech().track_x(track) && rect.y1 >= bottom - tech().track_pitch &&
            rect.y2 <= top + tech().track_pitch && rect.height() > tech().track_pitch)
            return cell.nets.at(conductor.net);
    }
    return "";
}

bool covered_by(const std::vector<Rect>& rects, Coord x, Coord y)
{
    for (const Rect& rect : rects)
        if (rect.x1 <= x && x <= rect.x2 && rect.y1 <= y && y <= rect.y2)
            return true;
    return false;
}

std::string scratch_stick(const std::string& name, const std::string& text)
{
    const std::string path = (std::filesystem::temp_directory_path() / ("pavise-placer-" + name + ".stick")).string();
    std::ofstream(path) << text;
    return path;
}

// a long nfet and pfet of the given finger count, sharing gate contacts
std::string long_fingers_stick(int fingers)
{
    std::ostringstream text;
    text << "[cell]\ninputs = [\"A\"]\noutputs = [\"Y\"]\n\n[[personality]]\nname = \"case_long_fingers\"\n\n";
    for (const char* row : {"n", "p"}) {
        text << "[[device]]\nname = \"pull_" << row << "\"\nrow = \"" << row << "\"\ncolumn = 2\ngate = \"A\"\n"
             << "source = \"" << (row[0] == 'n' ? "VGND" : "VPWR") << "\"\ndrain = \"Y\"\nwidth = 1.0\nlength = 0.5\n"
             << "vth = \"svt\"\nfingers = " << fingers << "\n\n";
    }
    return text.str();
}

}  // namespace

TEST_CASE("a long gate is centred on the columns it spans", "[placer]")
{
    REQUIRE(2 * tech().site_width - tech().rule("contact_size") - 2 * tech().rule("contact_gate_spacing") == 128);
    const Placed placed(cases + "long-devices.stick");

    REQUIRE(placed.cell.channels.size() == placed.stick.devices.size());
    for (const Channel& channel : placed.cell.channels) {
        const Device& device = *channel.device;
        INFO(device.name);
        CHECK(channel.rect.x1 + channel.rect.x2 == (device.column + device.last_column()) * tech().site_width);
        CHECK(channel.rect.width() == device.length);
        CHECK(channel.rect.height() == device.width);
    }
}

TEST_CASE("long devices share diffusion with their neighbours and keep licon.11 and poly.7", "[placer]")
{
    // n gates span columns 2, 3 to 4, 5 to 6, 7 to 9 and 10; one stack between each pair
    const Placed placed(cases + "long-devices.stick");

    std::set<Coord> stacks;
    for (const Rect& contact : shapes_of(placed.cell, "ndiffc"))
        stacks.insert(centre_x(contact));
    std::set<Coord> expected;
    for (int track : {1, 2, 4, 6, 9, 10})
        expected.insert(tech().track_x(track));
    CHECK(stacks == expected);

    std::vector<Rect> contacts = shapes_of(placed.cell, "ndiffc");
    for (const Rect& contact : shapes_of(placed.cell, "pdiffc"))
        contacts.push_back(contact);
    for (const Channel& channel : placed.cell.channels) {
        INFO(channel.device->name);
        for (const Rect& contact : contacts)
            CHECK(gap(contact, channel.rect) >= tech().rule("contact_gate_spacing"));
        const std::vector<Rect> diffusion = shapes_of(placed.cell, channel.device->row == Row::n ? "ndiff" : "pdiff");
        const Coord overhang = tech().rule("diff_gate_overhang");
        for (Coord x = channel.rect.x1 - overhang; x <= channel.rect.x2 + overhang; ++x)
            CHECK(covered_by(diffusion, x, centre_y(channel.rect)));
    }
}

TEST_CASE("a long gate's contact stands on its centre, on a track with li1 enclosing it by li.5", "[placer]")
{
    const Placed placed(cases + "long-devices.stick");
    const std::vector<Rect> contacts = shapes_of(placed.cell, "polycont");
    const std::vector<Rect> local = shapes_of(placed.cell, "locali");

    int on_tracks = 0;
    for (const Channel& channel : placed.cell.channels) {
        INFO(channel.device->name);
        const Coord x = centre_x(channel.rect);
        auto found = std::find_if(contacts.begin(), contacts.end(), [&](const Rect& contact) { return centre_x(contact) == x; });
        REQUIRE(found != contacts.end());
        CHECK(on_track_row(centre_y(*found)));
        if (!on_site_track(x))
            continue;
        ++on_tracks;
        auto pad = std::find_if(local.begin(), local.end(), [&](const Rect& rect) { return contains(rect, *found); });
        REQUIRE(pad != local.end());
        CHECK(found->x1 - pad->x1 >= tech().rule("li_contact_enclosure_one_direction"));
        CHECK(pad->x2 - found->x2 >= tech().rule("li_contact_enclosure_one_direction"));
        CHECK(pad->width() * pad->height() >= tech().rule("li_area"));
    }
    CHECK(on_tracks == 4);
}

TEST_CASE("HVTP covers long high-Vth gates by hvtp.3 and clears the gate beside them", "[placer]")
{
    const Placed placed(cases + "long-devices.stick");
    const std::vector<Rect> hvtp = hints_of(threshold_hints(placed.cell, placed.stick.personalities.front()), "HVTP");

    REQUIRE(hvtp.size() == 1);
    check_band(placed.cell, hvtp.front(), Row::p, "hvt", "hvtp_gate_enclosure", "hvtp_fet_spacing");
}

TEST_CASE("LVTN covers long folded camo gates by lvtn.4b and keeps lvtn.3b from the plain gate beside them", "[placer]")
{
    const Placed placed("tests/cases/router/long_folded_camo.stick");
    check_lvtn(placed.cell, placed.stick);
}

TEST_CASE("fingers share diffusion with source and drain alternating, and the router joins them", "[placer]")
{
    // three n fingers in columns 5 to 7, four p fingers in 5 to 8
    Placed placed("tests/cases/router/folded_device.stick");

    int n_fingers = 0;
    int p_fingers = 0;
    for (const Channel& channel : placed.cell.channels) {
        const Device& device = *channel.device;
        if (device.name == "second_n") {
            CHECK(device.column == 5 + device.finger);
            CHECK(channel.rect.height() == 130);
            ++n_fingers;
        }
        if (device.name == "second_p") {
            CHECK(device.column == 5 + device.finger);
            CHECK(channel.rect.height() == 200);
            ++p_fingers;
        }
    }
    CHECK(n_fingers == 3);
    CHECK(p_fingers == 4);

    std::vector<std::string> n_nets;
    for (int track = 4; track <= 7; ++track)
        n_nets.push_back(stripe_net(placed.cell, track, Row::n));
    std::vector<std::string> p_nets;
    for (int track = 4; track <= 8; ++track)
        p_nets.push_back(stripe_net(placed.cell, track, Row::p));
    CHECK(n_nets == std::vector<std::string>{"VGND", "Y", "VGND", "Y"});
    CHECK(p_nets == std::vector<std::string>{"VPWR", "Y", "VPWR", "Y", "VPWR"});

    CHECK_NOTHROW(route_cell(placed.cell));
}

TEST_CASE("a long device places and routes with one to four fingers", "[placer]")
{
    for (int fingers = 1; fingers <= 4; ++fingers) {
        INFO(fingers << " fingers");
        const Stick stick = load_stick(scratch_stick("fingers-" + std::to_string(fingers), long_fingers_stick(fingers)), tech());
        Cell cell = place(stick, tech());

        CHECK(cell.channels.size() == static_cast<size_t>(2 * fingers));
        CHECK(shapes_of(cell, "polycont").size() == static_cast<size_t>(fingers));
        const int last = 1 + 2 * fingers;
        CHECK(stripe_net(cell, 1, Row::n) == "VGND");
        CHECK(stripe_net(cell, last, Row::n) == (fingers % 2 ? "Y" : "VGND"));
        CHECK(stripe_net(cell, last, Row::p) == (fingers % 2 ? "Y" : "VPWR"));
        CHECK_NOTHROW(route_cell(cell));
    }
}

TEST_CASE("long neighbours of unequal width place while the wider diffusion keeps poly.7", "[placer]")
{
    // gates centred 0.92 um apart: lengths 0.59 and 0.60 leave 0.25 um beyond the wider gate, 0.61 leaves 0.245
    CHECK_NOTHROW(Placed(cases + "long-width-step.stick"));

    Stick stick = load_stick(cases + "long-width-step.stick", tech());
    auto with_lengths = [&](Coord a, Coord b) {
        for (Device& device : stick.devices)
            if (device.row == Row::n)
                device.length = device.name == "lower_a" ? a : b;
        return place(stick, tech());
    };
    CHECK_NOTHROW(with_lengths(118, 120));
    REQUIRE_THROWS_MATCHES(with_lengths(118, 122), LayoutError,
                           MessageMatches(ContainsSubstring("lower_a and lower_b differ in width") &&
                                          ContainsSubstring("(" + rule_name("diff_gate_overhang") + ")")));
}

// routing

namespace {

// a cell of six sites with no shapes, for conductors drawn by hand
Cell blank_cell(const Stick& stick)
{
    Cell cell;
    cell.tech = &tech();
    cell.stick = &stick;
    cell.sites = 6;
    cell.width = tech().site_width * cell.sites;
    cell.height = tech().height();
    return cell;
}

// the envelope of a grid node
Rect node_rect(int layer, int x, int y)
{
    const Coord half = tech().rule(layer == li1 ? "li_width" : "met1_width") / 2;
    return around(tech().track_x(x), tech().track_y(y), half, half);
}

// net "ends" with li1 on nodes (1, 7) and (4, 7), and a met1 plate of net "plate" over columns 0 to 2
// and rows 6 to 8, around the first
Cell plated_cell(const Stick& stick)
{
    Cell cell = blank_cell(stick);
    const int ends = cell.net("ends");
    const int plate = cell.net("plate");
    cell.conductors.push_back({li1, node_rect(li1, 1, 7), ends, 0});
    cell.conductors.push_back({li1, node_rect(li1, 4, 7), ends, 1});
    cell.conductors.push_back({met1, hull(node_rect(met1, 0, 6), node_rect(met1, 2, 8)), plate, 2});
    cell.terminals = 3;
    return cell;
}

}  // namespace

TEST_CASE("the camo cell routes and labels every logic port on a grid node", "[routing]")
{
    Placed placed("cells/pavise_camo2_1/pavise_camo2_1.stick");
    route_cell(placed.cell);

    for (const Port& port : placed.stick.ports) {
        if (port.direction != "input" && port.direction != "output")
            continue;
        INFO(port.name);
        std::vector<Label> labels;
        for (const Label& label : placed.cell.labels)
            if (label.port == port.name)
                labels.push_back(label);

        REQUIRE(labels.size() == 1);
        const Rect& rect = labels.front().rect;
        CHECK(labels.front().type == "locali");
        CHECK(on_site_track(centre_x(rect)));
        CHECK(on_track_row(centre_y(rect)));
        CHECK(contains(Rect{0, 0, placed.cell.width, placed.cell.height}, rect));
    }
}

TEST_CASE("a net boxed in by another net's shapes is named as unroutable", "[routing]")
{
    // an li1 ring of "plate" joins its met1 plate around one end of "ends"
    const Stick stick;
    Cell cell = plated_cell(stick);
    const int plate = cell.find_net("plate");
    const auto node = node_rect;
    cell.conductors.push_back({li1, hull(node(li1, 0, 6), node(li1, 2, 6)), plate, 2});
    cell.conductors.push_back({li1, hull(node(li1, 0, 8), node(li1, 2, 8)), plate, 2});
    cell.conductors.push_back({li1, hull(node(li1, 0, 6), node(li1, 0, 8)), plate, 2});
    cell.conductors.push_back({li1, hull(node(li1, 2, 6), node(li1, 2, 8)), plate, 2});

    REQUIRE_THROWS_MATCHES(route_cell(cell), LayoutError, MessageMatches(ContainsSubstring("unroutable net ends")));
}

namespace {

// a via's met1 pad on a signal label, and whether every met1 shape of the cell clears it
bool landing_clear(const Cell& cell, const Label& label)
{
    const Coord half = tech().rule("mcon_size") / 2;
    const Rect pad = around(centre_x(label.rect), centre_y(label.rect),
                            half + tech().rule("met1_mcon_enclosure_one_direction"),
                            half + tech().rule("met1_mcon_enclosure"));
    for (const Rect& metal : shapes_of(cell, "metal1"))
        if (gap(pad, metal) < tech().rule("met1_spacing"))
            return false;
    return true;
}

// input "ends" of the plated cell, with a met1 wire of "plate" of the given width on row 8 over its second node
struct Fenced {
    explicit Fenced(Coord wire_width)
    {
        stick.ports.push_back({"ends", "input"});
        cell = plated_cell(stick);
        const Coord half = wire_width / 2;
        cell.conductors.push_back({met1, Rect{tech().track_x(3), tech().track_y(8) - half, tech().track_x(5),
                                              tech().track_y(8) + half}, cell.find_net("plate"), 3});
        cell.terminals = 4;
    }

    Stick stick;
    Cell cell;
};

}  // namespace

TEST_CASE("every signal pin of the library cells keeps a via landing clear of the cell's met1", "[routing]")
{
    for (const char* path : {"cells/pavise_camo2_1/pavise_camo2_1.stick", "cells/pavise_clock_gate_4/pavise_clock_gate_4.stick",
                             "cells/pavise_inv_8/pavise_inv_8.stick", "cells/pavise_latch_high_1/pavise_latch_high_1.stick"}) {
        Placed placed(path);
        route_cell(placed.cell);
        for (const Label& label : placed.cell.labels) {
            if (label.type != "locali")
                continue;
            INFO(path << " " << label.port);
            CHECK(landing_clear(placed.cell, label));
        }
    }
}

TEST_CASE("a landing takes the node whose neighbour met1 just clears the via pad", "[routing]")
{
    // the pad reaches 0.115 um above the node and met1 keeps 0.14 um, so a wire on the next row
    // may be 0.17 um wide
    Fenced fenced(34);
    route_cell(fenced.cell);
    REQUIRE(fenced.cell.labels.size() == 1);
    CHECK(centre_x(fenced.cell.labels.front().rect) == tech().track_x(4));
    CHECK(centre_y(fenced.cell.labels.front().rect) == tech().track_y(7));
    CHECK(landing_clear(fenced.cell, fenced.cell.labels.front()));
}

TEST_CASE("a pin whose every node lies under met1 or within its spacing is refused", "[routing]")
{
    Fenced fenced(36);
    REQUIRE_THROWS_MATCHES(route_cell(fenced.cell), LayoutError,
                           MessageMatches(ContainsSubstring("port ends has no li1 node with a free met1 landing above it")));
}

TEST_CASE("a landing that blocks the routing moves to the net's next node", "[routing]")
{
    Placed placed(cases + "landing-moves.stick");
    REQUIRE_NOTHROW(route_cell(placed.cell));
    for (const Label& label : placed.cell.labels) {
        if (label.type != "locali")
            continue;
        INFO(label.port);
        CHECK(landing_clear(placed.cell, label));
    }
}
