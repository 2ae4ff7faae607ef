#include "errors.hpp"
#include "layout.hpp"
#include "routing.hpp"
#include "stick.hpp"
#include "template.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_exception.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdlib>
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

    for (const Personality& personality : placed.stick.personalities) {
        INFO(personality.name);
        const std::vector<Rect> lvtn = hints_of(threshold_hints(placed.cell, personality), "LVTN");
        if (personality.camo != "lvt") {
            CHECK(lvtn.empty());
            continue;
        }

        REQUIRE(lvtn.size() == 1);
        CHECK(lvtn.front().y1 == tech().lvtn.bottom);
        CHECK(lvtn.front().y2 == tech().lvtn.top);
        for (const Channel& channel : placed.cell.channels) {
            INFO(channel.device->name);
            if (channel.device->vth == "camo")
                CHECK(contains(lvtn.front(), grown(channel.rect, tech().rule("lvtn_gate_enclosure"))));
            else
                CHECK(gap(lvtn.front(), channel.rect) > 0);
        }
    }
}

TEST_CASE("the filler carries no implant hints", "[placer]")
{
    const Placed placed("cells/pavise_fill_1/pavise_fill_1.stick");

    CHECK(placed.cell.hints.empty());
    CHECK(threshold_hints(placed.cell, placed.stick.personalities.front()).empty());
}

// routing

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
    // li1 ring and met1 plate of "fence" around one end of "boxed"
    const Stick stick;
    Cell cell;
    cell.tech = &tech();
    cell.stick = &stick;
    cell.sites = 6;
    cell.width = tech().site_width * cell.sites;
    cell.height = tech().height();
    const int boxed = cell.net("boxed");
    const int fence = cell.net("fence");

    auto node = [](int layer, int x, int y) {
        const Coord half = tech().rule(layer == li1 ? "li_width" : "met1_width") / 2;
        return around(tech().track_x(x), tech().track_y(y), half, half);
    };
    cell.conductors.push_back({li1, node(li1, 1, 7), boxed, 0});
    cell.conductors.push_back({li1, node(li1, 4, 7), boxed, 1});
    cell.conductors.push_back({li1, hull(node(li1, 0, 6), node(li1, 2, 6)), fence, 2});
    cell.conductors.push_back({li1, hull(node(li1, 0, 8), node(li1, 2, 8)), fence, 2});
    cell.conductors.push_back({li1, hull(node(li1, 0, 6), node(li1, 0, 8)), fence, 2});
    cell.conductors.push_back({li1, hull(node(li1, 2, 6), node(li1, 2, 8)), fence, 2});
    cell.conductors.push_back({met1, hull(node(met1, 0, 6), node(met1, 2, 8)), fence, 2});
    cell.terminals = 3;

    REQUIRE_THROWS_MATCHES(route_cell(cell), LayoutError, MessageMatches(ContainsSubstring("unroutable net boxed")));
}
