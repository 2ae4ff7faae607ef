#include "errors.hpp"
#include "stick.hpp"
#include "template.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <stdlib.h>
#include <sys/wait.h>

#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>

using namespace pavise;
using Catch::Matchers::ContainsSubstring;
namespace fs = std::filesystem;

namespace {

const std::string real_template = "tech/template.toml";

class Scratch {
public:
    Scratch()
    {
        std::string pattern = (fs::temp_directory_path() / "pavise-command-XXXXXX").string();
        if (!mkdtemp(pattern.data()))
            throw std::runtime_error("cannot make a scratch folder");
        path_ = pattern;
    }
    ~Scratch() { fs::remove_all(path_); }
    Scratch(const Scratch&) = delete;
    Scratch& operator=(const Scratch&) = delete;

    const fs::path& path() const { return path_; }

private:
    fs::path path_;
};

struct Run {
    int status = -1;
    std::string errors;
    std::set<std::string> written;  // file names left in the output folder
};

// the binary is built beside this test program
Run run_pavise(const std::string& stick, const Scratch& scratch)
{
    const fs::path binary = fs::read_symlink("/proc/self/exe").parent_path() / "pavise";
    const fs::path out = scratch.path() / "out";
    const fs::path errors = scratch.path() / "stderr";
    fs::create_directories(out);

    const std::string command = "'" + binary.string() + "' --template '" + real_template + "' --out '" +
                                out.string() + "' '" + stick + "' > /dev/null 2> '" + errors.string() + "'";
    Run result;
    const int status = std::system(command.c_str());
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    std::ifstream stream(errors);
    std::ostringstream text;
    text << stream.rdbuf();
    result.errors = text.str();
    for (const auto& entry : fs::directory_iterator(out))
        result.written.insert(entry.path().filename().string());
    return result;
}

}  // namespace

TEST_CASE("a malformed stick exits non-zero with its file and line and writes nothing", "[command]")
{
    const std::string stick = "tests/cases/generator/stick-column.stick";
    std::string where;
    try {
        load_stick(stick, load_template(real_template));
    } catch (const InputError& error) {
        where = error.file() + ":" + std::to_string(error.line()) + ":";
    }
    REQUIRE(!where.empty());

    Scratch scratch;
    const Run run = run_pavise(stick, scratch);

    CHECK(run.status != 0);
    CHECK_THAT(run.errors, ContainsSubstring(where));
    CHECK(run.written.empty());
}

TEST_CASE("an unroutable stick exits non-zero naming its file and writes nothing", "[command]")
{
    const std::string stick = "tests/cases/generator/unroutable.stick";
    Scratch scratch;
    const Run run = run_pavise(stick, scratch);

    CHECK(run.status != 0);
    CHECK_THAT(run.errors, ContainsSubstring(stick + ": unroutable net"));
    CHECK(run.written.empty());
}

TEST_CASE("a placement error names its stick once", "[command]")
{
    // the placer puts the path in its message and main puts it in front again
    const std::string stick = "tests/cases/generator/no-shared-net.stick";
    Scratch scratch;
    const Run run = run_pavise(stick, scratch);

    int mentions = 0;
    for (auto at = run.errors.find(stick); at != std::string::npos; at = run.errors.find(stick, at + 1))
        ++mentions;

    CHECK(run.status != 0);
    CHECK(mentions == 1);
    CHECK(run.written.empty());
}

TEST_CASE("a good stick writes one magic file for every personality", "[command]")
{
    const std::string stick = "cells/pavise_camo2_1/pavise_camo2_1.stick";
    std::set<std::string> expected;
    for (const Personality& personality : load_stick(stick, load_template(real_template)).personalities)
        expected.insert(personality.name + ".mag");
    REQUIRE(expected.size() == 2);

    Scratch scratch;
    const Run run = run_pavise(stick, scratch);

    CHECK(run.status == 0);
    CHECK(run.errors.empty());
    CHECK(run.written == expected);
}
