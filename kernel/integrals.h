#pragma once

namespace ubiety {

// integral of 1 / sqrt(dx^2 + dy^2 + depth^2) over the rectangle, seen from (x, y)
double rect_integral_unchecked(double x1, double y1, double x2, double y2, double x, double y,
                               double depth);

double rect_integral(double x1, double y1, double x2, double y2, double x, double y, double depth);

// its derivative with respect to a positive depth, minus the solid angle
// that the rectangle subtends
double rect_slope_unchecked(double x1, double y1, double x2, double y2, double x, double y,
                            double depth);

double rect_slope(double x1, double y1, double x2, double y2, double x, double y, double depth);

}
