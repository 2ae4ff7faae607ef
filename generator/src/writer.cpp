#include "writer.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <sstream>

#include "errors.hpp"

namespace pavise {

namespace {

// magic paints a .mag in file order and composes types, so diffusion goes before poly and contacts last
const char* const paint_order[] = {
    "nwell", "pwell", "ndiff", "pdiff", "psubdiff", "nsubdiff", "poly", "nfet", "nfetlvt", "pfet", "pfethvt",
    "ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "polycont", "locali", "viali", "metal1",
};

std::string rect_text(const Rect& rect) {
    std::ostringstream text;
    text << rect.x1 << " " << rect.y1 << " " << rect.x2 << " " << rect.y2;
    return text.str();
}

bool rect_less(const Rect& a, const Rect& b) {
    return std::tie(a.y1, a.x1, a.y2, a.x2) < std::tie(b.y1, b.x1, b.y2, b.x2);
}

}  // namespace

std::string write_mag(const Cell& cell, const Personality& personality) {
    const Template& tech = *cell.tech;
    // magscale 1 2 puts sky130A's internal unit at 0.005 um
    if (std::fabs(tech.grid - 0.005) > 1e-9) throw LayoutError("the magic writer needs the template's grid at 0.005 um");

    std::map<std::string, std::vector<Rect>> layers;
    for (const Shape& shape : cell.shapes) layers[shape.type].push_back(shape.rect);
    for (const Channel& channel : cell.channels) layers[channel_type(*channel.device, personality)].push_back(channel.rect);

    std::ostringstream out;
    out << "magic\ntech sky130A\nmagscale 1 2\ntimestamp 1\n";
    for (const char* type : paint_order) {
        auto found = layers.find(type);
        if (found == layers.end()) continue;
        std::vector<Rect> rects = found->second;
        std::sort(rects.begin(), rects.end(), rect_less);
        rects.erase(std::unique(rects.begin(), rects.end()), rects.end());
        out << "<< " << type << " >>\n";
        for (const Rect& rect : rects) out << "rect " << rect_text(rect) << "\n";
    }
    for (const auto& [type, rects] : layers) {
        if (std::find(std::begin(paint_order), std::end(paint_order), type) == std::end(paint_order)) {
            throw LayoutError("no paint order for magic type " + type);
        }
    }

    std::vector<Label> labels = cell.labels;
    std::sort(labels.begin(), labels.end(), [](const Label& a, const Label& b) { return a.number < b.number; });
    out << "<< labels >>\n";
    for (const Label& label : labels) {
        if (label.number <= 0) throw LayoutError("label " + label.port + " has no port number");
        out << "flabel " << label.type << " s " << rect_text(label.rect) << " 0 FreeSans 100 0 0 0 " << label.port << "\n";
        out << "port " << label.number << " nsew " << label.use << "\n";
    }

    out << "<< properties >>\n";
    out << "string LEFclass " << cell.stick->lef_class << "\n";
    out << "string LEFsite " << tech.site_name << "\n";
    out << "string LEFsymmetry X Y\n";
    out << "string FIXED_BBOX 0 0 " << cell.width << " " << cell.height << "\n";
    std::vector<MaskHint> hints = cell.hints;
    for (const MaskHint& hint : threshold_hints(cell, personality)) hints.push_back(hint);
    for (const char* layer : {"NSDM", "PSDM", "LVTN", "HVTP"}) {
        std::string boxes;
        for (const MaskHint& hint : hints) {
            if (hint.layer == layer) boxes += " " + rect_text(hint.rect);
        }
        if (!boxes.empty()) out << "string MASKHINTS_" << layer << boxes << "\n";
    }
    out << "<< end >>\n";
    return out.str();
}

}  // namespace pavise
