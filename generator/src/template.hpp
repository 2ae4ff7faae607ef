#pragma once

#include <map>
#include <string>

#include "geometry.hpp"
#include "router.hpp"

namespace pavise {

struct Rule {
    Coord value = 0;
    std::string name;
};

struct Band {
    Coord bottom = 0;
    Coord top = 0;
    Coord edge_clearance = 0;
};

struct Template {
    std::string path;
    double grid = 0;  // um per unit

    int tracks = 0;
    Coord track_pitch = 0;
    Coord track_offset = 0;

    std::string site_name;
    Coord site_width = 0;
    Coord site_offset = 0;
    std::string symmetry;

    std::string power_net;
    std::string ground_net;
    std::string well_net;
    std::string substrate_net;
    Coord rail_width = 0;
    Coord rail_li_width = 0;

    Coord nwell_bottom = 0;
    Coord nwell_overhang = 0;
    Coord n_bottom = 0;
    Coord n_top_max = 0;
    Coord p_top = 0;
    Coord p_bottom_min = 0;
    std::map<std::string, std::string> models;  // n_svt, n_lvt, p_svt, p_hvt
    Coord lvt_min_width = 0;
    Coord lvt_min_length = 0;

    Band nsdm;
    Band psdm;
    Band lvtn;
    Band hvtp;

    RouterOptions router;
    std::map<std::string, Rule> rules;

    Coord height() const { return track_pitch * tracks; }
    Coord track_y(int row) const { return track_offset + track_pitch * row; }
    Coord track_x(int column) const { return site_offset + site_width * column; }
    Coord rule(const std::string& name) const;
    double um(Coord value) const { return static_cast<double>(value) * grid; }
};

Template load_template(const std::string& path);

}  // namespace pavise
