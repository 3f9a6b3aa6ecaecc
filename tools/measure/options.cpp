//------------------------------------------------------------------------------
// options.cpp  command-line options of letdiv-measure
//------------------------------------------------------------------------------
#include "options.h"

#include "parse.h"

Options::Options(const std::vector<std::string>& arguments, const std::set<std::string>& allowed)
{
    for (std::size_t i = 0; i < arguments.size(); ++i) {
        const std::string& argument = arguments[i];

        if (argument.rfind("--", 0) != 0) {
            if (!file_.empty())
                throw MeasureError("unexpected argument " + argument);
            file_ = argument;
            continue;
        }

        std::string name = argument.substr(2);
        if (allowed.count(name) == 0)
            throw MeasureError("unknown option " + argument);
        if (values_.count(name) != 0)
            throw MeasureError("option " + argument + " given twice");
        if (i + 1 == arguments.size())
            throw MeasureError("option " + argument + " needs a value");
        values_[name] = arguments[++i];
    }

    if (file_.empty())
        throw MeasureError("no data file given");
}

std::string Options::text(const std::string& name) const
{
    auto found = values_.find(name);
    if (found == values_.end())
        throw MeasureError("option --" + name + " is required");
    return found->second;
}

std::optional<std::string> Options::optional_text(const std::string& name) const
{
    auto found = values_.find(name);
    if (found == values_.end())
        return std::nullopt;
    return found->second;
}

double Options::number(const std::string& name) const
{
    double value = 0;
    if (!parse_number(text(name), value))
        throw MeasureError("option --" + name + " is not a number: " + text(name));
    return value;
}

std::optional<double> Options::optional_number(const std::string& name) const
{
    if (values_.count(name) == 0)
        return std::nullopt;
    return number(name);
}

long Options::positive_integer(const std::string& name, long fallback) const
{
    auto given = optional_text(name);
    if (!given)
        return fallback;

    long value = 0;
    if (!parse_integer(*given, value) || value < 1)
        throw MeasureError("option --" + name + " must be a positive integer, not " + *given);
    return value;
}
