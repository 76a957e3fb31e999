#include "integrals.h"

#include <cmath>
#include <stdexcept>

namespace ubiety {

namespace {

// antiderivative at corner offset (a, b); each term vanishes with its factor
double corner(double a, double b, double depth)
{
    double total = 0.0;
    double a2 = a * a;
    double b2 = b * b;
    double d2 = depth * depth;
    if (a != 0.0 && b != 0.0)
        total += a * std::asinh(b / std::sqrt(a2 + d2)) + b * std::asinh(a / std::sqrt(b2 + d2));
    if (depth != 0.0 && a != 0.0 && b != 0.0)
        total -= depth * std::atan(a * b / (depth * std::sqrt(a2 + b2 + d2)));
    return total;
}

// solid-angle antiderivative at corner offset (a, b)
double solid_corner(double a, double b, double depth)
{
    if (a == 0.0 || b == 0.0)
        return 0.0;
    return std::atan(a * b / (depth * std::sqrt(a * a + b * b + depth * depth)));
}

}

double rect_slope_unchecked(double x1, double y1, double x2, double y2, double x, double y,
                            double depth)
{
    double ax = x1 - x;
    double bx = x2 - x;
    double ay = y1 - y;
    double by = y2 - y;
    return -(solid_corner(bx, by, depth) - solid_corner(ax, by, depth) - solid_corner(bx, ay, depth) +
             solid_corner(ax, ay, depth));
}

double rect_slope(double x1, double y1, double x2, double y2, double x, double y, double depth)
{
    if (!std::isfinite(x1) || !std::isfinite(y1) || !std::isfinite(x2) || !std::isfinite(y2) ||
        !std::isfinite(x) || !std::isfinite(y) || !std::isfinite(depth))
        throw std::runtime_error("rect_slope: every argument must be a finite number");
    if (!(x2 > x1) || !(y2 > y1))
        throw std::runtime_error("rect_slope: the rectangle needs x1 < x2 and y1 < y2");
    if (!(depth > 0.0))
        throw std::runtime_error("rect_slope: the depth must be positive");
    return rect_slope_unchecked(x1, y1, x2, y2, x, y, depth);
}

double rect_integral_unchecked(double x1, double y1, double x2, double y2, double x, double y,
                               double depth)
{
    double ax = x1 - x;
    double bx = x2 - x;
    double ay = y1 - y;
    double by = y2 - y;
    return corner(bx, by, depth) - corner(ax, by, depth) - corner(bx, ay, depth) + corner(ax, ay, depth);
}

double rect_integral(double x1, double y1, double x2, double y2, double x, double y, double depth)
{
    if (!std::isfinite(x1) || !std::isfinite(y1) || !std::isfinite(x2) || !std::isfinite(y2) ||
        !std::isfinite(x) || !std::isfinite(y) || !std::isfinite(depth))
        throw std::runtime_error("rect_integral: every argument must be a finite number");
    if (!(x2 > x1) || !(y2 > y1))
        throw std::runtime_error("rect_integral: the rectangle needs x1 < x2 and y1 < y2");
    if (depth < 0.0)
        throw std::runtime_error("rect_integral: the depth must not be negative");
    return rect_integral_unchecked(x1, y1, x2, y2, x, y, depth);
}

}
