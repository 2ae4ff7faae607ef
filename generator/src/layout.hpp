#pragma once

#include <map>
#include <string>
#include <vector>

#include "geometry.hpp"
#include "router.hpp"
#include "stick.hpp"
#include "template.hpp"

namespace pavise {

// a rectangle of one magic type
struct Shape {
    std::string type;
    Rect rect;
};

// li1 or met1 metal that the router must join or avoid
struct Conductor {
    int layer = li1;
    Rect rect;
    int net = -1;
    int terminal = -1;
};

struct Channel {
    const Device* device = nullptr;
    Rect rect;
};

struct Label {
    std::string port;
    std::string type;
    Rect rect;
    int number = 0;
    std::string use;  // magic's port class and use
};

struct MaskHint {
    std::string layer;  // NSDM, PSDM, LVTN or HVTP
    Rect rect;
};

struct Cell {
    const Template* tech = nullptr;
    const Stick* stick = nullptr;
    int sites = 0;
    Coord width = 0;
    Coord height = 0;

    std::vector<std::string> nets;
    std::vector<Shape> shapes;       // the same in every personality
    std::vector<Channel> channels;   // type set by personality
    std::vector<Conductor> conductors;
    std::vector<Rect> diffusion;     // every diffusion and tap, for clearances
    std::vector<Rect> p_diffusion;
    std::vector<Rect> mcons;
    std::vector<Label> labels;
    std::vector<MaskHint> hints;     // the same in every personality
    int terminals = 0;

    int net(const std::string& name);
    int find_net(const std::string& name) const;
};

// devices, contacts, gates and rails, before routing
Cell place(const Stick& stick, const Template& tech);

// magic type of a channel in one personality
std::string channel_type(const Device& device, const Personality& personality);

// implant hints that differ by personality (LVTN, HVTP)
std::vector<MaskHint> threshold_hints(const Cell& cell, const Personality& personality);

}  // namespace pavise
