#pragma once

#include <complex>
#include <cstddef>
#include <vector>

namespace ubiety {

constexpr std::size_t NIMAGES = 4000;

// far images w_n = c r^n at depth offset + n * step for every n > last_index,
// summed as a0 - a2 * rho^2, and their depth derivative as -a1 + a3 * rho^2.
// Where the weights never settle into one ratio, c is zero and r the largest
// ratio size; the far images are then the sequences amplitude_i ratio_i^(n -
// last_index), and the moments also hold the complete terms from the explicit
// ones to last_index.
struct Tail {
    double c = 0.0;
    double r = 0.0;
    double step = 0.0;
    long last_index = 0;
    double a0 = 0.0;
    double a2 = 0.0;
    double offset = 0.0;
    double a1 = 0.0;
    double a3 = 0.0;
    std::vector<std::complex<double>> ratios;
    std::vector<std::complex<double>> amplitudes;
    // the complete terms between the explicit ones and the sequences of a tail
    // of several sequences, as they are
    std::vector<double> window_weights;
    std::vector<double> window_depths;
};

// source and observer planes of an image series: both on the surface, the
// surface and the chip bottom, or both on the chip bottom
enum class Path { surface, transfer, bottom };

struct ImageSet {
    std::vector<double> weights;
    std::vector<double> depths;
    Tail tail;
    double lateral = 0.0;
};

// thicknesses of every layer but the last, resistivities of every layer; the
// chip bottom lies at depth in the last layer, which the semispace extends
ImageSet build_images(const std::vector<double>& thicknesses,
                      const std::vector<double>& resistivities, double lateral,
                      Path path = Path::surface, double depth = 0.0);

// images of the path from the chip bottom up to the surface, built by upward
// transmission for a source of 1 / (4 pi sigma_last); by reciprocity they equal
// the transfer images times 2 rho_1 / rho_last
ImageSet build_upward_images(const std::vector<double>& thicknesses,
                             const std::vector<double>& resistivities, double lateral, double depth);

// The tail summed term by term at a lateral distance rho, where its expansion
// in rho^2 no longer holds: with slope false the sum of w / sqrt(rho^2 + d^2),
// with slope true the sum of w d / (rho^2 + d^2)^(3/2), and in derivative its
// derivative in rho. Each sequence is summed until a bound on its remainder
// falls under 1e-13 of the first image's term, at most 1,000,000 terms.
double tail_at(const Tail& tail, double rho, bool slope, double& derivative);

// the explicit images of the set and its tail summed term by term at rho, the
// images at depth 0 left out where below_only is set
double images_at(const ImageSet& images, double rho, bool slope, bool below_only, double& derivative);

// sum of w_n / sqrt(rho^2 + d_n^2) plus the tail, without the rho_1 / (2 pi) factor
double image_sum(const ImageSet& images, double rho, bool with_tail);

// sum of w_n d/dd (1 / sqrt(rho^2 + d^2)) over the images below depth 0, with the tail
double image_slope(const ImageSet& images, double rho);

}
