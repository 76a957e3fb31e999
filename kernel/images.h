#pragma once

#include <cstddef>
#include <vector>

namespace ubiety {

constexpr std::size_t NIMAGES = 4000;

// far images w_n = c r^n at depth n * step for every n > last_index,
// summed as a0 - a2 * rho^2
struct Tail {
    double c = 0.0;
    double r = 0.0;
    double step = 0.0;
    long last_index = 0;
    double a0 = 0.0;
    double a2 = 0.0;
};

struct ImageSet {
    std::vector<double> weights;
    std::vector<double> depths;
    Tail tail;
    double lateral = 0.0;
};

// thicknesses of every layer but the last, resistivities of every layer
ImageSet build_images(const std::vector<double>& thicknesses,
                      const std::vector<double>& resistivities, double lateral);

// sum of w_n / sqrt(rho^2 + d_n^2) plus the tail, without the rho_1 / (2 pi) factor
double image_sum(const ImageSet& images, double rho, bool with_tail);

}
