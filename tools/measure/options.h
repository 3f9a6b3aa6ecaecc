//------------------------------------------------------------------------------
// options.h  command-line options of letdiv-measure
//------------------------------------------------------------------------------
#pragma once

#include <map>
#include <optional>
#include <set>
#include <string>
#include <vector>

// One positional FILE and --name value pairs in any order. Every option takes
// a value, and an option given twice or not in the allowed set is an error.
class Options {
public:
    Options(const std::vector<std::string>& arguments, const std::set<std::string>& allowed);

    const std::string& file() const { return file_; }

    std::string text(const std::string& name) const;
    double number(const std::string& name) const;
    std::optional<double> optional_number(const std::string& name) const;
    long positive_integer(const std::string& name, long fallback) const;
    std::optional<std::string> optional_text(const std::string& name) const;

private:
    std::string file_;
    std::map<std::string, std::string> values_;
};
