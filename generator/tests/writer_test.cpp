#include "layout.hpp"
#include "routing.hpp"
#include "stick.hpp"
#include "template.hpp"
#include "writer.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <map>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

using namespace pavise;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string camo_stick = "cells/pavise_camo2_1/pavise_camo2_1.stick";
const std::string plain_camo_stick = "tests/cases/generator/camo-pair.stick";
const std::string long_folded_camo_stick = "tests/cases/router/long_folded_camo.stick";

struct Drawn {
    explicit Drawn(const std::string& path)
        : tech(load_template("tech/template.toml")), stick(load_stick(path, tech)), cell(place(stick, tech))
    {
        route_cell(cell);
    }
    Drawn(const Drawn&) = delete;
    Drawn& operator=(const Drawn&) = delete;

    Template tech;
    Stick stick;
    Cell cell;
};

// rect lines by paint section; every other line except section headers, in order
struct Mag {
    std::map<std::string, std::vector<std::string>> paint;
    std::vector<std::string> other;
};

Mag read_mag(const std::string& text)
{
    Mag mag;
    std::string section;
    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);) {
        if (line.rfind("<< ", 0) == 0)
            section = line.substr(3, line.size() - 6);
        else if (line.rfind("rect ", 0) == 0)
            mag.paint[section].push_back(line);
        else
            mag.other.push_back(line);
    }
    return mag;
}

// port numbers by label text, from flabel lines and the port line after each
std::vector<std::pair<std::string, int>> port_numbers(const std::string& text)
{
    std::vector<std::pair<std::string, int>> ports;
    std::istringstream stream(text);
    std::string label;
    for (std::string line; std::getline(stream, line);) {
        if (line.rfind("flabel ", 0) == 0)
            label = line.substr(line.rfind(' ') + 1);
        if (line.rfind("port ", 0) == 0)
            ports.emplace_back(label, std::stoi(line.substr(5)));
    }
    return ports;
}

const Personality& personality_with(const Stick& stick, const std::string& camo)
{
    return *std::find_if(stick.personalities.begin(), stick.personalities.end(),
                         [&](const Personality& entry) { return entry.camo == camo; });
}

}  // namespace

TEST_CASE("the two personalities differ only in the camouflaged channels and the LVTN hint", "[writer]")
{
    for (const std::string& path : {camo_stick, long_folded_camo_stick}) {
        INFO(path);
        const Drawn drawn(path);
        Mag and_mag = read_mag(write_mag(drawn.cell, personality_with(drawn.stick, "svt")));
        Mag or_mag = read_mag(write_mag(drawn.cell, personality_with(drawn.stick, "lvt")));

        std::vector<std::string> camo_channels;
        for (const Channel& channel : drawn.cell.channels) {
            if (channel.device->vth != "camo")
                continue;
            const Rect& rect = channel.rect;
            camo_channels.push_back("rect " + std::to_string(rect.x1) + " " + std::to_string(rect.y1) + " " +
                                    std::to_string(rect.x2) + " " + std::to_string(rect.y2));
        }
        REQUIRE_FALSE(camo_channels.empty());
        for (const std::string& channel : camo_channels) {
            auto has = [&](Mag& mag, const char* type) {
                return std::count(mag.paint[type].begin(), mag.paint[type].end(), channel) == 1;
            };
            CHECK(has(and_mag, "nfet"));
            CHECK(has(or_mag, "nfetlvt"));
        }

        // the rest of the channels, and all other paint, stay put
        for (Mag* mag : {&and_mag, &or_mag}) {
            for (const char* type : {"nfet", "nfetlvt"}) {
                auto& lines = mag->paint[type];
                for (const std::string& channel : camo_channels)
                    lines.erase(std::remove(lines.begin(), lines.end(), channel), lines.end());
            }
        }
        CHECK(and_mag.paint == or_mag.paint);

        auto lvtn = [](const std::string& line) { return line.rfind("string MASKHINTS_LVTN ", 0) == 0; };
        auto hint = [&](const Mag& mag) {
            auto found = std::find_if(mag.other.begin(), mag.other.end(), lvtn);
            return found == mag.other.end() ? std::string() : *found;
        };
        CHECK(hint(and_mag) != hint(or_mag));
        CHECK_FALSE(hint(or_mag).empty());
        for (Mag* mag : {&and_mag, &or_mag})
            mag->other.erase(std::remove_if(mag->other.begin(), mag->other.end(), lvtn), mag->other.end());
        CHECK(and_mag.other == or_mag.other);
    }
}

TEST_CASE("an AND personality without low-Vth devices has no LVTN at all", "[writer]")
{
    const Drawn drawn(plain_camo_stick);
    const std::string text = write_mag(drawn.cell, personality_with(drawn.stick, "svt"));

    CHECK_THAT(text, !ContainsSubstring("LVTN") && !ContainsSubstring("nfetlvt"));
}

TEST_CASE("labels carry port numbers in the stick's port order", "[writer]")
{
    const Drawn drawn(camo_stick);

    std::vector<std::pair<std::string, int>> expected;
    for (const Port& port : drawn.stick.ports)
        expected.emplace_back(port.name, static_cast<int>(expected.size()) + 1);
    for (const Personality& personality : drawn.stick.personalities) {
        INFO(personality.name);
        CHECK(port_numbers(write_mag(drawn.cell, personality)) == expected);
    }
}

TEST_CASE("the same cell is written the same way twice", "[writer]")
{
    const Drawn first(camo_stick);
    const Drawn second(camo_stick);

    for (const Personality& personality : first.stick.personalities) {
        INFO(personality.name);
        const std::string text = write_mag(first.cell, personality);
        CHECK(write_mag(first.cell, personality) == text);
        CHECK(write_mag(second.cell, personality) == text);
    }
}
