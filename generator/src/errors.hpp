#pragma once

#include <stdexcept>
#include <string>

namespace pavise {

// bad stick or template: names the file and line
class InputError : public std::runtime_error {
public:
    InputError(const std::string& file, long line, const std::string& message)
        : std::runtime_error(file + ":" + std::to_string(line) + ": " + message), file_(file), line_(line) {}
    const std::string& file() const { return file_; }
    long line() const { return line_; }

private:
    std::string file_;
    long line_;
};

// a cell that cannot be drawn from valid input
class LayoutError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

}  // namespace pavise
