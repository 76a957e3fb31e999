#pragma once

#include <cstddef>
#include <limits>
#include <vector>

namespace ubiety {

// sum of coefficient * exp(-k * depth), kept sorted by depth
struct Term {
    double depth;
    double coefficient;
};

struct SeriesLimits {
    double depth;
    std::size_t count;
};

class Series {
public:
    static Series constant(double value);
    static Series monomial(double depth, double coefficient);

    const std::vector<Term>& terms() const { return terms_; }
    bool empty() const { return terms_.empty(); }

    // every term shallower than this depth is complete
    double exact_to() const { return exact_to_; }

    Series scaled(double factor) const;

    friend Series sum(const Series& a, const Series& b, const SeriesLimits& limits);
    friend Series product(const Series& a, const Series& b, const SeriesLimits& limits);
    friend Series geometric(const Series& s, const SeriesLimits& limits);

private:
    void settle(std::vector<Term> raw, double dropped_depth, const SeriesLimits& limits);

    std::vector<Term> terms_;
    double exact_to_ = std::numeric_limits<double>::infinity();
};

Series sum(const Series& a, const Series& b, const SeriesLimits& limits);
Series product(const Series& a, const Series& b, const SeriesLimits& limits);

// 1 / (1 - s) for s without a constant term
Series geometric(const Series& s, const SeriesLimits& limits);

}
