#include "errors.hpp"
#include "stick.hpp"
#include "template.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <stdlib.h>

#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <regex>
#include <stdexcept>
#include <string>
#include <vector>

using namespace pavise;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string real_template = "tech/template.toml";
const std::string cases = "tests/cases/generator/";

const Template& tech()
{
    static const Template loaded = load_template(real_template);
    return loaded;
}

// each malformed case marks its offending line with "# error"
long marked_line(const std::string& path)
{
    std::ifstream stream(path);
    std::string text;
    for (long line = 1; std::getline(stream, text); ++line)
        if (text.find("# error") != std::string::npos)
            return line;
    return 0;
}

void require_input_error(const std::function<void()>& load, const std::string& file, long line,
                         const std::string& expected)
{
    try {
        load();
    } catch (const InputError& error) {
        CHECK(error.file() == file);
        CHECK(error.line() == line);
        CHECK_THAT(error.what(), ContainsSubstring(expected));
        return;
    }
    FAIL(file << " loaded without complaint");
}

void require_stick_error(const std::string& name, const std::string& expected)
{
    const std::string path = cases + name;
    const long line = marked_line(path);
    REQUIRE(line > 0);
    require_input_error([&] { load_stick(path, tech()); }, path, line, expected);
}

class Scratch {
public:
    Scratch()
    {
        std::string pattern = (std::filesystem::temp_directory_path() / "pavise-parser-XXXXXX").string();
        if (!mkdtemp(pattern.data()))
            throw std::runtime_error("cannot make a scratch folder");
        path_ = pattern;
    }
    ~Scratch() { std::filesystem::remove_all(path_); }
    Scratch(const Scratch&) = delete;
    Scratch& operator=(const Scratch&) = delete;

    std::string file(const std::string& name) const { return (path_ / name).string(); }

private:
    std::filesystem::path path_;
};

// the real template with single lines changed, written to a scratch folder
class TemplateCopy {
public:
    TemplateCopy()
    {
        std::ifstream stream(real_template);
        for (std::string text; std::getline(stream, text);)
            lines_.push_back(text);
    }

    // line of a table header, or of the first "key =" line after it
    long line(const std::string& table, const std::string& key = "") const
    {
        std::size_t index = 0;
        while (index < lines_.size() && lines_[index] != "[" + table + "]")
            ++index;
        if (!key.empty())
            while (index < lines_.size() && lines_[index].rfind(key + " =", 0) != 0)
                ++index;
        if (index == lines_.size())
            throw std::logic_error("template has no " + table + " " + key);
        return static_cast<long>(index) + 1;
    }

    const std::string& text(long line) const { return lines_.at(line - 1); }
    void replace(long line, const std::string& text) { lines_.at(line - 1) = text; }

    std::string write(const Scratch& scratch) const
    {
        const std::string path = scratch.file("template.toml");
        std::ofstream stream(path);
        for (const std::string& text : lines_)
            stream << text << "\n";
        return path;
    }

private:
    std::vector<std::string> lines_;
};

void require_template_error(const TemplateCopy& copy, long line, const std::string& expected)
{
    Scratch scratch;
    const std::string path = copy.write(scratch);
    require_input_error([&] { load_template(path); }, path, line, expected);
}

}  // namespace

TEST_CASE("the real template and every real stick load", "[parser]")
{
    CHECK(tech().path == real_template);
    int sticks = 0;
    for (const auto& entry : std::filesystem::recursive_directory_iterator("cells")) {
        if (entry.path().extension() != ".stick")
            continue;
        INFO(entry.path().string());
        CHECK(!load_stick(entry.path().string(), tech()).personalities.empty());
        ++sticks;
    }
    CHECK(sticks > 0);
}

TEST_CASE("stick ports run inputs, ground, wells, power, outputs", "[parser]")
{
    const Stick stick = load_stick("cells/pavise_camo2_1/pavise_camo2_1.stick", tech());
    std::vector<std::string> names;
    for (const Port& port : stick.ports)
        names.push_back(port.name);

    const std::vector<std::string> expected{"A", "B", "CLK", tech().ground_net, tech().substrate_net,
                                            tech().well_net, tech().power_net, "Y"};
    CHECK(names == expected);
}

