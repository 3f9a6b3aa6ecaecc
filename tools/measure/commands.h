//------------------------------------------------------------------------------
// commands.h  the measurements of letdiv-measure
//------------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

struct Figure {
    std::string name;
    std::string value;
};

using Figures = std::vector<Figure>;

// Each command measures everything first and returns its figures, so that an
// error part way through leaves nothing printed.
Figures measure_duty(const std::vector<std::string>& arguments);
Figures measure_strobe(const std::vector<std::string>& arguments);
Figures measure_phase(const std::vector<std::string>& arguments);
Figures measure_delay(const std::vector<std::string>& arguments);
Figures measure_average(const std::vector<std::string>& arguments);
Figures measure_lockpoint(const std::vector<std::string>& arguments);
Figures measure_compare(const std::vector<std::string>& arguments);
