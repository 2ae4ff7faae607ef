#pragma once

#include <string>

#include "layout.hpp"

namespace pavise {

// text of a magic .mag for one personality
std::string write_mag(const Cell& cell, const Personality& personality);

}  // namespace pavise
