//------------------------------------------------------------------------------
// wrdata.h  reader for ngspice wrdata files with vector names
//------------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

class WrData {
public:
    // Reads time and the named columns. Every row is checked in full, so a
    // garbled field anywhere in the file is an error even in unused columns.
    WrData(const std::string& path, const std::vector<std::string>& columns);

    const std::string& path() const { return path_; }
    const std::vector<double>& time() const { return time_; }
    const std::vector<double>& column(const std::string& name) const;

    double first_time() const { return time_.front(); }
    double last_time() const { return time_.back(); }

private:
    std::string path_;
    std::vector<double> time_;
    std::map<std::string, std::vector<double>> columns_;
};
