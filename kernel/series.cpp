#include "series.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace ubiety {

namespace {

const double depth_tolerance = 1e-9;

// a merged coefficient this small against its parts is a cancellation to zero
const double cancellation = 1e-14;

}

Series Series::constant(double value)
{
    Series series;
    if (value != 0.0)
        series.terms_.push_back({0.0, value});
    return series;
}

Series Series::monomial(double depth, double coefficient)
{
    Series series;
    if (coefficient != 0.0)
        series.terms_.push_back({depth, coefficient});
    return series;
}

Series Series::scaled(double factor) const
{
    Series series = *this;
    if (factor == 0.0) {
        series.terms_.clear();
        return series;
    }
    for (Term& term : series.terms_)
        term.coefficient *= factor;
    return series;
}

void Series::settle(std::vector<Term> raw, double dropped_depth, const SeriesLimits& limits)
{
    std::sort(raw.begin(), raw.end(),
              [](const Term& a, const Term& b) { return a.depth < b.depth; });

    // merge equal depths
    terms_.clear();
    std::size_t index = 0;
    while (index < raw.size()) {
        double depth = raw[index].depth;
        double total = 0.0;
        double magnitude = 0.0;
        std::size_t next = index;
        while (next < raw.size() && raw[next].depth - depth <= depth_tolerance * raw[next].depth) {
            total += raw[next].coefficient;
            magnitude += std::fabs(raw[next].coefficient);
            ++next;
        }
        if (std::fabs(total) > cancellation * magnitude)
            terms_.push_back({depth, total});
        index = next;
    }

    // keep the shallowest terms
    if (terms_.size() > limits.count) {
        dropped_depth = std::min(dropped_depth, terms_[limits.count].depth);
        terms_.resize(limits.count);
    }
    exact_to_ = std::min(exact_to_, dropped_depth);
}

Series sum(const Series& a, const Series& b, const SeriesLimits& limits)
{
    std::vector<Term> raw;
    raw.reserve(a.terms_.size() + b.terms_.size());
    double dropped = std::numeric_limits<double>::infinity();
    for (const Series* part : {&a, &b}) {
        for (const Term& term : part->terms_) {
            if (term.depth > limits.depth)
                dropped = std::min(dropped, term.depth);
            else
                raw.push_back(term);
        }
    }

    Series result;
    result.exact_to_ = std::min(a.exact_to_, b.exact_to_);
    result.settle(std::move(raw), dropped, limits);
    return result;
}

Series product(const Series& a, const Series& b, const SeriesLimits& limits)
{
    std::vector<Term> raw;
    double dropped = std::numeric_limits<double>::infinity();
    for (const Term& left : a.terms_) {
        for (const Term& right : b.terms_) {
            double depth = left.depth + right.depth;
            if (depth > limits.depth) {
                // right is sorted, so every later term is deeper still
                dropped = std::min(dropped, depth);
                break;
            }
            raw.push_back({depth, left.coefficient * right.coefficient});
        }
    }

    Series result;
    result.exact_to_ = std::min(a.exact_to_, b.exact_to_);
    result.settle(std::move(raw), dropped, limits);
    return result;
}

Series geometric(const Series& s, const SeriesLimits& limits)
{
    if (!s.empty() && s.terms_.front().depth <= 0.0)
        throw std::runtime_error("geometric series of a series with a constant term");
    if (!std::isfinite(limits.depth))
        throw std::runtime_error("geometric series without a depth limit");

    // powers of s until they all fall past the depth limit, settled once. Past
    // count powers the series stops, exact to the shallowest depth that the next
    // power can reach, so that a deep limit over a thin layer does not run the
    // powers out of memory.
    Series result = Series::constant(1.0);
    std::vector<Term> raw = result.terms_;
    Series power = result;
    double unfinished = std::numeric_limits<double>::infinity();
    std::size_t powers = 0;
    while (true) {
        power = product(power, s, limits);
        result.exact_to_ = std::min(result.exact_to_, power.exact_to_);
        if (power.empty())
            break;
        raw.insert(raw.end(), power.terms_.begin(), power.terms_.end());
        if (++powers > limits.count) {
            unfinished = power.terms_.front().depth + s.terms_.front().depth;
            break;
        }
    }
    result.settle(std::move(raw), unfinished, limits);
    return result;
}

}