// stick files

TEST_CASE("broken TOML in a stick is reported at the broken line", "[parser]")
{
    require_stick_error("stick-syntax.stick", "expected valid TOML");
}

TEST_CASE("a stick without a cell table is reported at the top of the file", "[parser]")
{
    require_stick_error("stick-no-cell.stick", "expected key 'cell'");
}

TEST_CASE("an unknown key in a device is named at its line", "[parser]")
{
    require_stick_error("stick-unknown-key.stick", "device.gain: unknown key");
}

TEST_CASE("a row other than n or p is refused", "[parser]")
{
    require_stick_error("stick-row.stick", "expected \"n\" or \"p\", got \"x\"");
}

TEST_CASE("a device left of column 2 is refused", "[parser]")
{
    require_stick_error("stick-column.stick", "expected column 2 or more");
}

TEST_CASE("a device narrower than the kit's transistor is refused with the rule name", "[parser]")
{
    require_stick_error("stick-narrow.stick",
                        "expected at least the kit's transistor width (" + tech().rules.at("fet_width").name + ")");
}

TEST_CASE("a device wider than the template's diffusion band is refused", "[parser]")
{
    require_stick_error("stick-too-wide.stick", "expected a width that fits the template's diffusion band");
}

TEST_CASE("an unknown vth class is refused", "[parser]")
{
    require_stick_error("stick-vth.stick", "expected svt, hvt, lvt or camo, got \"ulvt\"");
}

TEST_CASE("a high-Vth nfet is refused", "[parser]")
{
    require_stick_error("stick-hvt-nfet.stick", "the kit has no high-Vth nfet");
}

TEST_CASE("a camouflaged pfet is refused", "[parser]")
{
    require_stick_error("stick-camo-pfet.stick", "low-Vth and camouflaged devices are nfets in the n row");
}

TEST_CASE("a device name used twice is refused at its second use", "[parser]")
{
    require_stick_error("stick-name-twice.stick", "device 'n1' is listed twice");
}

TEST_CASE("two devices in one column of one row are refused", "[parser]")
{
    require_stick_error("stick-column-twice.stick", "columns 2 to 2 overlap 'n1' (columns 2 to 2) in this row");
}

TEST_CASE("a camo device with a personality that sets no camo class is refused", "[parser]")
{
    require_stick_error("stick-camo-unset.stick", "personality 'case_plain' sets no camo class");
}

TEST_CASE("two personalities without a camo device are reported at the second personality", "[parser]")
{
    // the loader reports line 1, the top of the file, instead of the personality
    require_stick_error("stick-personalities.stick", "several personalities but no camo device");
}

TEST_CASE("fewer sites than the columns need are refused at the sites key", "[parser]")
{
    require_stick_error("stick-sites.stick", "sites for the columns used");
}

TEST_CASE("a tap left of the cell is refused", "[parser]")
{
    require_stick_error("stick-tap-left.stick", "tap.track: expected a track of 0 or more");
}

TEST_CASE("a tap right of the cell is reported at the tap", "[parser]")
{
    // the sites check runs first and blames cell.sites, so the tap check never fires
    require_stick_error("stick-tap-outside.stick", "tap.track: outside the cell");
}

TEST_CASE("a length off the grid is refused", "[parser]")
{
    require_stick_error("stick-off-grid.stick", "device.length: expected a length on the");
}

TEST_CASE("a length in odd steps of the grid is refused, since the gate centres on its columns", "[parser]")
{
    require_stick_error("stick-odd-length.stick", "device.length: expected a length in steps of 0.01 um");
}

TEST_CASE("a finger count of zero is refused", "[parser]")
{
    require_stick_error("stick-fingers-zero.stick", "device.fingers: expected a finger count of 1 or more");
}

TEST_CASE("a device in a column of its long neighbour's gate is refused", "[parser]")
{
    require_stick_error("stick-long-overlap.stick", "columns 3 to 3 overlap 'long' (columns 2 to 3) in this row");
}

TEST_CASE("fingers that reach a neighbour's column are refused", "[parser]")
{
    require_stick_error("stick-fingers-overlap.stick", "columns 2 to 7 overlap 'next' (columns 6 to 6) in this row");
}

