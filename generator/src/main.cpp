#include <chrono>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

#include "errors.hpp"
#include "layout.hpp"
#include "routing.hpp"
#include "stick.hpp"
#include "template.hpp"
#include "writer.hpp"

namespace {

int usage() {
    std::cerr << "usage: pavise --template TEMPLATE --out DIR STICK\n";
    return 2;
}

}  // namespace

int main(int argc, char** argv) {
    std::string template_path;
    std::string out;
    std::string stick_path;
    for (int i = 1; i < argc; ++i) {
        std::string argument = argv[i];
        if (argument == "--template" && i + 1 < argc) {
            template_path = argv[++i];
        } else if (argument == "--out" && i + 1 < argc) {
            out = argv[++i];
        } else if (!argument.empty() && argument[0] != '-' && stick_path.empty()) {
            stick_path = argument;
        } else {
            return usage();
        }
    }
    if (template_path.empty() || out.empty() || stick_path.empty()) return usage();

    try {
        auto start = std::chrono::steady_clock::now();
        pavise::Template tech = pavise::load_template(template_path);
        pavise::Stick stick = pavise::load_stick(stick_path, tech);
        pavise::Cell cell = pavise::place(stick, tech);
        pavise::route_cell(cell);

        // every personality is drawn before any file is written
        std::vector<std::pair<std::string, std::string>> files;
        for (const pavise::Personality& personality : stick.personalities) {
            files.emplace_back(personality.name, pavise::write_mag(cell, personality));
        }
        std::filesystem::create_directories(out);
        for (const auto& [name, text] : files) {
            std::filesystem::path target = std::filesystem::path(out) / (name + ".mag");
            std::filesystem::path partial = target;
            partial += ".partial";
            std::ofstream stream(partial);
            stream << text;
            stream.close();
            if (!stream) throw std::runtime_error("cannot write " + partial.string());
            std::filesystem::rename(partial, target);
        }
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        for (const auto& [name, text] : files) {
            std::printf("%s %d sites %.3f s\n", name.c_str(), cell.sites, seconds);
        }
    } catch (const pavise::InputError& error) {
        std::cerr << "pavise: " << error.what() << "\n";
        return 1;
    } catch (const std::exception& error) {
        std::cerr << "pavise: " << stick_path << ": " << error.what() << "\n";
        return 1;
    }
    return 0;
}
