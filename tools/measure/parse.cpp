//------------------------------------------------------------------------------
// parse.cpp  strict number parsing and field splitting
//------------------------------------------------------------------------------
#include "parse.h"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <sstream>

// The whole text must be a finite number, so "1.2x", "nan" and "inf" fail.
bool parse_number(const std::string& text, double& value)
{
    if (text.empty())
        return false;

    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    double parsed = std::strtod(begin, &end);
    if (end != begin + text.size() || errno == ERANGE || !std::isfinite(parsed))
        return false;

    value = parsed;
    return true;
}

bool parse_integer(const std::string& text, long& value)
{
    if (text.empty())
        return false;

    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    long parsed = std::strtol(begin, &end, 10);
    if (end != begin + text.size() || errno == ERANGE)
        return false;

    value = parsed;
    return true;
}

std::vector<std::string> split_fields(const std::string& line)
{
    std::vector<std::string> fields;
    std::istringstream stream(line);
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

std::string format_number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}