// long devices and fingers

TEST_CASE("a gate spans as many columns as its length and the contact rules need", "[parser]")
{
    // two columns hold 2 x 0.46 - 0.17 - 2 x 0.055 = 0.64 um
    const Stick stick = load_stick(cases + "long-devices.stick", tech());
    const std::map<std::string, int> spans{{"short", 1}, {"long_two", 2}, {"long_most", 2}, {"long_three", 3},
                                           {"short_end", 1}, {"pull_a", 1}, {"pull_b", 2}, {"pull_c", 2},
                                           {"pull_d", 3}};
    REQUIRE(stick.devices.size() == spans.size());
    for (const Device& device : stick.devices) {
        INFO(device.name);
        CHECK(device.span == spans.at(device.name));
        CHECK(device.last_column() == device.column + device.span - 1);
    }
}

TEST_CASE("fingers become devices side by side with source and drain alternating", "[parser]")
{
    const Stick stick = load_stick("tests/cases/router/long_folded_camo.stick", tech());
    std::vector<const Device*> fingers;
    for (const Device& device : stick.devices)
        if (device.name == "pass_b")
            fingers.push_back(&device);

    REQUIRE(fingers.size() == 2);
    CHECK(fingers[0]->column == 8);
    CHECK(fingers[1]->column == 10);
    CHECK(fingers[0]->source == "tail");
    CHECK(fingers[0]->drain == "D");
    CHECK(fingers[1]->source == "D");
    CHECK(fingers[1]->drain == "tail");
    for (int finger = 0; finger < 2; ++finger) {
        CHECK(fingers[finger]->finger == finger);
        CHECK(fingers[finger]->fingers == 2);
        CHECK(fingers[finger]->span == 2);
        CHECK(fingers[finger]->width == 200);
    }
}

TEST_CASE("a string where a number belongs is refused", "[parser]")
{
    require_stick_error("stick-string-width.stick", "device.width: expected a number");
}

TEST_CASE("a missing stick file is named", "[parser]")
{
    const std::string path = cases + "no-such-cell.stick";
    require_input_error([&] { load_stick(path, tech()); }, path, 0, "cannot read the file");
}

// template files

TEST_CASE("a template without a key is reported at its table", "[parser]")
{
    TemplateCopy copy;
    copy.replace(copy.line("row", "track_pitch"), "");

    require_template_error(copy, copy.line("row"), "expected key 'track_pitch'");
}

TEST_CASE("a template value of the wrong type is reported at its key", "[parser]")
{
    TemplateCopy copy;
    const long line = copy.line("row", "tracks");
    copy.replace(line, "tracks = \"fifteen\"");

    require_template_error(copy, line, "row.tracks: expected an integer");
}

TEST_CASE("a template length off the grid is reported at its key", "[parser]")
{
    TemplateCopy copy;
    const long line = copy.line("site", "width");
    copy.replace(line, "width = " + std::to_string(tech().um(tech().site_width) + tech().grid / 2));

    require_template_error(copy, line, "site.width: expected a length on the");
}

TEST_CASE("a band whose top is below its bottom is reported at the band", "[parser]")
{
    TemplateCopy copy;
    copy.replace(copy.line("bands.lvtn", "top"), "top = 0.0");

    require_template_error(copy, copy.line("bands.lvtn"), "[bands.lvtn] expected top above bottom");
}

TEST_CASE("an unknown rule in the template is named at its line", "[parser]")
{
    TemplateCopy copy;
    const long header = copy.line("rules");
    copy.replace(header, "[rules]\npoly_girth = { value = 0.15, rule = \"poly.1a\" }");

    require_template_error(copy, header + 1, "rules.poly_girth: unknown key");
}

TEST_CASE("a rule with an empty rule name is refused", "[parser]")
{
    TemplateCopy copy;
    const long line = copy.line("rules", "poly_spacing");
    copy.replace(line, std::regex_replace(copy.text(line), std::regex("rule = \"[^\"]*\""), "rule = \"\""));

    require_template_error(copy, line, "poly_spacing.rule: expected the kit's rule name");
}
