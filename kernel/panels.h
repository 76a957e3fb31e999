#pragma once

#include <vector>

namespace ubiety {

// panel sizes along one side of a rectangle, graded from both ends
std::vector<double> divide_side(double length, double shortest, int panels_across, double grading,
                                double largest);

// edges of the bottom panels along one axis: equal panels of at most
// under_fraction * thickness / 4 over the contacts' span, then on each side
// panels growing by half each step and equal ones of at most thickness / 4,
// out to reach thicknesses beyond it
std::vector<double> divide_bottom(double low, double high, double thickness, double under_fraction,
                                  double reach = 3.0);

// bottom panels beyond the box grown by near, out to the box grown by far: a
// frame of panels about as long as the frame is wide at each distance, which
// grows by at most growth times itself from frame to frame; four numbers each
std::vector<double> bottom_frames(double x1, double y1, double x2, double y2, double near, double far,
                                  double growth, double narrowest = 0.0);

// edges cut to the span from low to high, which become the first and last
// edge; an end panel under a quarter of its neighbour joins it
std::vector<double> clip_edges(const std::vector<double>& edges, double low, double high);

}
