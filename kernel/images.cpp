#include "images.h"
#include "series.h"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

namespace ubiety {

namespace {

// lattice terms the tail fit must see in a row before it is trusted
const std::size_t settled_run = 8;

const double ratio_tolerance = 1e-6;
const double spacing_tolerance = 1e-7;

// image function F(k) of the stack as a series in exp(-k depth)
Series image_series(const std::vector<double>& thicknesses,
                    const std::vector<double>& resistivities, const SeriesLimits& limits)
{
    std::size_t layers = resistivities.size();
    if (layers == 1)
        return Series::constant(1.0);

    std::vector<double> reflection(layers - 1);
    for (std::size_t i = 0; i + 1 < layers; ++i) {
        double upper = 1.0 / resistivities[i];
        double lower = 1.0 / resistivities[i + 1];
        reflection[i] = (upper - lower) / (upper + lower);
    }

    // interfaces from the bottom up
    Series gamma = Series::constant(reflection[layers - 2]);
    for (std::size_t i = layers - 2; i-- > 0;) {
        Series below = product(gamma, Series::monomial(2.0 * thicknesses[i + 1], 1.0), limits);
        Series numerator = sum(Series::constant(reflection[i]), below, limits);
        gamma = product(numerator, geometric(below.scaled(-reflection[i]), limits), limits);
    }

    Series first = product(gamma, Series::monomial(2.0 * thicknesses[0], 1.0), limits);
    return product(sum(Series::constant(1.0), first, limits), geometric(first, limits), limits);
}

bool near(double a, double b, double tolerance)
{
    return std::fabs(a - b) <= tolerance * std::max(std::fabs(a), std::fabs(b));
}

std::string describe(double value)
{
    std::ostringstream text;
    text << value;
    return text.str();
}

// a0 and a2 of sum over n > last of c r^n / sqrt(rho^2 + (n step)^2)
void sum_tail(Tail& tail)
{
    double r = tail.r;
    long last = tail.last_index;

    double partial = 0.0;
    double power = 1.0;
    for (long n = 1; n <= last; ++n) {
        power *= r;
        partial += power / double(n);
    }
    tail.a0 = tail.c / tail.step * (-std::log1p(-r) - partial);

    // Li3(r) less its partial sum, summed term by term to keep its digits
    double remainder = 0.0;
    power = std::pow(r, double(last));
    for (long n = last + 1; n < last + 100000000L; ++n) {
        power *= r;
        double term = power / (double(n) * double(n) * double(n));
        remainder += term;
        if (std::fabs(term) <= 1e-18 * std::fabs(remainder) || power == 0.0)
            break;
    }
    tail.a2 = tail.c / (2.0 * tail.step * tail.step * tail.step) * remainder;
}

}

ImageSet build_images(const std::vector<double>& thicknesses,
                      const std::vector<double>& resistivities, double lateral)
{
    if (!(lateral > 0.0) || !std::isfinite(lateral))
        throw std::runtime_error("the lateral distance for the image set must be positive, got " +
                                 describe(lateral));

    ImageSet images;
    images.lateral = lateral;
    double explicit_depth = 10.0 * lateral;

    double thickest = 0.0;
    for (double thickness : thicknesses)
        thickest = std::max(thickest, thickness);

    // reach past the explicit depth so the tail has terms to be fitted on
    SeriesLimits limits{explicit_depth + 64.0 * thickest, NIMAGES + 256};
    Series series = image_series(thicknesses, resistivities, limits);

    std::vector<Term> terms;
    for (const Term& term : series.terms())
        if (term.depth < series.exact_to())
            terms.push_back(term);

    std::size_t explicit_count = 0;
    while (explicit_count < terms.size() && terms[explicit_count].depth < explicit_depth)
        ++explicit_count;

    bool finite = std::isinf(series.exact_to());
    if (!finite && series.exact_to() <= explicit_depth)
        throw std::runtime_error("the image series needs more than " + std::to_string(NIMAGES) +
                                 " terms to reach a depth of " + describe(explicit_depth) + " um");

    if (finite) {
        explicit_count = terms.size();
    } else {
        // fit on the deepest complete terms and walk back while they follow it
        std::size_t size = terms.size();
        if (size < settled_run)
            throw std::runtime_error("the image series has too few terms to fit its tail");
        const Term& last = terms[size - 1];
        const Term& before = terms[size - 2];
        double step = last.depth - before.depth;
        double r = last.coefficient / before.coefficient;
        if (!(step > 0.0) || !(std::fabs(r) < 1.0))
            throw std::runtime_error("the image series does not settle into a converging "
                                     "geometric sequence (ratio " + describe(r) + ")");
        double last_index = last.depth / step;
        if (std::fabs(last_index - std::round(last_index)) > 1e-6 * last_index)
            throw std::runtime_error("the deepest image terms do not lie on a depth lattice, "
                                     "so the tail is not summed");

        std::size_t start = size - 1;
        while (start > 0) {
            const Term& upper = terms[start - 1];
            const Term& lower = terms[start];
            double index = upper.depth / step;
            if (std::fabs(index - std::round(index)) > 1e-6 * std::max(1.0, index))
                break;
            if (!near(lower.depth - upper.depth, step, spacing_tolerance))
                break;
            if (!near(lower.coefficient / upper.coefficient, r, ratio_tolerance))
                break;
            --start;
        }
        if (size - start < settled_run)
            throw std::runtime_error("the image series does not settle into a geometric sequence "
                                     "on a depth lattice, so its tail is not summed");

        explicit_count = std::max(explicit_count, start);
        Tail& tail = images.tail;
        tail.step = step;
        tail.r = r;
        if (explicit_count < size)
            tail.last_index = std::lround(terms[explicit_count].depth / step) - 1;
        else
            tail.last_index = std::lround(last.depth / step);

        double reference = std::pow(std::fabs(r), std::round(last.depth / step));
        if (reference > 1e-200) {
            tail.c = last.coefficient / std::pow(r, std::round(last.depth / step));
            sum_tail(tail);
        }
    }

    if (explicit_count > NIMAGES)
        throw std::runtime_error("the image series needs more than " + std::to_string(NIMAGES) +
                                 " explicit terms");

    for (std::size_t i = 0; i < explicit_count; ++i) {
        images.weights.push_back(terms[i].coefficient);
        images.depths.push_back(terms[i].depth);
    }
    return images;
}

double image_sum(const ImageSet& images, double rho, bool with_tail)
{
    double total = 0.0;
    for (std::size_t n = 0; n < images.weights.size(); ++n)
        total += images.weights[n] / std::sqrt(rho * rho + images.depths[n] * images.depths[n]);
    if (with_tail)
        total += images.tail.a0 - images.tail.a2 * rho * rho;
    return total;
}

}
