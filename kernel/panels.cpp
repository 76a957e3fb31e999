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

std::vector<double> divide_bottom(double low, double high, double thickness, double under_fraction,
                                  double reach_thicknesses)
{
    if (!std::isfinite(low) || !std::isfinite(high) || !std::isfinite(thickness) ||
        !std::isfinite(under_fraction) || !std::isfinite(reach_thicknesses))
        throw std::runtime_error("divide_bottom: every argument must be a finite number");
    if (!(high > low))
        throw std::runtime_error("divide_bottom: the contacts' span needs low < high");
    if (!(thickness > 0.0))
        throw std::runtime_error("divide_bottom: the chip thickness must be positive");
    if (!(under_fraction > 0.0) || under_fraction > 1.0)
        throw std::runtime_error("divide_bottom: under_fraction must lie in (0, 1]");
    if (!(reach_thicknesses > 0.0) || reach_thicknesses > 100.0)
        throw std::runtime_error("divide_bottom: the reach must lie in (0, 100] thicknesses");

    double largest = thickness / 4.0;
    double under = under_fraction * largest;
    double reach = reach_thicknesses * thickness;

    double count = std::ceil((high - low) / under * (1.0 - slack));
    if (count > most_panels)
        throw std::runtime_error("divide_bottom: more than a million panels on one side");
    count = std::max(count, 1.0);

    // outer panels grow from the inner size to the largest, then stay equal
    std::vector<double> outer;
    double used = 0.0;
    double size = under * 1.5;
    while (size < largest && used + size <= reach * (1.0 - slack)) {
        outer.push_back(size);
        used += size;
        size *= 1.5;
    }
    double rest = reach - used;
    double equal = std::ceil(rest / largest * (1.0 - slack));
    for (double i = 0; i < equal; ++i)
        outer.push_back(rest / equal);

    std::vector<double> edges;
    double at = low - reach;
    edges.push_back(at);
    for (std::size_t i = outer.size(); i-- > 0;)
        edges.push_back(at += outer[i]);
    edges.back() = low;
    for (double i = 1; i < count; ++i)
        edges.push_back(low + (high - low) * i / count);
    edges.push_back(high);
    at = high;
    for (double panel : outer)
        edges.push_back(at += panel);
    edges.back() = high + reach;
    return edges;
}

std::vector<double> bottom_frames(double x1, double y1, double x2, double y2, double near, double far,
                                  double growth, double narrowest)
{
    if (!std::isfinite(x1) || !std::isfinite(y1) || !std::isfinite(x2) || !std::isfinite(y2) ||
        !std::isfinite(near) || !std::isfinite(far) || !std::isfinite(growth))
        throw std::runtime_error("bottom_frames: every argument must be a finite number");
    if (!(x2 > x1) || !(y2 > y1))
        throw std::runtime_error("bottom_frames: the box needs x1 < x2 and y1 < y2");
    if (!(near > 0.0))
        throw std::runtime_error("bottom_frames: the near reach must be positive");
    if (!(growth > 0.0) || growth > 4.0)
        throw std::runtime_error("bottom_frames: the growth must lie in (0, 4]");

    if (!std::isfinite(narrowest) || narrowest < 0.0)
        throw std::runtime_error("bottom_frames: the narrowest frame must not be negative");

    // a far reach just past the near one gives no frame rather than a sliver
    std::vector<double> panels;
    if (!(far > near * (1.0 + slack)) || far - near < narrowest)
        return panels;

    // frame distances from the box grow by one ratio, evened out to end at far,
    // with the first frame no narrower than narrowest
    double steps = std::ceil(std::log(far / near) / std::log1p(growth) * (1.0 - slack));
    if (steps > most_panels)
        throw std::runtime_error("bottom_frames: more than a million frames");
    while (steps > 1.0 && near * (std::pow(far / near, 1.0 / steps) - 1.0) < narrowest)
        steps -= 1.0;
    double ratio = std::pow(far / near, 1.0 / steps);

    auto cut = [&panels](double a1, double b1, double a2, double b2, bool along_x, double size) {
        double length = along_x ? a2 - a1 : b2 - b1;
        double count = std::ceil(length / size * (1.0 - slack));
        if (count > most_panels)
            throw std::runtime_error("bottom_frames: more than a million panels on one side");
        double from = along_x ? a1 : b1;
        double to = along_x ? a2 : b2;
        for (double i = 0; i < count; ++i) {
            double start = from + length * i / count;
            double end = i + 1 == count ? to : from + length * (i + 1) / count;
            if (along_x)
                panels.insert(panels.end(), {start, b1, end, b2});
            else
                panels.insert(panels.end(), {a1, start, a2, end});
        }
    };

    double inner = near;
    for (double i = 1; i <= steps; ++i) {
        double outer = i == steps ? far : near * std::pow(ratio, i);
        double width = outer - inner;

        // front and back strips span the frame's whole width, the sides fit between them
        cut(x1 - outer, y1 - outer, x2 + outer, y1 - inner, true, width);
        cut(x1 - outer, y2 + inner, x2 + outer, y2 + outer, true, width);
        cut(x1 - outer, y1 - inner, x1 - inner, y2 + inner, false, width);
        cut(x2 + inner, y1 - inner, x2 + outer, y2 + inner, false, width);
        inner = outer;
    }
    return panels;
}

std::vector<double> clip_edges(const std::vector<double>& edges, double low, double high)
{
    if (!std::isfinite(low) || !std::isfinite(high) || !(high > low))
        throw std::runtime_error("clip_edges: the span needs finite low < high");
    if (edges.size() < 2)
        throw std::runtime_error("clip_edges: at least two edges are needed");
    for (std::size_t i = 0; i < edges.size(); ++i) {
        if (!std::isfinite(edges[i]))
            throw std::runtime_error("clip_edges: every edge must be a finite number");
        if (i && !(edges[i] > edges[i - 1]))
            throw std::runtime_error("clip_edges: the edges must increase");
    }
    if (edges.front() > low || edges.back() < high)
        throw std::runtime_error("clip_edges: the edges do not cover the span");

    std::vector<double> clipped{low};
    for (double edge : edges)
        if (edge > low && edge < high)
            clipped.push_back(edge);
    clipped.push_back(high);

    if (clipped.size() > 2 && clipped[1] - clipped[0] < 0.25 * (clipped[2] - clipped[1]))
        clipped.erase(clipped.begin() + 1);
    std::size_t last = clipped.size() - 1;
    if (clipped.size() > 2 && clipped[last] - clipped[last - 1] < 0.25 * (clipped[last - 1] - clipped[last - 2]))
        clipped.erase(clipped.begin() + (last - 1));
    return clipped;
}

}
