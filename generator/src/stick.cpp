#include "stick.hpp"

#include <map>
#include <set>
#include <sstream>
#include <utility>
#include <vector>

#include "errors.hpp"
#include "reader.hpp"

namespace pavise {

namespace {

Row read_row(const TableReader& table) {
    std::string row = table.text("row");
    if (row == "n") return Row::n;
    if (row == "p") return Row::p;
    table.fail_at("row", "expected \"n\" or \"p\", got \"" + row + "\"");
}

}  // namespace

Stick load_stick(const std::string& path, const Template& tech) {
    toml::table document = parse_toml(path);
    TableReader top(document, path, "", tech.grid);
    top.only({"cell", "personality", "device", "tap"});

    Stick stick;
    stick.path = path;

    TableReader cell = top.table("cell");
    cell.only({"class", "sites", "inputs", "outputs", "well_ports"});
    stick.lef_class = cell.text_or("class", "CORE");
    stick.sites = static_cast<int>(cell.integer_or("sites", 0));
    if (stick.sites < 0) cell.fail_at("sites", "expected a positive count of sites");

    std::set<std::string> names;
    auto add_port = [&](const std::string& name, const std::string& direction, const std::string& key) {
        if (!names.insert(name).second) cell.fail_at(key, "port '" + name + "' is listed twice");
        stick.ports.push_back({name, direction});
    };
    for (const std::string& name : cell.texts("inputs")) add_port(name, "input", "inputs");
    // a tap cell ties the wells to the rails, so it has no well ports of its own
    const toml::node* well_ports = document["cell"]["well_ports"].node();
    if (well_ports && !well_ports->is_boolean()) cell.fail_at("well_ports", "expected true or false");
    stick.well_ports = well_ports ? *well_ports->value<bool>() : true;
    add_port(tech.ground_net, "ground", "inputs");
    if (stick.well_ports) add_port(tech.substrate_net, "substrate", "inputs");
    if (stick.well_ports) add_port(tech.well_net, "well", "inputs");
    add_port(tech.power_net, "power", "inputs");
    for (const std::string& name : cell.texts("outputs")) add_port(name, "output", "outputs");

    std::vector<TableReader> personalities = top.tables("personality");
    if (personalities.empty()) top.fail("expected at least one [[personality]] with the cell's name");
    for (const TableReader& entry : personalities) {
        entry.only({"name", "camo"});
        Personality personality{entry.text("name"), entry.text_or("camo", "")};
        if (!personality.camo.empty() && personality.camo != "svt" && personality.camo != "lvt") {
            entry.fail_at("camo", "expected \"svt\" or \"lvt\" for the camouflaged devices");
        }
        stick.personalities.push_back(personality);
    }

    std::set<std::string> device_names;
    struct Taken {
        int first;
        int last;
        std::string name;
    };
    std::vector<Taken> taken[2];
    Coord contacted = tech.rule("contact_size") + 2 * tech.rule("contact_gate_spacing");
    for (const TableReader& entry : top.tables("device")) {
        entry.only({"name", "row", "column", "gate", "source", "drain", "width", "length", "vth", "fingers"});
        Device device;
        device.line = entry.line();
        device.name = entry.text("name");
        if (!device_names.insert(device.name).second) entry.fail_at("name", "device '" + device.name + "' is listed twice");
        device.row = read_row(entry);
        device.column = static_cast<int>(entry.integer("column"));
        if (device.column < 2) entry.fail_at("column", "expected column 2 or more, so the diffusion clears the cell's edge");
        device.gate = entry.text("gate");
        device.source = entry.text("source");
        device.drain = entry.text("drain");
        device.width = entry.length("width");
        device.length = entry.length("length");
        device.vth = entry.text("vth");
        long long fingers = entry.integer_or("fingers", 1);
        if (fingers < 1) entry.fail_at("fingers", "expected a finger count of 1 or more");
        device.fingers = static_cast<int>(fingers);
        if (device.vth != "svt" && device.vth != "hvt" && device.vth != "lvt" && device.vth != "camo") {
            entry.fail_at("vth", "expected svt, hvt, lvt or camo, got \"" + device.vth + "\"");
        }
        if (device.row == Row::n && device.vth == "hvt") entry.fail_at("vth", "the kit has no high-Vth nfet");
        if (device.row == Row::p && (device.vth == "lvt" || device.vth == "camo")) {
            entry.fail_at("vth", "low-Vth and camouflaged devices are nfets in the n row");
        }
        if (device.width < tech.rule("fet_width")) {
            entry.fail_at("width", "expected at least the kit's transistor width (" + tech.rules.at("fet_width").name + ")");
        }
        Coord room = device.row == Row::n ? tech.n_top_max - tech.n_bottom : tech.p_top - tech.p_bottom_min;
        if (device.width > room) entry.fail_at("width", "expected a width that fits the template's diffusion band");
        if (device.length < tech.rule("poly_width")) entry.fail_at("length", "expected at least the poly width");
        // the gate is centred on its columns, so its half length must lie on the grid too
        if (device.length % 2 != 0) {
            std::ostringstream message;
            message << "expected a length in steps of " << 2 * tech.grid << " um, twice the grid, so the gate centres"
                    << " on its columns";
            entry.fail_at("length", message.str());
        }
        while (tech.site_width * device.span - contacted < device.length) ++device.span;
        if ((device.vth == "lvt" || device.vth == "camo") &&
            (device.width < tech.lvt_min_width || device.length < tech.lvt_min_length)) {
            entry.fail_at("width", "a low-Vth device needs the model's minimum width and length");
        }
        int first = device.column;
        int last = device.column + device.fingers * device.span - 1;
        for (const Taken& other : taken[static_cast<int>(device.row)]) {
            if (first <= other.last && other.first <= last) {
                entry.fail_at("column", "columns " + std::to_string(first) + " to " + std::to_string(last) +
                                            " overlap '" + other.name + "' (columns " + std::to_string(other.first) +
                                            " to " + std::to_string(other.last) + ") in this row");
            }
        }
        taken[static_cast<int>(device.row)].push_back({first, last, device.name});
        if (device.vth == "camo") {
            for (const Personality& personality : stick.personalities) {
                if (personality.camo.empty()) {
                    entry.fail_at("vth", "camo device but personality '" + personality.name + "' sets no camo class");
                }
            }
        }
        // fingers share diffusion, so source and drain alternate
        for (int finger = 0; finger < device.fingers; ++finger) {
            Device placed = device;
            placed.finger = finger;
            placed.column = device.column + finger * device.span;
            if (finger % 2) std::swap(placed.source, placed.drain);
            stick.devices.push_back(placed);
        }
    }

    for (const TableReader& entry : top.tables("tap")) {
        entry.only({"row", "track"});
        Tap tap{read_row(entry), static_cast<int>(entry.integer("track")), entry.line()};
        if (tap.track < 0) entry.fail_at("track", "expected a track of 0 or more");
        stick.taps.push_back(tap);
    }

    bool has_camo = false;
    for (const Device& device : stick.devices) has_camo |= device.vth == "camo";
    if (!has_camo && stick.personalities.size() > 1) {
        throw InputError(path, personalities[1].line(), "personality: several personalities but no camo device to tell them apart");
    }

    if (stick.sites > 0) {
        for (const Tap& tap : stick.taps) {
            if (tap.track >= stick.sites) throw InputError(path, tap.line, "tap.track: outside the cell");
        }
    }
    int needed = 0;
    for (const Device& device : stick.devices) needed = std::max(needed, device.last_column() + 2);
    for (const Tap& tap : stick.taps) needed = std::max(needed, tap.track + 1);
    if (needed == 0) needed = 1;
    if (stick.sites == 0) {
        stick.sites = needed;
    } else if (stick.sites < needed) {
        cell.fail_at("sites", "expected at least " + std::to_string(needed) + " sites for the columns used");
    }
    return stick;
}

}  // namespace pavise
