//------------------------------------------------------------------------------
// edges.h  threshold crossings, time windows and phase wrapping
//------------------------------------------------------------------------------
#pragma once

#include <optional>
#include <string>
#include <vector>

class WrData;

enum class Edge { rise, fall };

Edge parse_edge(const std::string& text);

// Times at which value crosses threshold in the given direction, found by
// linear interpolation between the two samples on either side.
std::vector<double> crossings(const std::vector<double>& time,
                              const std::vector<double>& value,
                              double threshold, Edge edge);

struct Window {
    double from;
    double to;

    bool contains(double t) const { return t >= from && t <= to; }
};

// Defaults to the whole record. A window that is empty or reaches outside the
// record is an error, because a short simulation would otherwise pass with
// fewer cycles than the bench asked for.
Window resolve_window(const WrData& data, std::optional<double> from,
                      std::optional<double> to);

std::vector<double> inside(const std::vector<double>& times, const Window& window);

// Wraps value into [centre - period/2, centre + period/2).
double wrap(double value, double centre, double period);
