//------------------------------------------------------------------------------
// parse.h  strict number parsing and the measurement error type
//------------------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

// Any input that stops a figure from being measured throws this. main()
// reports it on stderr and exits with status 2 before any figure is printed.
struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

bool parse_number(const std::string& text, double& value);
bool parse_integer(const std::string& text, long& value);

std::vector<std::string> split_fields(const std::string& line);

// message text, nine significant digits
std::string format_number(double value);
