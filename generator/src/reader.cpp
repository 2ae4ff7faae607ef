#include "reader.hpp"

#include <cmath>
#include <fstream>
#include <sstream>

#include "errors.hpp"

namespace pavise {

toml::table parse_toml(const std::string& path) {
    std::ifstream stream(path);
    if (!stream) throw InputError(path, 0, "cannot read the file");
    try {
        return toml::parse(stream, path);
    } catch (const toml::parse_error& error) {
        throw InputError(path, static_cast<long>(error.source().begin.line),
                         "expected valid TOML: " + std::string(error.description()));
    }
}

TableReader::TableReader(const toml::table& table, std::string file, std::string name, double grid)
    : table_(&table), file_(std::move(file)), name_(std::move(name)), grid_(grid) {}

long TableReader::line() const { return static_cast<long>(table_->source().begin.line); }

long TableReader::line_of(const std::string& key) const {
    const toml::node* found = table_->get(key);
    return found ? static_cast<long>(found->source().begin.line) : line();
}

void TableReader::fail(const std::string& message) const {
    throw InputError(file_, line(), name_.empty() ? message : "[" + name_ + "] " + message);
}

void TableReader::fail_at(const std::string& key, const std::string& message) const {
    std::string where = name_.empty() ? key : name_ + "." + key;
    throw InputError(file_, line_of(key), where + ": " + message);
}

bool TableReader::has(const std::string& key) const { return table_->contains(key); }

const toml::node& TableReader::node(const std::string& key, const char* expected) const {
    const toml::node* found = table_->get(key);
    if (!found) fail(std::string("expected key '") + key + "' (" + expected + ")");
    return *found;
}

TableReader TableReader::table(const std::string& key) const {
    const toml::node& found = node(key, "a table");
    const toml::table* inner = found.as_table();
    if (!inner) fail_at(key, "expected a table");
    return TableReader(*inner, file_, name_.empty() ? key : name_ + "." + key, grid_);
}

std::vector<TableReader> TableReader::tables(const std::string& key) const {
    std::vector<TableReader> result;
    const toml::node* found = table_->get(key);
    if (!found) return result;
    const toml::array* array = found->as_array();
    if (!array) fail_at(key, "expected an array of tables ([[" + key + "]])");
    for (const toml::node& element : *array) {
        const toml::table* inner = element.as_table();
        if (!inner) fail_at(key, "expected an array of tables ([[" + key + "]])");
        result.emplace_back(*inner, file_, key, grid_);
    }
    return result;
}

std::string TableReader::text(const std::string& key) const {
    const toml::node& found = node(key, "a string");
    if (!found.is_string()) fail_at(key, "expected a string");
    return *found.value<std::string>();
}

std::string TableReader::text_or(const std::string& key, const std::string& fallback) const {
    return has(key) ? text(key) : fallback;
}

long long TableReader::integer(const std::string& key) const {
    const toml::node& found = node(key, "an integer");
    if (!found.is_integer()) fail_at(key, "expected an integer");
    return *found.value<long long>();
}

long long TableReader::integer_or(const std::string& key, long long fallback) const {
    return has(key) ? integer(key) : fallback;
}

double TableReader::number(const std::string& key) const {
    const toml::node& found = node(key, "a number");
    if (!found.is_number()) fail_at(key, "expected a number");
    return *found.value<double>();
}

Coord TableReader::length(const std::string& key) const {
    double value = number(key);
    if (grid_ <= 0) fail_at(key, "no grid to measure lengths on");
    double steps = value / grid_;
    Coord rounded = static_cast<Coord>(std::llround(steps));
    if (std::fabs(steps - static_cast<double>(rounded)) > 1e-6) {
        std::ostringstream message;
        message << "expected a length on the " << grid_ << " um grid, got " << value;
        fail_at(key, message.str());
    }
    return rounded;
}

std::vector<std::string> TableReader::texts(const std::string& key) const {
    const toml::node& found = node(key, "an array of strings");
    const toml::array* array = found.as_array();
    if (!array) fail_at(key, "expected an array of strings");
    std::vector<std::string> result;
    for (const toml::node& element : *array) {
        if (!element.is_string()) fail_at(key, "expected an array of strings");
        result.push_back(*element.value<std::string>());
    }
    return result;
}

std::vector<std::string> TableReader::keys() const {
    std::vector<std::string> result;
    for (const auto& [key, value] : *table_) result.emplace_back(key.str());
    return result;
}

void TableReader::only(const std::set<std::string>& known) const {
    for (const auto& [key, value] : *table_) {
        if (!known.count(std::string(key.str()))) fail_at(std::string(key.str()), "unknown key");
    }
}

}  // namespace pavise
