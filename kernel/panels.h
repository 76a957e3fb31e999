#pragma once

#include <vector>

namespace ubiety {

// panel sizes along one side of a rectangle, graded from both ends
std::vector<double> divide_side(double length, double shortest, int panels_across, double grading,
                                double largest);

}
