#include "template.hpp"

#include <algorithm>

#include "errors.hpp"
#include "reader.hpp"

namespace pavise {

namespace {

const char* const rule_names[] = {
    "poly_width", "poly_spacing", "poly_diff_spacing", "diff_gate_overhang", "gate_endcap",
    "diff_width", "fet_width", "diff_spacing", "nwell_pdiff_enclosure", "nwell_ndiff_spacing",
    "nwell_ntap_enclosure", "nwell_ptap_spacing", "contact_size", "contact_spacing",
    "diff_contact_enclosure", "diff_contact_enclosure_one_direction", "tap_contact_enclosure_one_direction",
    "poly_contact_enclosure", "poly_contact_enclosure_one_direction", "contact_gate_spacing",
    "poly_contact_diff_spacing", "poly_contact_pdiff_spacing", "li_width", "li_spacing",
    "li_contact_enclosure_one_direction", "li_area", "mcon_size", "mcon_spacing", "met1_width",
    "met1_spacing", "met1_mcon_enclosure", "met1_mcon_enclosure_one_direction", "met1_area",
    "nwell_width", "implant_enclosure", "implant_spacing", "lvtn_gate_enclosure", "lvtn_fet_spacing",
    "lvtn_fet_spacing_source_drain", "lvtn_width", "lvtn_spacing", "lvtn_hvtp_fet_spacing",
    "hvtp_gate_enclosure", "hvtp_fet_spacing", "hvtp_width", "hvtp_spacing",
};

// areas are in um2 and stay on a finer grid than lengths
const char* const area_rules[] = {"li_area", "met1_area"};

Band read_band(const TableReader& table) {
    table.only({"bottom", "top", "edge_clearance", "rules"});
    Band band{table.length("bottom"), table.length("top"), table.length("edge_clearance")};
    table.text("rules");
    if (band.top <= band.bottom) table.fail("expected top above bottom");
    return band;
}

}  // namespace

Coord Template::rule(const std::string& name) const {
    auto found = rules.find(name);
    if (found == rules.end()) throw LayoutError("template has no rule '" + name + "'");
    return found->second.value;
}

Template load_template(const std::string& path) {
    toml::table document = parse_toml(path);
    TableReader top(document, path, "", 0);
    top.only({"grid", "grid_rule", "row", "site", "rails", "wells", "devices", "bands", "router", "rules"});

    Template result;
    result.path = path;
    result.grid = top.number("grid");
    if (result.grid <= 0) top.fail_at("grid", "expected a positive grid in um");
    top.text("grid_rule");
    top.set_grid(result.grid);

    TableReader row = top.table("row");
    row.only({"tracks", "track_pitch", "track_offset"});
    result.tracks = static_cast<int>(row.integer("tracks"));
    if (result.tracks < 5) row.fail_at("tracks", "expected at least 5 tracks");
    result.track_pitch = row.length("track_pitch");
    result.track_offset = row.length("track_offset");

    TableReader site = top.table("site");
    site.only({"name", "width", "track_offset", "symmetry"});
    result.site_name = site.text("name");
    result.site_width = site.length("width");
    result.site_offset = site.length("track_offset");
    result.symmetry = site.text("symmetry");
    if (result.site_width <= 0) site.fail_at("width", "expected a positive width");

    TableReader rails = top.table("rails");
    rails.only({"power", "ground", "width", "li_width"});
    result.power_net = rails.text("power");
    result.ground_net = rails.text("ground");
    result.rail_width = rails.length("width");
    result.rail_li_width = rails.length("li_width");

    TableReader wells = top.table("wells");
    wells.only({"nwell_bottom", "side_overhang", "side_overhang_rule", "well_net", "substrate_net"});
    result.nwell_bottom = wells.length("nwell_bottom");
    result.nwell_overhang = wells.length("side_overhang");
    wells.text("side_overhang_rule");
    result.well_net = wells.text("well_net");
    result.substrate_net = wells.text("substrate_net");

    TableReader devices = top.table("devices");
    devices.only({"n_bottom", "n_top_max", "p_top", "p_bottom_min", "models", "lvt_model_minimum"});
    result.n_bottom = devices.length("n_bottom");
    result.n_top_max = devices.length("n_top_max");
    result.p_top = devices.length("p_top");
    result.p_bottom_min = devices.length("p_bottom_min");
    if (!(result.n_bottom < result.n_top_max && result.n_top_max < result.nwell_bottom &&
          result.nwell_bottom < result.p_bottom_min && result.p_bottom_min < result.p_top &&
          result.p_top < result.height())) {
        devices.fail("expected n_bottom < n_top_max < nwell_bottom < p_bottom_min < p_top < row height");
    }
    TableReader models = devices.table("models");
    models.only({"n_svt", "n_lvt", "p_svt", "p_hvt"});
    for (const char* key : {"n_svt", "n_lvt", "p_svt", "p_hvt"}) result.models[key] = models.text(key);
    TableReader minimum = devices.table("lvt_model_minimum");
    minimum.only({"width", "length"});
    result.lvt_min_width = minimum.length("width");
    result.lvt_min_length = minimum.length("length");

    TableReader bands = top.table("bands");
    bands.only({"nsdm", "psdm", "lvtn", "hvtp"});
    result.nsdm = read_band(bands.table("nsdm"));
    result.psdm = read_band(bands.table("psdm"));
    result.lvtn = read_band(bands.table("lvtn"));
    result.hvtp = read_band(bands.table("hvtp"));

    TableReader router = top.table("router");
    router.only({"passes", "cost_x", "cost_y", "cost_met1", "cost_via", "cost_bend", "cost_congestion"});
    result.router.passes = static_cast<int>(router.integer("passes"));
    if (result.router.passes < 1) router.fail_at("passes", "expected at least one pass");
    result.router.costs.x_step = router.number("cost_x");
    result.router.costs.y_step = router.number("cost_y");
    result.router.costs.met1_factor = router.number("cost_met1");
    result.router.costs.via = router.number("cost_via");
    result.router.costs.bend = router.number("cost_bend");
    result.router.costs.congestion = router.number("cost_congestion");

    TableReader rules = top.table("rules");
    std::set<std::string> known(std::begin(rule_names), std::end(rule_names));
    rules.only(known);
    for (const std::string& name : known) {
        TableReader entry = rules.table(name);
        entry.only({"value", "rule"});
        Rule rule;
        rule.name = entry.text("rule");
        if (rule.name.empty()) entry.fail_at("rule", "expected the kit's rule name");
        bool is_area = std::find(std::begin(area_rules), std::end(area_rules), name) != std::end(area_rules);
        // areas are kept in units squared
        rule.value = is_area ? static_cast<Coord>(entry.number("value") / (result.grid * result.grid) + 0.5)
                             : entry.length("value");
        if (rule.value <= 0) entry.fail_at("value", "expected a positive value");
        result.rules[name] = rule;
    }
    return result;
}

}  // namespace pavise
