#include "panels.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace ubiety {

namespace {

const double slack = 1e-12;

// a side this finely divided is a mistake in the parameters, not a mesh
const double most_panels = 1e6;

}

std::vector<double> divide_side(double length, double shortest, int panels_across, double grading,
                                double largest)
{
    if (!std::isfinite(length) || !std::isfinite(shortest) || !std::isfinite(grading) ||
        !std::isfinite(largest))
        throw std::runtime_error("divide_side: every argument must be a finite number");
    if (!(shortest > 0.0) || length < shortest * (1.0 - slack))
        throw std::runtime_error("divide_side: need 0 < shortest <= length");
    if (panels_across < 1)
        throw std::runtime_error("divide_side: panels_across must be at least 1");
    if (!(grading >= 1.0))
        throw std::runtime_error("divide_side: grading must be at least 1");
    if (!(largest > 0.0))
        throw std::runtime_error("divide_side: the largest panel size must be positive");

    // edge panel so that the graded panels exactly span the shortest side
    double span = 0.0;
    for (int k = 0; k < panels_across; ++k)
        span += std::pow(grading, std::min(k, panels_across - 1 - k));
    double edge = shortest / span;

    std::vector<double> sizes;
    if (edge > largest) {
        double count = std::ceil(length / largest - 1e-9);
        if (count > most_panels)
            throw std::runtime_error("divide_side: more than a million panels on one side");
        sizes.assign(std::size_t(count), length / count);
        return sizes;
    }

    // ramps from both ends
    std::vector<double> ramp;
    double used = 0.0;
    double size = edge;
    while (size <= largest * (1.0 + slack) && 2.0 * (used + size) <= length * (1.0 + slack)) {
        ramp.push_back(size);
        used += size;
        size *= grading;
        if (double(ramp.size()) > most_panels)
            throw std::runtime_error("divide_side: more than a million panels on one side");
    }

    // equal middle panels, never smaller than the last ramp panel
    double middle = 0.0;
    double count = 0.0;
    while (true) {
        middle = length - 2.0 * used;
        count = middle > slack * length ? std::ceil(middle / largest - 1e-9) : 0.0;
        if (count > 0.0 && !ramp.empty() && middle / count < ramp.back() * (1.0 - slack)) {
            used -= ramp.back();
            ramp.pop_back();
            continue;
        }
        break;
    }
    if (count > most_panels)
        throw std::runtime_error("divide_side: more than a million panels on one side");

    sizes = ramp;
    for (double i = 0; i < count; ++i)
        sizes.push_back(middle / count);
    sizes.insert(sizes.end(), ramp.rbegin(), ramp.rend());
    return sizes;
}

}
