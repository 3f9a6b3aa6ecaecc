//------------------------------------------------------------------------------
// wrdata.cpp  reader for ngspice wrdata files with vector names
//------------------------------------------------------------------------------
#include "wrdata.h"

#include "parse.h"

#include <fstream>

WrData::WrData(const std::string& path, const std::vector<std::string>& columns)
    : path_(path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot open " + path);

    // header
    std::string line;
    std::vector<std::string> header;
    long line_number = 0;
    while (header.empty() && std::getline(file, line)) {
        ++line_number;
        header = split_fields(line);
    }
    if (header.empty())
        throw MeasureError(path + " is empty");
    if (header.front() != "time")
        throw MeasureError(path + ": first column is " + header.front() +
                           ", expected time (wrdata with wr_vecnames and wr_singlescale)");

    // column positions
    std::map<std::string, std::size_t> position;
    for (const std::string& name : columns) {
        std::size_t found = header.size();
        for (std::size_t i = 1; i < header.size(); ++i) {
            if (header[i] != name)
                continue;
            if (found != header.size())
                throw MeasureError(path + ": column " + name + " appears twice");
            found = i;
        }
        if (found == header.size())
            throw MeasureError(path + ": no column " + name);
        position[name] = found;
        columns_[name];
    }

    // rows
    std::vector<double> row(header.size());
    while (std::getline(file, line)) {
        ++line_number;
        std::vector<std::string> fields = split_fields(line);
        if (fields.empty())
            continue;

        std::string where = path + " line " + std::to_string(line_number);
        if (fields.size() != header.size())
            throw MeasureError(where + ": " + std::to_string(fields.size()) +
                               " fields, header has " + std::to_string(header.size()));
        for (std::size_t i = 0; i < fields.size(); ++i) {
            if (!parse_number(fields[i], row[i]))
                throw MeasureError(where + ": field " + fields[i] + " is not a number");
        }
        if (!time_.empty() && row[0] < time_.back())
            throw MeasureError(where + ": time goes backwards");

        time_.push_back(row[0]);
        for (const auto& [name, index] : position)
            columns_[name].push_back(row[index]);
    }

    if (time_.size() < 2)
        throw MeasureError(path + ": fewer than two data rows");
}

const std::vector<double>& WrData::column(const std::string& name) const
{
    auto found = columns_.find(name);
    if (found == columns_.end())
        throw MeasureError(path_ + ": column " + name + " was not read");
    return found->second;
}
