#pragma once

#include <set>
#include <string>
#include <vector>

#include <toml++/toml.hpp>

#include "geometry.hpp"

namespace pavise {

toml::table parse_toml(const std::string& path);

// one table of an input file; every complaint names the file and a line
class TableReader {
public:
    TableReader(const toml::table& table, std::string file, std::string name, double grid);

    bool has(const std::string& key) const;
    TableReader table(const std::string& key) const;
    std::vector<TableReader> tables(const std::string& key) const;
    std::string text(const std::string& key) const;
    std::string text_or(const std::string& key, const std::string& fallback) const;
    long long integer(const std::string& key) const;
    long long integer_or(const std::string& key, long long fallback) const;
    double number(const std::string& key) const;
    Coord length(const std::string& key) const;
    std::vector<std::string> texts(const std::string& key) const;
    std::vector<std::string> keys() const;

    // reject keys this table does not know
    void only(const std::set<std::string>& known) const;

    [[noreturn]] void fail(const std::string& message) const;
    [[noreturn]] void fail_at(const std::string& key, const std::string& message) const;
    long line() const;
    long line_of(const std::string& key) const;
    const std::string& file() const { return file_; }
    double grid() const { return grid_; }
    void set_grid(double grid) { grid_ = grid; }

private:
    const toml::node& node(const std::string& key, const char* expected) const;

    const toml::table* table_;
    std::string file_;
    std::string name_;
    double grid_;
};

}  // namespace pavise
