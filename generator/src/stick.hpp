#pragma once

#include <string>
#include <vector>

#include "geometry.hpp"
#include "template.hpp"

namespace pavise {

enum class Row { n, p };

struct Device {
    std::string name;
    Row row = Row::n;
    int column = 0;
    std::string gate;
    std::string source;
    std::string drain;
    Coord width = 0;
    Coord length = 0;
    std::string vth;  // svt, hvt, lvt or camo
    int span = 1;     // gate columns of one finger
    int finger = 0;   // this finger's place among the device's fingers
    int fingers = 1;
    long line = 0;

    int last_column() const { return column + span - 1; }
};

// substrate tap in the n-device row, well tap in the p-device row
struct Tap {
    Row row = Row::n;
    int track = 0;
    long line = 0;
};

struct Personality {
    std::string name;
    std::string camo;  // vth class that camo devices take, empty without camo devices
};

struct Port {
    std::string name;
    std::string direction;  // input, output, power, ground, well, substrate
};

struct Stick {
    std::string path;
    std::string lef_class;
    int sites = 0;  // 0: as narrow as the columns allow
    bool well_ports = true;
    std::vector<Port> ports;
    std::vector<Personality> personalities;
    std::vector<Device> devices;
    std::vector<Tap> taps;
};

Stick load_stick(const std::string& path, const Template& tech);

}  // namespace pavise
