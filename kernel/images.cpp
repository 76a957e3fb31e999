#include "images.h"
#include "series.h"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>
#include <complex>
#include <limits>
#include <sstream>
#include <stdexcept>

namespace ubiety {

namespace {

// lattice terms the tail fit must see in a row before it is trusted
const std::size_t settled_run = 8;

const double ratio_tolerance = 1e-6;
const double spacing_tolerance = 1e-7;

// a tail of several sequences: the longest recurrence taken, the terms of one
// sequence summed at most, the bound on the remainder of them all against 1 / L,
// and the misfit allowed of the fitted amplitudes against the largest term
const std::size_t most_order = 256;
const long most_tail_terms = 1000000;
const double tail_tolerance = 1e-12;
const double fit_tolerance = 1e-9;

std::vector<double> reflections(const std::vector<double>& resistivities)
{
    std::size_t layers = resistivities.size();
    std::vector<double> reflection(layers - 1);
    for (std::size_t i = 0; i + 1 < layers; ++i) {
        double upper = 1.0 / resistivities[i];
        double lower = 1.0 / resistivities[i + 1];
        reflection[i] = (upper - lower) / (upper + lower);
    }
    return reflection;
}

// denominator D of every image function of the stack, a finite series: the
// reflection seen from the last layer looking up, built as numerator over D
Series resonance(const std::vector<double>& thicknesses, const std::vector<double>& resistivities)
{
    SeriesLimits whole{std::numeric_limits<double>::infinity(), std::numeric_limits<std::size_t>::max()};
    std::vector<double> reflection = reflections(resistivities);
    Series numerator = Series::constant(1.0);
    Series denominator = Series::constant(1.0);
    for (std::size_t j = 0; j < reflection.size(); ++j) {
        double upward = -reflection[j];
        Series seen = product(numerator, Series::monomial(2.0 * thicknesses[j], 1.0), whole);
        numerator = sum(denominator.scaled(upward), seen, whole);
        denominator = sum(denominator, seen.scaled(upward), whole);
    }
    return denominator;
}

// image function F(k) of the stack as a series in exp(-k depth)
Series image_series(const std::vector<double>& thicknesses,
                    const std::vector<double>& resistivities, const SeriesLimits& limits)
{
    std::size_t layers = resistivities.size();
    if (layers == 1)
        return Series::constant(1.0);

    std::vector<double> reflection = reflections(resistivities);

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

// surface source seen at the chip bottom: every interface passes the wave down
// with (1 + r) / (1 + r E), E the reflection of what lies below it
Series transfer_series(const std::vector<double>& thicknesses,
                       const std::vector<double>& resistivities, double depth,
                       const SeriesLimits& limits)
{
    std::size_t layers = resistivities.size();
    Series result = Series::monomial(depth, 1.0);
    if (layers == 1)
        return result;

    std::vector<double> reflection = reflections(resistivities);
    Series gamma = Series::constant(reflection[layers - 2]);
    result = result.scaled(1.0 + reflection[layers - 2]);
    for (std::size_t i = layers - 2; i-- > 0;) {
        Series below = product(gamma, Series::monomial(2.0 * thicknesses[i + 1], 1.0), limits);
        Series passed = geometric(below.scaled(-reflection[i]), limits);
        result = product(result, passed, limits).scaled(1.0 + reflection[i]);
        gamma = product(sum(Series::constant(reflection[i]), below, limits), passed, limits);
    }
    Series first = product(gamma, Series::monomial(2.0 * thicknesses[0], 1.0), limits);
    return product(result, geometric(first, limits), limits);
}

// reflection seen from the last layer looking up at its top, the surface
// reflecting with +1
Series upward_reflection(const std::vector<double>& thicknesses,
                         const std::vector<double>& resistivities, const SeriesLimits& limits)
{
    std::vector<double> reflection = reflections(resistivities);
    Series up = Series::constant(1.0);
    for (std::size_t j = 0; j < reflection.size(); ++j) {
        double upward = -reflection[j];
        Series seen = product(up, Series::monomial(2.0 * thicknesses[j], 1.0), limits);
        up = product(sum(Series::constant(upward), seen, limits), geometric(seen.scaled(-upward), limits),
                     limits);
    }
    return up;
}

double top_of_last(const std::vector<double>& thicknesses, std::size_t layers)
{
    double top = 0.0;
    for (std::size_t j = 0; j + 1 < layers; ++j)
        top += thicknesses[j];
    return top;
}

// source and observer at the chip bottom: the direct term and its reflection
// from the layers above
Series bottom_series(const std::vector<double>& thicknesses,
                     const std::vector<double>& resistivities, double depth,
                     const SeriesLimits& limits)
{
    double top = top_of_last(thicknesses, resistivities.size());
    Series up = upward_reflection(thicknesses, resistivities, limits);
    Series reflected = product(up, Series::monomial(2.0 * (depth - top), 1.0), limits);
    return sum(Series::constant(1.0), reflected, limits);
}

// bottom source seen at the surface, by upward transmission and the surface's doubling
Series upward_series(const std::vector<double>& thicknesses,
                     const std::vector<double>& resistivities, double depth,
                     const SeriesLimits& limits)
{
    std::size_t layers = resistivities.size();
    std::vector<double> reflection = reflections(resistivities);
    double top = top_of_last(thicknesses, layers);
    Series result = Series::monomial(depth - top, 2.0);

    // reflection at the top of each layer, from the surface down
    std::vector<Series> above{Series::constant(1.0)};
    for (std::size_t j = 0; j < reflection.size(); ++j) {
        double upward = -reflection[j];
        Series seen = product(above.back(), Series::monomial(2.0 * thicknesses[j], 1.0), limits);
        above.push_back(product(sum(Series::constant(upward), seen, limits),
                                geometric(seen.scaled(-upward), limits), limits));
    }
    for (std::size_t j = reflection.size(); j-- > 0;) {
        double upward = -reflection[j];
        Series seen = product(above[j], Series::monomial(2.0 * thicknesses[j], 1.0), limits);
        Series passed = geometric(seen.scaled(-upward), limits);
        result = product(product(result, passed, limits), Series::monomial(thicknesses[j], 1.0 + upward),
                         limits);
    }
    return result;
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

// every moment of a tail off the origin of its lattice, summed term by term;
// a surface tail keeps the closed forms of a0 and a2 above
void sum_tail_moments(Tail& tail, bool closed_form)
{
    double sums[4] = {0.0, 0.0, 0.0, 0.0};
    double power = std::pow(tail.r, double(tail.last_index));
    for (long n = tail.last_index + 1; n < tail.last_index + 100000000L; ++n) {
        power *= tail.r;
        double depth = tail.offset + double(n) * tail.step;
        double term = tail.c * power / depth;
        sums[0] += term;
        sums[1] += term / depth;
        sums[2] += term / (2.0 * depth * depth);
        sums[3] += 1.5 * term / (depth * depth * depth);
        if (std::fabs(term) <= 1e-18 * std::fabs(sums[0]) || power == 0.0)
            break;
    }
    if (!closed_form) {
        tail.a0 = sums[0];
        tail.a2 = sums[2];
    }
    tail.a1 = sums[1];
    tail.a3 = sums[3];
}

// the deepest complete terms as one geometric sequence c r^n on a depth
// lattice, walked back while they follow it; false where they never settle
// into one ratio
bool settle_one(const std::vector<Term>& terms, bool on_origin, std::size_t& explicit_count, Tail& tail)
{
    std::size_t size = terms.size();
    const Term& last = terms[size - 1];
    const Term& before = terms[size - 2];
    double step = last.depth - before.depth;
    double r = last.coefficient / before.coefficient;
    if (!(step > 0.0) || !(std::fabs(r) < 1.0))
        return false;

    // a series through the chip bottom lies on a lattice shifted off the origin
    double offset = 0.0;
    if (!on_origin) {
        offset = last.depth - std::floor(last.depth / step + 1e-9) * step;
        if (offset < 1e-9 * step)
            offset = 0.0;
    }
    double last_index = (last.depth - offset) / step;
    if (std::fabs(last_index - std::round(last_index)) > 1e-6 * last_index)
        return false;

    std::size_t start = size - 1;
    while (start > 0) {
        const Term& upper = terms[start - 1];
        const Term& lower = terms[start];
        double index = (upper.depth - offset) / step;
        if (std::fabs(index - std::round(index)) > 1e-6 * std::max(1.0, index))
            break;
        if (!near(lower.depth - upper.depth, step, spacing_tolerance))
            break;
        if (!near(lower.coefficient / upper.coefficient, r, ratio_tolerance))
            break;
        --start;
    }
    if (size - start < settled_run)
        return false;

    explicit_count = std::max(explicit_count, start);
    tail.step = step;
    tail.r = r;
    tail.offset = offset;
    if (explicit_count < size)
        tail.last_index = std::lround((terms[explicit_count].depth - offset) / step) - 1;
    else
        tail.last_index = std::lround(last_index);

    double reference = std::pow(std::fabs(r), std::round(last_index));
    if (reference > 1e-200) {
        tail.c = last.coefficient / std::pow(r, std::round(last_index));
        if (on_origin)
            sum_tail(tail);
        sum_tail_moments(tail, on_origin);
    }
    return true;
}

// Euclid's algorithm on two depths, where a remainder within the tolerance of
// zero or of the divisor counts as none
double common_step(double a, double b, double tolerance)
{
    if (a < b)
        std::swap(a, b);
    while (b > tolerance) {
        double rest = std::fmod(a, b);
        if (b - rest <= tolerance)
            rest = 0.0;
        a = b;
        b = rest;
    }
    return a;
}

// The weights of F = N / D on the lattice of D obey the recurrence of D once
// past the degree of N, so far out they are a sum of geometric sequences, one
// for each root of D's characteristic polynomial. Their amplitudes are fitted
// on the deepest complete terms, which stay in the tail as they are, and every
// sequence is summed term by term past them until a bound on its remainder
// falls under its share of the tolerance.
void settle_several(const std::vector<Term>& terms, const Series& resonance, double lateral, bool on_origin,
                    std::size_t explicit_count, Tail& tail)
{
    // lattice and recurrence of the layers
    const std::vector<Term>& polynomial = resonance.terms();
    double deepest = polynomial.back().depth;
    double tolerance = 1e-9 * deepest;
    double step = 0.0;
    for (const Term& term : polynomial)
        if (term.depth > tolerance)
            step = step == 0.0 ? term.depth : common_step(step, term.depth, tolerance);
    double steps = deepest / step;
    if (!(steps <= double(most_order) + 0.5))
        throw std::runtime_error("the image weights of the stack recur over " + describe(std::round(steps)) +
                                 " depth steps of " + describe(step) + " um, more than " +
                                 std::to_string(most_order) + ", so the tail is not summed");
    std::size_t order = std::size_t(std::lround(steps));
    std::vector<double> recurrence(order + 1, 0.0);
    for (const Term& term : polynomial) {
        double index = term.depth / step;
        if (std::fabs(index - std::round(index)) > 1e-6 * std::max(1.0, index))
            throw std::runtime_error("the layer thicknesses share no depth step, so the tail is not summed");
        recurrence[std::size_t(std::lround(index))] += term.coefficient;
    }

    // the deepest complete terms on that lattice
    const Term& last = terms.back();
    double offset = 0.0;
    if (!on_origin) {
        offset = last.depth - std::floor(last.depth / step + 1e-9) * step;
        if (offset < 1e-9 * step)
            offset = 0.0;
    }
    long last_index = std::lround((last.depth - offset) / step);
    long window = 2 * long(order);
    long first = last_index - window + 1;
    if (first < long(order))
        throw std::runtime_error("the image series has " + std::to_string(last_index + 1) +
                                 " complete lattice terms, under three times the " + std::to_string(order) +
                                 " steps of its recurrence, so its tail is not summed");
    Eigen::VectorXcd known = Eigen::VectorXcd::Zero(window);
    for (std::size_t i = terms.size(); i-- > 0;) {
        double index = (terms[i].depth - offset) / step;
        if (index < double(first) - 0.5)
            break;
        if (std::fabs(index - std::round(index)) > 1e-6 * index)
            throw std::runtime_error("the deepest image terms do not lie on the depth lattice of the layers, "
                                     "so the tail is not summed");
        known(std::lround(index) - first) = terms[i].coefficient;
    }

    // roots of lambda^m + D_1 lambda^(m-1) + ... + D_m from the companion matrix
    Eigen::MatrixXd companion = Eigen::MatrixXd::Zero(order, order);
    for (std::size_t j = 0; j < order; ++j)
        companion(0, j) = -recurrence[j + 1] / recurrence[0];
    for (std::size_t i = 1; i < order; ++i)
        companion(i, i - 1) = 1.0;
    Eigen::EigenSolver<Eigen::MatrixXd> solver(companion, false);
    if (solver.info() != Eigen::Success)
        throw std::runtime_error("the roots of the image recurrence were not found, so the tail is not summed");
    Eigen::VectorXcd ratios = solver.eigenvalues();
    double largest = 0.0;
    for (Eigen::Index i = 0; i < ratios.size(); ++i)
        largest = std::max(largest, std::abs(ratios(i)));
    if (!(largest < 1.0))
        throw std::runtime_error("the image recurrence has a root of size " + describe(largest) +
                                 ", so the image series does not converge");

    // amplitudes at the first term of the window, checked against all of it
    Eigen::MatrixXcd powers(window, order);
    for (std::size_t i = 0; i < order; ++i) {
        std::complex<double> power = 1.0;
        for (long k = 0; k < window; ++k) {
            powers(k, i) = power;
            power *= ratios(i);
        }
    }
    Eigen::VectorXcd amplitudes = powers.colPivHouseholderQr().solve(known);
    double misfit = (powers * amplitudes - known).cwiseAbs().maxCoeff();
    double scale = known.cwiseAbs().maxCoeff();
    if (!(misfit <= fit_tolerance * scale))
        throw std::runtime_error("the deepest image terms do not follow the " + std::to_string(order) +
                                 " roots of the image recurrence (misfit " + describe(misfit / scale) +
                                 " of the largest), so the tail is not summed");

    // complete terms past the explicit ones, as they are
    double sums[4] = {0.0, 0.0, 0.0, 0.0};
    tail.window_weights.clear();
    tail.window_depths.clear();
    for (std::size_t i = explicit_count; i < terms.size(); ++i) {
        double depth = terms[i].depth;
        tail.window_weights.push_back(terms[i].coefficient);
        tail.window_depths.push_back(depth);
        double term = terms[i].coefficient / depth;
        sums[0] += term;
        sums[1] += term / depth;
        sums[2] += term / (2.0 * depth * depth);
        sums[3] += 1.5 * term / (depth * depth * depth);
    }

    // each sequence past the window, the remainder from term n at most
    // |c| |r|^n / ((1 - |r|) d_n) as every deeper term is further down
    double share = tail_tolerance / (lateral * double(order));
    tail.ratios.clear();
    tail.amplitudes.clear();
    for (std::size_t i = 0; i < order; ++i) {
        std::complex<double> ratio = ratios(i);
        std::complex<double> amplitude = amplitudes(i) * std::pow(ratio, double(window - 1));
        tail.ratios.push_back(ratio);
        tail.amplitudes.push_back(amplitude);

        double size = std::abs(ratio);
        double magnitude = std::abs(amplitude);
        std::complex<double> power = amplitude;
        std::complex<double> partial[4];
        for (long n = 1;; ++n) {
            double depth = offset + double(last_index + n) * step;
            magnitude *= size;
            if (magnitude <= share * (1.0 - size) * depth)
                break;
            if (n > most_tail_terms)
                throw std::runtime_error("the image tail needs more than " + std::to_string(most_tail_terms) +
                                         " terms of a sequence of ratio size " + describe(size) +
                                         " to fall under " + describe(tail_tolerance) + " / L at L = " +
                                         describe(lateral) + " um, so it is not summed");
            power *= ratio;
            std::complex<double> term = power / depth;
            partial[0] += term;
            partial[1] += term / depth;
            partial[2] += term / (2.0 * depth * depth);
            partial[3] += 1.5 * term / (depth * depth * depth);
        }
        for (int p = 0; p < 4; ++p)
            sums[p] += partial[p].real();
    }

    tail.c = 0.0;
    tail.r = largest;
    tail.step = step;
    tail.offset = offset;
    tail.last_index = last_index;
    tail.a0 = sums[0];
    tail.a1 = sums[1];
    tail.a2 = sums[2];
    tail.a3 = sums[3];
}

ImageSet settle_images(const Series& series, const Series& resonance, double lateral, bool on_origin)
{
    ImageSet images;
    images.lateral = lateral;
    double explicit_depth = 10.0 * lateral;

    std::vector<Term> terms;
    for (const Term& term : series.terms())
        if (term.depth < series.exact_to())
            terms.push_back(term);

    // terms that have decayed to nothing end the series, since the ratio of
    // two denormal coefficients is no ratio of the sequence
    bool decayed = false;
    if (!terms.empty()) {
        double largest = 0.0;
        for (const Term& term : terms)
            largest = std::max(largest, std::fabs(term.coefficient));
        while (!terms.empty() && std::fabs(terms.back().coefficient) < 1e-100 * largest) {
            terms.pop_back();
            decayed = true;
        }
    }

    std::size_t explicit_count = 0;
    while (explicit_count < terms.size() && terms[explicit_count].depth < explicit_depth)
        ++explicit_count;

    bool finite = std::isinf(series.exact_to()) || decayed;
    if (!finite && series.exact_to() <= explicit_depth)
        throw std::runtime_error("the image series needs more than " + std::to_string(NIMAGES) +
                                 " terms to reach a depth of " + describe(explicit_depth) + " um");

    if (finite) {
        explicit_count = terms.size();
    } else {
        if (terms.size() < settled_run)
            throw std::runtime_error("the image series has too few terms to fit its tail");
        if (!settle_one(terms, on_origin, explicit_count, images.tail))
            settle_several(terms, resonance, lateral, on_origin, explicit_count, images.tail);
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

SeriesLimits limits_for(const std::vector<double>& thicknesses, double lateral, double depth)
{
    if (!(lateral > 0.0) || !std::isfinite(lateral))
        throw std::runtime_error("the lateral distance for the image set must be positive, got " +
                                 describe(lateral));
    double thickest = 0.0;
    for (double thickness : thicknesses)
        thickest = std::max(thickest, thickness);

    // reach past the explicit depth so the tail has terms to be fitted on
    return {10.0 * lateral + 2.0 * depth + 64.0 * thickest, NIMAGES + 256};
}

void check_depth(const std::vector<double>& thicknesses, std::size_t layers, double depth)
{
    double top = top_of_last(thicknesses, layers);
    if (!std::isfinite(depth) || !(depth > top))
        throw std::runtime_error("the chip bottom at " + describe(depth) +
                                 " um must lie below the top of the last layer at " + describe(top) + " um");
}

}

ImageSet build_images(const std::vector<double>& thicknesses,
                      const std::vector<double>& resistivities, double lateral, Path path, double depth)
{
    if (path == Path::surface) {
        SeriesLimits limits = limits_for(thicknesses, lateral, 0.0);
        return settle_images(image_series(thicknesses, resistivities, limits),
                             resonance(thicknesses, resistivities), lateral, true);
    }
    check_depth(thicknesses, resistivities.size(), depth);
    SeriesLimits limits = limits_for(thicknesses, lateral, depth);
    Series denominator = resonance(thicknesses, resistivities);
    if (path == Path::transfer)
        return settle_images(transfer_series(thicknesses, resistivities, depth, limits), denominator, lateral,
                             false);
    return settle_images(bottom_series(thicknesses, resistivities, depth, limits), denominator, lateral, false);
}

ImageSet build_upward_images(const std::vector<double>& thicknesses,
                             const std::vector<double>& resistivities, double lateral, double depth)
{
    check_depth(thicknesses, resistivities.size(), depth);
    SeriesLimits limits = limits_for(thicknesses, lateral, depth);
    return settle_images(upward_series(thicknesses, resistivities, depth, limits),
                         resonance(thicknesses, resistivities), lateral, false);
}

namespace {

// one term w / sqrt(rho^2 + d^2), or w d / (rho^2 + d^2)^(3/2), and its rho derivative
inline void add_term(double weight, double depth, double rho, bool slope, double& value, double& derivative)
{
    double squared = rho * rho + depth * depth;
    double root = std::sqrt(squared);
    if (slope) {
        double term = weight * depth / (squared * root);
        value += term;
        derivative -= 3.0 * term * rho / squared;
    } else {
        double term = weight / root;
        value += term;
        derivative -= term * rho / squared;
    }
}

}

double tail_at(const Tail& tail, double rho, bool slope, double& derivative)
{
    if (!std::isfinite(rho) || !(rho > 0.0))
        throw std::runtime_error("tail_at: the lateral distance must be positive, got " + describe(rho));
    double value = 0.0;
    derivative = 0.0;
    for (std::size_t i = 0; i < tail.window_weights.size(); ++i)
        add_term(tail.window_weights[i], tail.window_depths[i], rho, slope, value, derivative);

    // the remainder of a sequence from term n on is at most its size |a| |r|^n
    // over (1 - |r|) times the largest factor that a term at depth d_n or deeper
    // can take, 1 / d_n for the potential and 1 / d_n^2 for the slope
    double bound = 1e-13 / (slope ? rho * rho : rho);
    auto sequence = [&](std::complex<double> amplitude, std::complex<double> ratio) {
        double size = std::abs(ratio);
        if (!(size < 1.0))
            throw std::runtime_error("tail_at: a tail sequence of ratio size " + describe(size) +
                                     " does not converge");
        std::complex<double> power = amplitude;
        double magnitude = std::abs(amplitude);
        for (long n = 1;; ++n) {
            double depth = tail.offset + double(tail.last_index + n) * tail.step;
            power *= ratio;
            magnitude *= size;
            double reach = slope ? 1.0 / (depth * depth) : 1.0 / depth;
            if (magnitude * reach <= bound * (1.0 - size))
                break;
            if (n > most_tail_terms)
                throw std::runtime_error("tail_at: the tail needs more than " + std::to_string(most_tail_terms) +
                                         " terms of a sequence of ratio size " + describe(size) + " at " +
                                         describe(rho) + " um");
            add_term(power.real(), depth, rho, slope, value, derivative);
        }
    };
    if (tail.c != 0.0) {
        // c r^n from n = last_index + 1 on
        sequence(tail.c * std::pow(tail.r, double(tail.last_index)), tail.r);
    } else {
        for (std::size_t i = 0; i < tail.ratios.size(); ++i)
            sequence(tail.amplitudes[i], tail.ratios[i]);
    }
    return value;
}

double images_at(const ImageSet& images, double rho, bool slope, bool below_only, double& derivative)
{
    double value = tail_at(images.tail, rho, slope, derivative);
    for (std::size_t n = 0; n < images.weights.size(); ++n)
        if (!below_only || images.depths[n] > 0.0)
            add_term(images.weights[n], images.depths[n], rho, slope, value, derivative);
    return value;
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

double image_slope(const ImageSet& images, double rho)
{
    double total = 0.0;
    for (std::size_t n = 0; n < images.weights.size(); ++n) {
        double depth = images.depths[n];
        if (depth <= 0.0)
            continue;
        double squared = rho * rho + depth * depth;
        total -= images.weights[n] * depth / (squared * std::sqrt(squared));
    }
    return total - images.tail.a1 + images.tail.a3 * rho * rho;
}

}
