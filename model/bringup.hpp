#pragma once

#include "params.hpp"
#include "runs.hpp"

#include <string>
#include <vector>

// the bring-up code of sw/ run over the APB port of the model, every case or those named
std::vector<Case> bringup(const Params& p, const std::vector<std::string>& names);
