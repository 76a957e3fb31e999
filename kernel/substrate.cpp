#include "substrate.h"
#include "integrals.h"
#include "panels.h"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstring>
#include <limits>
#include <memory>
#include <sstream>
#include <stdexcept>

#include <lapacke.h>

extern "C" {
void openblas_set_num_threads(int threads);
int openblas_get_num_threads(void);
}

namespace ubiety {

namespace {

const double pi = 3.14159265358979323846;

// ohm cm to ohm um
const double resistivity_scale = 1e4;

// P and its factor take about 4 GB at the exact path's cap, an insulating
// chip's elimination about twice that; the banded path holds a window at a
// time, so only the element list is capped there
const std::size_t exact_elements = 16000;
const std::size_t most_elements = 2000000;

// the band_residual check inverts the approximate inverse whole
const std::size_t checked_elements = 4000;

const double infinity = std::numeric_limits<double>::infinity();

std::string describe(double value)
{
    std::ostringstream text;
    text << value;
    return text.str();
}

bool finite_all(std::initializer_list<double> values)
{
    for (double value : values)
        if (!std::isfinite(value))
            return false;
    return true;
}

double gap(const Rectangle& a, const Rectangle& b)
{
    double dx = std::max(0.0, std::max(a.x1 - b.x2, b.x1 - a.x2));
    double dy = std::max(0.0, std::max(a.y1 - b.y2, b.y1 - a.y2));
    return std::hypot(dx, dy);
}

double resistance_between(const Eigen::MatrixXd& admittance, int from, int to);

// Estimated remainder of the ring sum after the last ring, relative to each
// pair's value, the largest over the pairs; history[k] holds the pairs after
// ring k. Rings of odd and even order pull the sum differently, so the changes
// over two rings are used. A change D that keeps its sign and shrinks is taken
// as C k^-q, with the remainder D k / (2 (q - 1)), or as geometric, D r / (1 - r),
// whichever is larger. A change that flips its sign bounds what follows, and
// one that does not shrink leaves no estimate. Five rings are needed.
double remainder_of_rings(const std::vector<std::vector<double>>& history)
{
    std::size_t ring = history.size() - 1;
    if (ring < 5)
        return infinity;
    double worst = 0.0;
    for (std::size_t i = 0; i < history[ring].size(); ++i) {
        double now = history[ring][i];
        double last = now - history[ring - 2][i];
        double before = history[ring - 2][i] - history[ring - 4][i];
        double rest = 0.0;
        if (last == 0.0) {
            rest = 0.0;
        } else if (before == 0.0) {
            rest = infinity;
        } else if ((last > 0.0) != (before > 0.0)) {
            rest = std::fabs(last);
        } else {
            double ratio = last / before;
            if (!(ratio < 1.0))
                return infinity;
            double power = std::log(1.0 / ratio) / std::log(double(ring) / double(ring - 2));
            double algebraic = power > 1.0 ? std::fabs(last) * double(ring) / (2.0 * (power - 1.0)) : infinity;
            double geometric = std::fabs(last) * ratio / (1.0 - ratio);
            rest = std::max(algebraic, geometric);
        }
        worst = std::max(worst, rest / std::fabs(now));
    }
    return worst;
}

bool overlap(const Rectangle& a, const Rectangle& b)
{
    return std::min(a.x2, b.x2) > std::max(a.x1, b.x1) && std::min(a.y2, b.y2) > std::max(a.y1, b.y1);
}

}

namespace {

// a Cholesky factor that failed at row (from 1) of its matrix
class NotPositiveDefinite : public std::runtime_error {
public:
    NotPositiveDefinite(const std::string& what, long row)
        : std::runtime_error(what + " is not positive definite, its Cholesky factorisation failed at row " +
                             std::to_string(row)),
          row(row)
    {
    }
    long row;
};

// A X = B in place: A is overwritten by its Cholesky factor, B by X
void lapack_cholesky(Eigen::MatrixXd& matrix, Eigen::MatrixXd& rhs, const std::string& what)
{
    lapack_int size = lapack_int(matrix.rows());
    lapack_int info = LAPACKE_dpotrf(LAPACK_COL_MAJOR, 'L', size, matrix.data(), size);
    if (info > 0)
        throw NotPositiveDefinite(what, long(info));
    if (info < 0)
        throw std::runtime_error(what + ": LAPACK argument " + std::to_string(-info) + " is wrong");
    if (rhs.cols() == 0)
        return;
    info = LAPACKE_dpotrs(LAPACK_COL_MAJOR, 'L', size, lapack_int(rhs.cols()), matrix.data(), size, rhs.data(),
                          lapack_int(rhs.rows()));
    if (info != 0)
        throw std::runtime_error(what + ": the Cholesky solve failed (LAPACK argument " + std::to_string(-info) + ")");
}

Eigen::MatrixXd cholesky_inverse(Eigen::MatrixXd matrix, const std::string& what)
{
    Eigen::MatrixXd inverse = Eigen::MatrixXd::Identity(matrix.rows(), matrix.rows());
    lapack_cholesky(matrix, inverse, what);
    return inverse;
}

// While it is held, OpenBLAS takes one thread for a window under 2,000
// elements, since the factors of small windows come one after another
// between parallel fills, whose threads wait spinning and would contend with
// OpenBLAS's own; larger windows take its usual count
int blas_threads = 0;

class WindowBlasThreads {
public:
    WindowBlasThreads() { blas_threads = openblas_get_num_threads(); }
    ~WindowBlasThreads()
    {
        openblas_set_num_threads(blas_threads);
        blas_threads = 0;
    }
    WindowBlasThreads(const WindowBlasThreads&) = delete;
    WindowBlasThreads& operator=(const WindowBlasThreads&) = delete;
};

void blas_threads_for(std::size_t size)
{
    if (blas_threads > 0)
        openblas_set_num_threads(size < 2000 ? 1 : blas_threads);
}

// every two-terminal resistance of an admittance matrix, from one inverse of
// the matrix with its best-joined node grounded: R_ij = Z_ii + Z_jj - 2 Z_ij
// and R_ig = Z_ii; a network that is not joined, or whose grounded matrix is
// not positive definite, takes each pair on its own
Eigen::MatrixXd resistances_of(const Eigen::MatrixXd& admittance)
{
    Eigen::Index nodes = admittance.rows();
    Eigen::MatrixXd resistances = Eigen::MatrixXd::Zero(nodes, nodes);
    Eigen::Index ground = 0;
    admittance.diagonal().maxCoeff(&ground);
    std::vector<char> reached(nodes, 0);
    std::vector<Eigen::Index> queue{ground};
    reached[ground] = 1;
    for (std::size_t head = 0; head < queue.size(); ++head)
        for (Eigen::Index other = 0; other < nodes; ++other)
            if (!reached[other] && admittance(queue[head], other) != 0.0) {
                reached[other] = 1;
                queue.push_back(other);
            }
    bool joined = Eigen::Index(queue.size()) == nodes;
    if (joined && nodes > 1) {
        std::vector<Eigen::Index> kept;
        for (Eigen::Index node = 0; node < nodes; ++node)
            if (node != ground)
                kept.push_back(node);
        Eigen::MatrixXd grounded = admittance(kept, kept);
        Eigen::LLT<Eigen::MatrixXd> factor(grounded);
        if (factor.info() == Eigen::Success) {
            Eigen::MatrixXd z = factor.solve(Eigen::MatrixXd::Identity(nodes - 1, nodes - 1));
            for (Eigen::Index a = 0; a < nodes - 1; ++a) {
                resistances(kept[a], ground) = resistances(ground, kept[a]) = z(a, a);
                for (Eigen::Index b = a + 1; b < nodes - 1; ++b)
                    resistances(kept[a], kept[b]) = resistances(kept[b], kept[a]) = z(a, a) + z(b, b) - 2.0 * z(a, b);
            }
            if (resistances.allFinite())
                return resistances;
        }
    }
    for (Eigen::Index i = 0; i < nodes; ++i)
        for (Eigen::Index j = i + 1; j < nodes; ++j)
            resistances(i, j) = resistances(j, i) = resistance_between(admittance, int(i), int(j));
    return resistances;
}

}

Eigen::MatrixXd eliminate(const Eigen::MatrixXd& matrix, std::size_t keep)
{
    std::size_t size = matrix.rows();
    if (matrix.cols() != Eigen::Index(size))
        throw std::runtime_error("eliminate: the matrix must be square");
    if (keep == 0 || keep > size)
        throw std::runtime_error("eliminate: keep " + std::to_string(keep) + " of " + std::to_string(size) +
                                 " rows, expected 1 to " + std::to_string(size));
    if (keep == size)
        return matrix;
    std::size_t gone = size - keep;
    Eigen::MatrixXd factor = matrix.bottomRightCorner(gone, gone);
    Eigen::MatrixXd carried = matrix.bottomLeftCorner(gone, keep);
    std::vector<lapack_int> pivots(gone);
    lapack_int info = LAPACKE_dgesv(LAPACK_COL_MAJOR, lapack_int(gone), lapack_int(keep), factor.data(),
                                    lapack_int(gone), pivots.data(), carried.data(), lapack_int(gone));
    if (info > 0)
        throw std::runtime_error("eliminate: the eliminated block is singular");
    if (info < 0)
        throw std::runtime_error("eliminate: LAPACK argument " + std::to_string(-info) + " is wrong");
    Eigen::MatrixXd result = matrix.topLeftCorner(keep, keep) - matrix.topRightCorner(keep, gone) * carried;
    if (!result.allFinite())
        throw std::runtime_error("eliminate: the eliminated block is singular");
    return result;
}

namespace detail {

// a smooth function of the lateral distance past the near zone, tabulated on
// a grid of 32 points per factor e of the distance with its slope, and read
// back by cubic Hermite interpolation in the logarithm of the distance
class LogTable {
public:
    LogTable() = default;

    // function(rho, derivative) returns the value and sets the rho derivative
    template <typename Function>
    LogTable(double from, double to, Function function) : from_(from), to_(to)
    {
        if (!std::isfinite(from) || !std::isfinite(to) || !(from > 0.0) || !(to >= from))
            throw std::runtime_error("far table from " + describe(from) + " to " + describe(to) +
                                     " um: needs 0 < from <= to");
        first_ = std::log(from);
        std::size_t count = std::size_t(std::ceil((std::log(to) - first_) / step)) + 2;
        values_.resize(count);
        slopes_.resize(count);
        for (std::size_t i = 0; i < count; ++i) {
            double rho = std::exp(first_ + double(i) * step);
            double derivative = 0.0;
            values_[i] = function(rho, derivative);
            slopes_[i] = rho * derivative;
        }
    }

    bool empty() const { return values_.empty(); }

    double operator()(double rho) const
    {
        if (values_.empty() || !(rho >= from_ * (1.0 - 1e-12)) || !(rho <= to_ * (1.0 + 1e-12)))
            throw std::runtime_error("far table read at " + describe(rho) + " um, outside its range from " +
                                     describe(from_) + " to " + describe(to_) + " um");
        double position = std::max(0.0, (std::log(rho) - first_) / step);
        std::size_t i = std::min(std::size_t(position), values_.size() - 2);
        double t = position - double(i);
        double t2 = t * t;
        double t3 = t2 * t;
        return (2.0 * t3 - 3.0 * t2 + 1.0) * values_[i] + (t3 - 2.0 * t2 + t) * step * slopes_[i] +
               (-2.0 * t3 + 3.0 * t2) * values_[i + 1] + (t3 - t2) * step * slopes_[i + 1];
    }

private:
    static constexpr double step = 1.0 / 32.0;
    double from_ = 0.0, to_ = 0.0, first_ = 0.0;
    std::vector<double> values_;
    std::vector<double> slopes_;
};

// The first error thrown inside a parallel loop, kept and thrown again after
// the loop, since an exception may not leave an OpenMP region.
class LoopErrors {
public:
    template <typename Body>
    void run(Body body)
    {
        try {
            body();
        } catch (const std::exception& error) {
#pragma omp critical(ubiety_loop_errors)
            {
                if (!failed_) {
                    failed_ = true;
                    message_ = error.what();
                }
            }
        }
    }

    void rethrow() const
    {
        if (failed_)
            throw std::runtime_error(message_);
    }

private:
    bool failed_ = false;
    std::string message_;
};

// image sum of one top-surface source at a top-surface observer, the near
// images integrated over the source and the rest in point form; the closed
// tail is left to the caller
class SurfaceKernel {
public:
    // past the lateral distance of the image set the tail is read from
    // far_tail, the tail summed term by term, and a point source from far, the
    // explicit images with that tail
    SurfaceKernel(const ImageSet& images, const LogTable* far = nullptr, const LogTable* far_tail = nullptr)
        : images_(images), weights_(images.weights.data(), images.weights.size()),
          depths_(images.depths.data(), images.depths.size()), depth_squared_(depths_.square()), far_(far),
          far_tail_(far_tail), far_squared_(far && far_tail ? images.lateral * images.lateral : infinity)
    {
    }

    // explicit images alone, for the caller to add the tail; a source past the
    // far radius and past near_squared is read whole from the far table and
    // its tail is in, which whole tells
    double operator()(const Source& source, double x, double y, double near_squared, double& rho_squared,
                      bool& whole) const
    {
        double dx = x - 0.5 * (source.x1 + source.x2);
        double dy = y - 0.5 * (source.y1 + source.y2);
        rho_squared = dx * dx + dy * dy;
        whole = rho_squared > far_squared_ && rho_squared > near_squared;
        if (whole)
            return (*far_)(std::sqrt(rho_squared));
        double area = (source.x2 - source.x1) * (source.y2 - source.y1);
        std::size_t total_count = images_.weights.size();
        double total = 0.0;
        std::size_t n = 0;
        for (; n < total_count && rho_squared + depth_squared_[n] <= near_squared; ++n)
            total += weights_[n] * rect_integral_unchecked(source.x1, source.y1, source.x2, source.y2, x, y,
                                                           depths_[n]) / area;
        if (n < total_count) {
            std::size_t rest = total_count - n;
            total += (weights_.segment(n, rest) / (depth_squared_.segment(n, rest) + rho_squared).sqrt()).sum();
        }
        return total;
    }

    double tail(double rho_squared, double spread) const
    {
        if (rho_squared > far_squared_)
            return (*far_tail_)(std::sqrt(rho_squared));
        return images_.tail.a0 - images_.tail.a2 * (rho_squared + spread);
    }

private:
    const ImageSet& images_;
    Eigen::Map<const Eigen::ArrayXd> weights_;
    Eigen::Map<const Eigen::ArrayXd> depths_;
    Eigen::ArrayXd depth_squared_;
    const LogTable* far_;
    const LogTable* far_tail_;
    double far_squared_;
};

}

namespace detail {
class PlaneKernel;
}

// the image sets and kernels of one extraction, shared by every ring of walls
struct Substrate::FillContext {
    ImageSet surface;
    detail::LogTable surface_far;
    detail::LogTable surface_tail;
    std::unique_ptr<detail::SurfaceKernel> kernel;
    ImageSet transfer;
    ImageSet below;
    std::unique_ptr<detail::PlaneKernel> across;
    std::unique_ptr<detail::PlaneKernel> within;
};

// centre, near zone, spread and wall images of every element
struct Substrate::Centres {
    std::vector<double> x, y, near_squared, spread;
    std::vector<std::vector<Source>> sources;
};

double far_tail(const std::vector<double>& thicknesses, const std::vector<double>& resistivities, double lateral,
                double rho, bool slope)
{
    ImageSet images = build_images(thicknesses, resistivities, lateral);
    double derivative = 0.0;
    return tail_at(images.tail, rho, slope, derivative);
}

double far_table(const std::vector<double>& thicknesses, const std::vector<double>& resistivities, double lateral,
                 double from_rho, double to_rho, double rho)
{
    ImageSet images = build_images(thicknesses, resistivities, lateral);
    const Tail& tail = images.tail;
    detail::LogTable table(from_rho, to_rho,
                           [&tail](double at, double& derivative) { return tail_at(tail, at, false, derivative); });
    return table(rho);
}

double ring_sum_remainder(const std::vector<double>& values, int pairs)
{
    if (pairs < 1 || values.empty() || values.size() % std::size_t(pairs) != 0)
        throw std::runtime_error("ring_sum_remainder: needs a whole number of rings of " + std::to_string(pairs) +
                                 " pairs, got " + std::to_string(values.size()) + " values");
    std::vector<std::vector<double>> history(1);
    for (std::size_t i = 0; i < values.size(); i += std::size_t(pairs))
        history.emplace_back(values.begin() + i, values.begin() + i + pairs);
    return remainder_of_rings(history);
}

int parallel_errors(int count, int failing)
{
    if (count < 0)
        throw std::runtime_error("parallel_errors: the count must not be negative");
    detail::LoopErrors errors;
    int done = 0;
#pragma omp parallel for schedule(dynamic, 1) reduction(+ : done)
    for (int i = 0; i < count; ++i) {
        errors.run([&] {
            if (i == failing)
                throw std::runtime_error("iteration " + std::to_string(i) + " failed");
            ++done;
        });
    }
    errors.rethrow();
    return done;
}

namespace detail {

// The windows of a band along the scanline: window k holds the rows of
// groups k to k + band - 1 and every shared row. Each window's matrix is
// handed to term with sign +1, and its overlap with the next window (the
// window less its first group) with sign -1. A window reuses the entries of
// the one before it, so only the rows of its newest group are filled; fill
// gives the symmetric entries of rows against columns.
template <typename Fill, typename Term, typename Name>
void approximate_terms(const std::vector<std::vector<std::size_t>>& groups, const std::vector<std::size_t>& shared,
                       int band, Fill fill, Term term, Name name)
{
    std::size_t windows = groups.size() - std::size_t(band) + 1;
    std::size_t common = shared.size();
    Eigen::MatrixXd common_block;
    if (common > 0)
        fill(shared, shared, common_block);

    // a window's rows are the shared ones, then its groups from the newest to
    // the oldest, so that its overlap with the next window is its leading
    // block and one Cholesky factor serves both
    Eigen::MatrixXd previous;
    for (std::size_t k = 0; k < windows; ++k) {
        std::size_t last = k + std::size_t(band) - 1;
        std::vector<std::size_t> rows(shared);
        for (std::size_t g = last + 1; g-- > k;)
            rows.insert(rows.end(), groups[g].begin(), groups[g].end());
        std::size_t size = rows.size();
        std::size_t top = size - common;
        std::size_t fresh_count = k == 0 ? top : groups[last].size();
        std::size_t kept = top - fresh_count;

        Eigen::MatrixXd window(size, size);
        if (common > 0)
            window.topLeftCorner(common, common) = common_block;
        if (kept > 0) {
            window.block(common + fresh_count, common + fresh_count, kept, kept) =
                previous.block(common, common, kept, kept);
            if (common > 0) {
                window.block(common + fresh_count, 0, kept, common) = previous.block(common, 0, kept, common);
                window.block(0, common + fresh_count, common, kept) = previous.block(0, common, common, kept);
            }
        }
        std::vector<std::size_t> fresh(rows.begin() + common, rows.begin() + common + fresh_count);
        std::vector<std::size_t> window_top(rows.begin() + common, rows.end());
        Eigen::MatrixXd block;
        fill(fresh, window_top, block);
        window.block(common, common, fresh_count, top) = block;
        window.block(common, common, top, fresh_count) = block.transpose();
        if (common > 0) {
            fill(fresh, shared, block);
            window.block(common, 0, fresh_count, common) = block;
            window.block(0, common, common, fresh_count) = block.transpose();
        }

        Eigen::MatrixXd factor = window;
        Eigen::MatrixXd none(0, 0);
        blas_threads_for(size);
        try {
            lapack_cholesky(factor, none, "a window");
        } catch (const NotPositiveDefinite& error) {
            throw std::runtime_error("the window of " + name(k, last) +
                                     " is not positive definite, its Cholesky factorisation failed at row " +
                                     std::to_string(rows[std::size_t(error.row) - 1] + 1) + " of the matrix");
        }
        term(1.0, rows, window, factor, size);
        std::size_t overlap = size - groups[k].size();
        if (k + 1 < windows && overlap > 0)
            term(-1.0, std::vector<std::size_t>(rows.begin(), rows.begin() + overlap), window, factor, overlap);
        previous = std::move(window);
    }
}

// X = A^-1 B for A the leading size rows and columns of a matrix whose
// Cholesky factor is given
void solve_leading(const Eigen::MatrixXd& factor, std::size_t size, Eigen::MatrixXd& rhs)
{
    if (size == 0 || rhs.cols() == 0)
        return;
    lapack_int info = LAPACKE_dpotrs(LAPACK_COL_MAJOR, 'L', lapack_int(size), lapack_int(rhs.cols()), factor.data(),
                                     lapack_int(factor.rows()), rhs.data(), lapack_int(rhs.rows()));
    if (info != 0)
        throw std::runtime_error("the Cholesky solve of a window failed (LAPACK argument " + std::to_string(-info) + ")");
}

// groups of rows from a group index a row, -1 for a shared row
void group_rows(const std::vector<int>& labels, int band, std::vector<std::vector<std::size_t>>& groups,
                std::vector<std::size_t>& shared)
{
    groups.clear();
    shared.clear();
    for (std::size_t i = 0; i < labels.size(); ++i) {
        int label = labels[i];
        if (label == -1) {
            shared.push_back(i);
            continue;
        }
        if (label < 0 || std::size_t(label) > groups.size() || (std::size_t(label) + 1 < groups.size()))
            throw std::runtime_error("row " + std::to_string(i) + " has group " + std::to_string(label) +
                                     ": groups must run from 0 up without a gap, or be -1 for a shared row");
        if (std::size_t(label) == groups.size())
            groups.emplace_back();
        groups[label].push_back(i);
    }
    if (groups.empty())
        throw std::runtime_error("no group: every row is shared");
    if (band < 1 || std::size_t(band) > groups.size())
        throw std::runtime_error("band " + std::to_string(band) + " is out of range: 1 to " +
                                 std::to_string(groups.size()) + " groups");
}

// rows i and j share a window
Eigen::Matrix<bool, Eigen::Dynamic, Eigen::Dynamic> band_mask(const std::vector<std::vector<std::size_t>>& groups,
                                                               std::size_t size, int band)
{
    std::vector<long> position(size, -1);
    for (std::size_t g = 0; g < groups.size(); ++g)
        for (std::size_t i : groups[g])
            position[i] = long(g);
    Eigen::Matrix<bool, Eigen::Dynamic, Eigen::Dynamic> mask(size, size);
    for (std::size_t j = 0; j < size; ++j)
        for (std::size_t i = 0; i < size; ++i)
            mask(i, j) = position[i] < 0 || position[j] < 0 || std::labs(position[i] - position[j]) < band;
    return mask;
}

// the largest |R_ij - A_ij| / sqrt(A_ii A_jj) on the band, R the inverse of the approximate inverse
double residual_on_band(const Eigen::MatrixXd& banded, const Eigen::MatrixXd& approximate,
                        const Eigen::Matrix<bool, Eigen::Dynamic, Eigen::Dynamic>& mask)
{
    Eigen::MatrixXd restored = cholesky_inverse(approximate, "the approximate inverse");
    double largest = 0.0;
    for (Eigen::Index j = 0; j < banded.cols(); ++j)
        for (Eigen::Index i = 0; i < banded.rows(); ++i)
            if (mask(i, j)) {
                double scale = std::sqrt(banded(i, i) * banded(j, j));
                double difference = std::fabs(restored(i, j) - banded(i, j)) / scale;
                if (!std::isfinite(difference))
                    throw std::runtime_error("band_residual: not finite at row " + std::to_string(i) + " and column " +
                                             std::to_string(j));
                largest = std::max(largest, difference);
            }
    return largest;
}

}

namespace {

Eigen::MatrixXd square_of(const std::vector<double>& values, const char* what)
{
    std::size_t size = std::size_t(std::llround(std::sqrt(double(values.size()))));
    if (size == 0 || size * size != values.size())
        throw std::runtime_error(std::string(what) + ": " + std::to_string(values.size()) +
                                 " values do not make a square matrix");
    Eigen::MatrixXd matrix(size, size);
    for (std::size_t i = 0; i < size; ++i)
        for (std::size_t j = 0; j < size; ++j)
            matrix(i, j) = values[i * size + j];
    if (!matrix.allFinite())
        throw std::runtime_error(std::string(what) + ": a value is not finite");
    return matrix;
}

std::vector<double> row_major(const Eigen::MatrixXd& matrix)
{
    std::vector<double> values;
    values.reserve(matrix.size());
    for (Eigen::Index i = 0; i < matrix.rows(); ++i)
        for (Eigen::Index j = 0; j < matrix.cols(); ++j)
            values.push_back(matrix(i, j));
    return values;
}

Eigen::MatrixXd approximate_of(const Eigen::MatrixXd& matrix, const std::vector<std::vector<std::size_t>>& groups,
                               const std::vector<std::size_t>& shared, int band)
{
    Eigen::MatrixXd approximate = Eigen::MatrixXd::Zero(matrix.rows(), matrix.cols());
    auto fill = [&matrix](const std::vector<std::size_t>& rows, const std::vector<std::size_t>& columns,
                          Eigen::MatrixXd& block) {
        block.resize(rows.size(), columns.size());
        for (std::size_t c = 0; c < columns.size(); ++c)
            for (std::size_t r = 0; r < rows.size(); ++r)
                block(r, c) = 0.5 * (matrix(rows[r], columns[c]) + matrix(columns[c], rows[r]));
    };
    auto term = [&approximate](double sign, const std::vector<std::size_t>& rows, const Eigen::MatrixXd&,
                               const Eigen::MatrixXd& factor, std::size_t size) {
        Eigen::MatrixXd inverse = Eigen::MatrixXd::Identity(size, size);
        detail::solve_leading(factor, size, inverse);
        for (std::size_t c = 0; c < rows.size(); ++c)
            for (std::size_t r = 0; r < rows.size(); ++r)
                approximate(rows[r], rows[c]) += sign * inverse(r, c);
    };
    auto name = [](std::size_t first, std::size_t last) {
        return "groups " + std::to_string(first) + " to " + std::to_string(last);
    };
    detail::approximate_terms(groups, shared, band, fill, term, name);
    return approximate;
}

}

std::vector<double> approximate_inverse(const std::vector<double>& matrix, const std::vector<int>& groups, int band)
{
    Eigen::MatrixXd square = square_of(matrix, "approximate_inverse");
    if (groups.size() != std::size_t(square.rows()))
        throw std::runtime_error("approximate_inverse: " + std::to_string(groups.size()) + " groups for " +
                                 std::to_string(square.rows()) + " rows");
    std::vector<std::vector<std::size_t>> members;
    std::vector<std::size_t> shared;
    detail::group_rows(groups, band, members, shared);
    return row_major(approximate_of(square, members, shared, band));
}

double band_residual_of(const std::vector<double>& matrix, const std::vector<double>& inverse,
                        const std::vector<int>& groups, int band)
{
    Eigen::MatrixXd square = square_of(matrix, "band_residual_of");
    Eigen::MatrixXd approximate = square_of(inverse, "band_residual_of");
    if (approximate.rows() != square.rows() || groups.size() != std::size_t(square.rows()))
        throw std::runtime_error("band_residual_of: a matrix of " + std::to_string(square.rows()) + " rows, an inverse of " +
                                 std::to_string(approximate.rows()) + " and " + std::to_string(groups.size()) +
                                 " groups");
    std::vector<std::vector<std::size_t>> members;
    std::vector<std::size_t> shared;
    detail::group_rows(groups, band, members, shared);
    return detail::residual_on_band(square, approximate,
                                    detail::band_mask(members, std::size_t(square.rows()), band));
}

std::vector<double> cholesky_solve(const std::vector<double>& matrix, const std::vector<double>& rhs, int columns,
                                   const std::string& method)
{
    Eigen::MatrixXd square = square_of(matrix, "cholesky_solve");
    std::size_t size = std::size_t(square.rows());
    if (columns < 1 || rhs.size() != size * std::size_t(columns))
        throw std::runtime_error("cholesky_solve: " + std::to_string(rhs.size()) + " right-hand values for " +
                                 std::to_string(size) + " rows and " + std::to_string(columns) + " columns");
    Eigen::MatrixXd right(size, columns);
    for (std::size_t i = 0; i < size; ++i)
        for (int j = 0; j < columns; ++j)
            right(i, j) = rhs[i * std::size_t(columns) + std::size_t(j)];
    if (method == "lapack") {
        lapack_cholesky(square, right, "cholesky_solve: the matrix");
        return row_major(right);
    }
    if (method == "eigen") {
        Eigen::LLT<Eigen::MatrixXd> factor(square);
        if (factor.info() != Eigen::Success)
            throw std::runtime_error("cholesky_solve: the matrix is not positive definite");
        return row_major(factor.solve(right));
    }
    throw std::runtime_error("cholesky_solve: unknown method " + method + ", expected lapack or eigen");
}

Substrate::Substrate() = default;

void Substrate::set_stack(const std::vector<double>& thicknesses,
                          const std::vector<double>& resistivities, const std::string& bottom)
{
    if (bottom != "open" && bottom != "insulating" && bottom != "backside")
        throw std::runtime_error("unknown bottom mode \"" + bottom +
                                 "\", expected open, insulating or backside");
    if (resistivities.empty())
        throw std::runtime_error("the stack needs at least one layer");
    bool finite = bottom != "open";
    if (!finite && thicknesses.size() + 1 != resistivities.size())
        throw std::runtime_error("an open bottom needs one thickness fewer than resistivities, got " +
                                 std::to_string(thicknesses.size()) + " thicknesses for " +
                                 std::to_string(resistivities.size()) + " layers");
    if (finite && thicknesses.size() != resistivities.size())
        throw std::runtime_error("bottom " + bottom + " needs a thickness for every layer, got " +
                                 std::to_string(thicknesses.size()) + " thicknesses for " +
                                 std::to_string(resistivities.size()) + " layers");
    for (double resistivity : resistivities)
        if (!std::isfinite(resistivity) || !(resistivity > 0.0))
            throw std::runtime_error("every resistivity must be positive, got " + describe(resistivity));
    for (double thickness : thicknesses)
        if (!std::isfinite(thickness) || !(thickness > 0.0))
            throw std::runtime_error("every thickness must be positive, got " + describe(thickness));

    double total = 0.0;
    for (double thickness : thicknesses)
        total += thickness;

    // the bottom's shallowest image lies twice the last layer's thickness down,
    // and the tables of the bottom series step by a 32nd of that
    if (finite && thicknesses.back() < 1e-3 * total)
        throw std::runtime_error("the last layer of a finite chip must be at least a thousandth of the chip "
                                 "thickness, got " + describe(thicknesses.back()) + " um of " +
                                 describe(total) + " um");

    thicknesses_ = thicknesses;
    chip_thickness_ = 0.0;
    if (finite) {
        chip_thickness_ = total;
        thicknesses_.pop_back();
    }
    resistivities_ = resistivities;
    bottom_ = bottom;
    stack_set_ = true;
    extracted_ = false;
}

void Substrate::set_discretisation(int panels_across, double grading, double largest_fraction)
{
    if (panels_across < 1 || panels_across > 100)
        throw std::runtime_error("panels_across must lie in 1 to 100, got " +
                                 std::to_string(panels_across));
    if (!std::isfinite(grading) || grading < 1.0 || grading > 10.0)
        throw std::runtime_error("grading must lie in 1 to 10, got " + describe(grading));
    if (!std::isfinite(largest_fraction) || !(largest_fraction > 0.0) || largest_fraction > 1.0)
        throw std::runtime_error("largest_fraction must lie in (0, 1], got " + describe(largest_fraction));

    panels_across_ = panels_across;
    grading_ = grading;
    largest_fraction_ = largest_fraction;
    extracted_ = false;
}

void Substrate::set_bottom_discretisation(double under_fraction, double reach, double span_reach, double growth)
{
    if (!std::isfinite(under_fraction) || !(under_fraction > 0.0) || under_fraction > 1.0)
        throw std::runtime_error("under_fraction must lie in (0, 1], got " + describe(under_fraction));
    if (!std::isfinite(reach) || !(reach > 0.0) || reach > 100.0)
        throw std::runtime_error("the bottom reach must lie in (0, 100] chip thicknesses, got " + describe(reach));
    if (!std::isfinite(span_reach) || span_reach < 0.0 || span_reach > 1000.0)
        throw std::runtime_error("the bottom's span reach must lie in [0, 1000] contact spans, got " +
                                 describe(span_reach));
    if (!std::isfinite(growth) || !(growth > 0.0) || growth > 4.0)
        throw std::runtime_error("the growth of the far bottom panels must lie in (0, 4], got " + describe(growth));
    under_fraction_ = under_fraction;
    reach_ = reach;
    span_reach_ = span_reach;
    growth_ = growth;
    extracted_ = false;
}

void Substrate::add_contact(const std::string& name, double x1, double y1, double x2, double y2)
{
    if (name.empty())
        throw std::runtime_error("a contact needs a name");
    if (!finite_all({x1, y1, x2, y2}))
        throw std::runtime_error("contact " + name + ": every coordinate must be a finite number");
    if (!(x2 > x1) || !(y2 > y1))
        throw std::runtime_error("contact " + name + ": the rectangle needs x1 < x2 and y1 < y2");

    int contact = int(std::find(names_.begin(), names_.end(), name) - names_.begin());
    Rectangle rectangle{x1, y1, x2, y2, contact};

    // touching rectangles of one contact are fine, of two contacts a short
    for (const Rectangle& other : rectangles_) {
        if (overlap(rectangle, other))
            throw std::runtime_error("contact " + name + " overlaps contact " + names_[other.contact]);
        if (other.contact != contact && gap(rectangle, other) == 0.0)
            throw std::runtime_error("contact " + name + " touches contact " + names_[other.contact]);
    }

    if (contact == int(names_.size()))
        names_.push_back(name);
    rectangles_.push_back(rectangle);
    extracted_ = false;
}

void Substrate::set_die(double x1, double y1, double x2, double y2)
{
    if (!finite_all({x1, y1, x2, y2}))
        throw std::runtime_error("die: every coordinate must be a finite number");
    if (!(x2 > x1) || !(y2 > y1))
        throw std::runtime_error("die: the box needs x1 < x2 and y1 < y2");
    die_set_ = true;
    die_x1_ = x1;
    die_y1_ = y1;
    die_x2_ = x2;
    die_y2_ = y2;
    extracted_ = false;
}

std::vector<double> Substrate::die() const
{
    if (!die_set_)
        return {};
    return {die_x1_, die_y1_, die_x2_, die_y2_};
}

// a contact may touch a wall but not cross it
void Substrate::check_die() const
{
    if (!die_set_)
        return;
    for (const Rectangle& rectangle : rectangles_) {
        const std::string& name = names_[rectangle.contact];
        bool apart = rectangle.x2 <= die_x1_ || rectangle.x1 >= die_x2_ || rectangle.y2 <= die_y1_ ||
                     rectangle.y1 >= die_y2_;
        if (apart)
            throw std::runtime_error("contact " + name + " lies outside the die");
        if (rectangle.x1 < die_x1_ || rectangle.x2 > die_x2_)
            throw std::runtime_error("contact " + name + " crosses a die wall in x");
        if (rectangle.y1 < die_y1_ || rectangle.y2 > die_y2_)
            throw std::runtime_error("contact " + name + " crosses a die wall in y");
    }
}

// The walls of a die repeat every source as a lattice of images: in the cell
// i along x, i even shifts the source by i die widths and i odd mirrors it in
// the wall x1 and shifts it by i + 1 widths, and the same along y. Ring 0 is
// the source itself, ring 1 its images in the four walls and the four corners
// (design review, finding 36), and ring k the cells with max(|i|, |j|) = k.
std::vector<Source> Substrate::sources_of(double x1, double y1, double x2, double y2, int first_ring,
                                          int last_ring) const
{
    std::vector<Source> sources;
    if (!die_set_) {
        if (first_ring == 0)
            sources.push_back({x1, y1, x2, y2});
        return sources;
    }
    double width_x = die_x2_ - die_x1_;
    double width_y = die_y2_ - die_y1_;
    auto along = [](double a1, double a2, double wall, double width, long cell, double& b1, double& b2) {
        if (cell % 2 == 0) {
            b1 = a1 + double(cell) * width;
            b2 = a2 + double(cell) * width;
        } else {
            b1 = 2.0 * wall - a2 + double(cell + 1) * width;
            b2 = 2.0 * wall - a1 + double(cell + 1) * width;
        }
    };
    for (int ring = std::max(0, first_ring); ring <= last_ring; ++ring) {
        for (long j = -ring; j <= ring; ++j) {
            for (long i = -ring; i <= ring; ++i) {
                if (std::max(std::labs(i), std::labs(j)) != ring)
                    continue;
                Source source;
                along(x1, x2, die_x1_, width_x, i, source.x1, source.x2);
                along(y1, y2, die_y1_, width_y, j, source.y1, source.y2);
                sources.push_back(source);
            }
        }
    }
    return sources;
}

std::vector<double> Substrate::wall_images(double x1, double y1, double x2, double y2) const
{
    if (!finite_all({x1, y1, x2, y2}) || !(x2 > x1) || !(y2 > y1))
        throw std::runtime_error("wall_images: the rectangle needs finite x1 < x2 and y1 < y2");
    std::vector<double> values;
    for (const Source& source : sources_of(x1, y1, x2, y2)) {
        values.push_back(source.x1);
        values.push_back(source.y1);
        values.push_back(source.x2);
        values.push_back(source.y2);
    }
    return values;
}

// diagonal of the box of the elements from first to last, which bounds every
// distance between them
double Substrate::elements_lateral(std::size_t first, std::size_t last) const
{
    double x1 = infinity, y1 = infinity, x2 = -infinity, y2 = -infinity;
    for (std::size_t i = first; i < last; ++i) {
        const Element& element = elements_[i];
        x1 = std::min(x1, element.x1);
        y1 = std::min(y1, element.y1);
        x2 = std::max(x2, element.x2);
        y2 = std::max(y2, element.y2);
    }
    return std::hypot(x2 - x1, y2 - y1);
}

// diagonal of the cells of the die out to a ring, which bounds the distance
// from any point of the die to any image out to that ring
double Substrate::ring_reach(int ring) const
{
    double cells = 2.0 * double(ring) + 1.0;
    return cells * std::hypot(die_x2_ - die_x1_, die_y2_ - die_y1_);
}

void Substrate::set_wall_rings(double tolerance, int limit, double evaluations)
{
    if (!std::isfinite(evaluations) || !(evaluations >= 1.0))
        throw std::runtime_error("the image evaluations of the wall rings must be a number of at least 1, got " +
                                 describe(evaluations));
    if (!std::isfinite(tolerance) || !(tolerance > 0.0) || tolerance > 0.1)
        throw std::runtime_error("the wall ring tolerance must lie in (0, 0.1], got " + describe(tolerance));
    if (limit < 5 || limit > 1000)
        throw std::runtime_error("the wall ring limit must lie in 5 to 1000 rings, got " + std::to_string(limit));
    ring_tolerance_ = tolerance;
    ring_limit_ = limit;
    ring_evaluations_ = evaluations;
    extracted_ = false;
}

int Substrate::wall_rings() const
{
    require_extracted();
    return rings_;
}

double Substrate::ring_change() const
{
    require_extracted();
    return ring_change_;
}

double Substrate::ring_remainder() const
{
    require_extracted();
    return ring_remainder_;
}

void Substrate::require_stack() const
{
    if (!stack_set_)
        throw std::runtime_error("no stack, call set_stack first");
}

void Substrate::require_extracted() const
{
    if (!extracted_)
        throw std::runtime_error("not extracted, call extract first");
}

void Substrate::check_node(int node, const char* what) const
{
    int nodes = int(names_.size()) + 1;
    if (node < 0 || node >= nodes)
        throw std::runtime_error(std::string(what) + ": node " + std::to_string(node) +
                                 " is out of range 0 to " + std::to_string(nodes - 1));
}

double Substrate::contacts_lateral() const
{
    if (rectangles_.empty())
        throw std::runtime_error("no contact, and no lateral distance given");
    double x1 = infinity, y1 = infinity, x2 = -infinity, y2 = -infinity;
    for (const Rectangle& rectangle : rectangles_) {
        x1 = std::min(x1, rectangle.x1);
        y1 = std::min(y1, rectangle.y1);
        x2 = std::max(x2, rectangle.x2);
        y2 = std::max(y2, rectangle.y2);
    }
    return std::hypot(x2 - x1, y2 - y1);
}

ImageSet Substrate::image_set(double lateral) const
{
    require_stack();
    if (!std::isfinite(lateral) || lateral < 0.0)
        throw std::runtime_error("the lateral distance must not be negative, got " + describe(lateral));
    if (lateral == 0.0)
        lateral = contacts_lateral();
    return build_images(thicknesses_, resistivities_, lateral);
}

double Substrate::largest_panel(const Rectangle& rectangle) const
{
    double limit = std::min(rectangle.x2 - rectangle.x1, rectangle.y2 - rectangle.y1);
    for (const Rectangle& other : rectangles_)
        if (other.contact != rectangle.contact)
            limit = std::min(limit, gap(rectangle, other));
    if (!thicknesses_.empty())
        limit = std::min(limit, thicknesses_[0]);
    else if (bottom_ != "open")
        limit = std::min(limit, chip_thickness_);
    return largest_fraction_ * limit;
}

void Substrate::build_elements()
{
    elements_.clear();
    for (const Rectangle& rectangle : rectangles_) {
        double width = rectangle.x2 - rectangle.x1;
        double height = rectangle.y2 - rectangle.y1;
        double shortest = std::min(width, height);
        double largest = largest_panel(rectangle);
        std::vector<double> across_x = divide_side(width, shortest, panels_across_, grading_, largest);
        std::vector<double> across_y = divide_side(height, shortest, panels_across_, grading_, largest);
        if (elements_.size() + across_x.size() * across_y.size() > most_elements)
            throw std::runtime_error("more than " + std::to_string(most_elements) +
                                     " elements, coarsen the discretisation");

        // edges from running sums, the far edge pinned to the rectangle
        std::vector<double> edges_x{rectangle.x1};
        for (std::size_t i = 0; i + 1 < across_x.size(); ++i)
            edges_x.push_back(edges_x.back() + across_x[i]);
        edges_x.push_back(rectangle.x2);
        std::vector<double> edges_y{rectangle.y1};
        for (std::size_t i = 0; i + 1 < across_y.size(); ++i)
            edges_y.push_back(edges_y.back() + across_y[i]);
        edges_y.push_back(rectangle.y2);

        for (std::size_t iy = 0; iy + 1 < edges_y.size(); ++iy)
            for (std::size_t ix = 0; ix + 1 < edges_x.size(); ++ix)
                elements_.push_back({edges_x[ix], edges_y[iy], edges_x[ix + 1], edges_y[iy + 1],
                                     rectangle.contact});
    }
}

Substrate::Centres Substrate::centres(int first_ring, int last_ring) const
{
    std::size_t count = elements_.size();
    Centres at;
    at.x.resize(count);
    at.y.resize(count);
    at.near_squared.resize(count);
    at.spread.resize(count);
    at.sources.resize(count);
    for (std::size_t i = 0; i < count; ++i) {
        const Element& element = elements_[i];
        double width = element.x2 - element.x1;
        double height = element.y2 - element.y1;
        double near = 10.0 * std::max(width, height);
        at.x[i] = 0.5 * (element.x1 + element.x2);
        at.y[i] = 0.5 * (element.y1 + element.y2);
        at.near_squared[i] = near * near;
        at.spread[i] = (width * width + height * height) / 12.0;
        at.sources[i] = sources_of(element.x1, element.y1, element.x2, element.y2, first_ring, last_ring);
    }
    return at;
}

void Substrate::fill_panel_matrix(const FillContext& context, int first_ring, int last_ring,
                                  Eigen::MatrixXd& panel) const
{
    std::size_t count = top_count_;
    double scale = resistivities_[0] * resistivity_scale / (2.0 * pi);
    const detail::SurfaceKernel& kernel = *context.kernel;
    Centres at = centres(first_ring, last_ring);

    // With no die a pair far from both panels takes the point form both ways,
    // so its image sum is found once and written to both halves; column j
    // writes row j only left of the diagonal, so columns fill in parallel. The
    // image of a far panel can lie near the observer, so a die fills every entry.
    bool shared = !die_set_;
    detail::LoopErrors errors;
#pragma omp parallel for schedule(dynamic, 8)
    for (std::size_t j = 0; j < count; ++j) {
        errors.run([&] {
            for (std::size_t i = 0; i < count; ++i) {
                double dx = at.x[i] - at.x[j];
                double dy = at.y[i] - at.y[j];
                double rho_squared = dx * dx + dy * dy;
                bool far_both = shared && rho_squared > at.near_squared[i] && rho_squared > at.near_squared[j];
                if (far_both && i > j)
                    continue;

                double value = 0.0;
                for (const Source& source : at.sources[j]) {
                    double distance_squared = 0.0;
                    bool whole = false;
                    double total = kernel(source, at.x[i], at.y[i], at.near_squared[j], distance_squared, whole);
                    value += whole ? total : total + kernel.tail(distance_squared, at.spread[j]);
                    if (far_both)
                        panel(j, i) = scale * (whole ? total : total + kernel.tail(distance_squared, at.spread[i]));
                }
                panel(i, j) = scale * value;
            }
        });
    }
    errors.rethrow();
}

// the symmetric part of P between row and column elements, both on the
// surface, with no die; a pair far from both panels takes the point form both
// ways, so its image sum is found once, as in fill_panel_matrix; skew and
// largest keep the largest asymmetry and entry
void Substrate::fill_surface_block(const FillContext& context, const std::vector<std::size_t>& rows,
                                   const std::vector<std::size_t>& columns, Eigen::MatrixXd& block, double& skew,
                                   double& largest) const
{
    double scale = resistivities_[0] * resistivity_scale / (2.0 * pi);
    const detail::SurfaceKernel& kernel = *context.kernel;
    block.resize(rows.size(), columns.size());
    std::vector<double> skews(columns.size(), 0.0), largests(columns.size(), 0.0);

    // centre, near zone and spread of an element, found as they are needed
    struct Spot {
        Source source;
        double x, y, near_squared, spread;
    };
    auto spot = [this](std::size_t index) {
        const Element& element = elements_[index];
        double width = element.x2 - element.x1;
        double height = element.y2 - element.y1;
        double near = 10.0 * std::max(width, height);
        return Spot{{element.x1, element.y1, element.x2, element.y2}, 0.5 * (element.x1 + element.x2),
                    0.5 * (element.y1 + element.y2), near * near, (width * width + height * height) / 12.0};
    };

    detail::LoopErrors errors;
    bool parallel = rows.size() * columns.size() >= 65536;
#pragma omp parallel for schedule(dynamic, 8) if (parallel)
    for (std::size_t c = 0; c < columns.size(); ++c) {
        errors.run([&] {
            Spot from = spot(columns[c]);
            for (std::size_t r = 0; r < rows.size(); ++r) {
                Spot to = spot(rows[r]);
                double distance_squared = 0.0;
                bool whole = false;
                double total = kernel(from.source, to.x, to.y, from.near_squared, distance_squared, whole);
                double down = whole ? total : total + kernel.tail(distance_squared, from.spread);
                double up = 0.0;
                if (distance_squared > to.near_squared && distance_squared > from.near_squared) {
                    up = whole ? total : total + kernel.tail(distance_squared, to.spread);
                } else {
                    total = kernel(to.source, from.x, from.y, to.near_squared, distance_squared, whole);
                    up = whole ? total : total + kernel.tail(distance_squared, to.spread);
                }
                block(r, c) = 0.5 * scale * (down + up);
                skews[c] = std::max(skews[c], scale * std::fabs(down - up));
                largests[c] = std::max(largests[c], scale * std::max(std::fabs(down), std::fabs(up)));
            }
        });
    }
    errors.rethrow();
    for (std::size_t c = 0; c < columns.size(); ++c) {
        skew = std::max(skew, skews[c]);
        largest = std::max(largest, largests[c]);
    }
}

double Substrate::surface_potential(double x1, double y1, double x2, double y2, double x, double y) const
{
    require_stack();
    if (!finite_all({x1, y1, x2, y2, x, y}) || !(x2 > x1) || !(y2 > y1))
        throw std::runtime_error("surface_potential: needs finite numbers and a rectangle with x1 < x2 and y1 < y2");
    if (die_set_ && (x1 < die_x1_ || x2 > die_x2_ || y1 < die_y1_ || y2 > die_y2_ || x < die_x1_ ||
                     x > die_x2_ || y < die_y1_ || y > die_y2_))
        throw std::runtime_error("surface_potential: the source and the point must lie in the die");
    std::vector<Source> sources = sources_of(x1, y1, x2, y2);
    double left = x, right = x, front = y, back = y;
    for (const Source& source : sources) {
        left = std::min(left, source.x1);
        right = std::max(right, source.x2);
        front = std::min(front, source.y1);
        back = std::max(back, source.y2);
    }
    ImageSet images = build_images(thicknesses_, resistivities_, std::hypot(right - left, back - front));
    detail::SurfaceKernel kernel(images);

    double width = x2 - x1;
    double height = y2 - y1;
    double near = 10.0 * std::max(width, height);
    double spread = (width * width + height * height) / 12.0;
    double value = 0.0;
    for (const Source& source : sources) {
        double distance_squared = 0.0;
        bool whole = false;
        double total = kernel(source, x, y, near * near, distance_squared, whole);
        value += whole ? total : total + kernel.tail(distance_squared, spread);
    }
    return resistivities_[0] * resistivity_scale / (2.0 * pi) * value;
}

std::vector<double> Substrate::contacts_box() const
{
    double x1 = infinity, y1 = infinity, x2 = -infinity, y2 = -infinity;
    for (const Rectangle& rectangle : rectangles_) {
        x1 = std::min(x1, rectangle.x1);
        y1 = std::min(y1, rectangle.y1);
        x2 = std::max(x2, rectangle.x2);
        y2 = std::max(y2, rectangle.y2);
    }
    return {x1, y1, x2, y2};
}

double Substrate::bottom_reach() const
{
    return std::max(reach_ * chip_thickness_, far_reach_);
}

// The far reach is span_reach contact diagonals, cut back to the die walls and
// halved, at most 16 times, until the bottom's image series fits NIMAGES; a pair
// that the shorter reach leaves leaking is refused by its leak.
double Substrate::fitted_far_reach(const std::vector<double>& box) const
{
    double near = reach_ * chip_thickness_;
    double far = span_reach_ * std::hypot(box[2] - box[0], box[3] - box[1]);
    if (die_set_)
        far = std::min(far, std::max({box[0] - die_x1_, box[1] - die_y1_, die_x2_ - box[2], die_y2_ - box[3]}));
    for (int halving = 0; halving <= 16 && far > near; ++halving, far *= 0.5) {
        double lateral = std::hypot(box[2] - box[0] + 2.0 * far, box[3] - box[1] + 2.0 * far);
        try {
            build_images(thicknesses_, resistivities_, lateral, Path::transfer, chip_thickness_);
            build_images(thicknesses_, resistivities_, lateral, Path::bottom, chip_thickness_);
            return far;
        } catch (const std::runtime_error& error) {
            if (std::string(error.what()).find("needs more than") == std::string::npos)
                throw;
        }
    }
    return 0.0;
}

void Substrate::build_bottom()
{
    std::vector<double> box = contacts_box();
    double x1 = box[0], y1 = box[1], x2 = box[2], y2 = box[3];
    std::vector<double> edges_x = divide_bottom(x1, x2, chip_thickness_, under_fraction_, reach_);
    std::vector<double> edges_y = divide_bottom(y1, y2, chip_thickness_, under_fraction_, reach_);

    // frames of growing panels carry an insulating bottom on to its far reach;
    // under a backside the semispace past the reach ends at the backside anyway
    double near = reach_ * chip_thickness_;
    far_reach_ = bottom_ == "insulating" ? fitted_far_reach(box) : 0.0;
    std::vector<double> frames = bottom_frames(x1, y1, x2, y2, near, far_reach_, growth_, 0.25 * chip_thickness_);

    // a die ends the bottom at its walls, where the bottom's own images carry on
    if (die_set_) {
        edges_x = clip_edges(edges_x, std::max(edges_x.front(), die_x1_), std::min(edges_x.back(), die_x2_));
        edges_y = clip_edges(edges_y, std::max(edges_y.front(), die_y1_), std::min(edges_y.back(), die_y2_));
    }
    std::vector<Element> framed;
    for (std::size_t i = 0; i < frames.size(); i += 4) {
        Element panel{frames[i], frames[i + 1], frames[i + 2], frames[i + 3], 0, true};
        if (die_set_) {
            panel.x1 = std::max(panel.x1, die_x1_);
            panel.y1 = std::max(panel.y1, die_y1_);
            panel.x2 = std::min(panel.x2, die_x2_);
            panel.y2 = std::min(panel.y2, die_y2_);
            if (!(panel.x2 > panel.x1) || !(panel.y2 > panel.y1))
                continue;
        }
        framed.push_back(panel);
    }
    std::size_t count = (edges_x.size() - 1) * (edges_y.size() - 1) + framed.size();
    if (elements_.size() + count > most_elements)
        throw std::runtime_error("more than " + std::to_string(most_elements) + " elements (" +
                                 std::to_string(elements_.size()) + " on the contacts and " +
                                 std::to_string(count) + " on the chip bottom), coarsen the discretisation");

    int owner = bottom_ == "backside" ? int(names_.size()) : -1;
    for (std::size_t iy = 0; iy + 1 < edges_y.size(); ++iy)
        for (std::size_t ix = 0; ix + 1 < edges_x.size(); ++ix)
            elements_.push_back({edges_x[ix], edges_y[iy], edges_x[ix + 1], edges_y[iy + 1], owner, true});
    for (Element& panel : framed) {
        panel.contact = owner;
        elements_.push_back(panel);
    }
}

namespace detail {

// a smooth function of the lateral distance, tabulated with its slope and
// read back by cubic Hermite interpolation
class RadialTable {
public:
    template <typename Value, typename Slope>
    RadialTable(double reach, double step, Value value, Slope slope) : step_(step)
    {
        std::size_t count = std::size_t(std::ceil(reach / step)) + 2;
        values_.resize(count);
        slopes_.resize(count);
        for (std::size_t i = 0; i < count; ++i) {
            values_[i] = value(double(i) * step);
            slopes_[i] = slope(double(i) * step);
        }
    }

    double operator()(double rho) const
    {
        double position = rho / step_;
        std::size_t i = std::size_t(position);
        if (i + 1 >= values_.size())
            throw std::runtime_error("radial table read at " + describe(rho) + " um, past its reach");
        double t = position - double(i);
        double t2 = t * t;
        double t3 = t2 * t;
        return (2.0 * t3 - 3.0 * t2 + 1.0) * values_[i] + (t3 - 2.0 * t2 + t) * step_ * slopes_[i] +
               (-2.0 * t3 + 3.0 * t2) * values_[i + 1] + (t3 - t2) * step_ * slopes_[i + 1];
    }

private:
    double step_;
    std::vector<double> values_;
    std::vector<double> slopes_;
};

// potential and its depth slope of one image set between the two planes, each
// panel near its observer integrated image by image and the rest read from tables
class PlaneKernel {
public:
    // the tables reach the lateral distance of the image set, and past it the
    // far tables, where the tail is summed term by term, reach far
    PlaneKernel(const ImageSet& images, double far) : images_(images), near_(images.lateral)
    {
        double reach = images.lateral;
        double shallowest = infinity;
        for (double depth : images.depths)
            if (depth > 0.0)
                shallowest = std::min(shallowest, depth);
        double step = std::min(shallowest / 32.0, reach / 8.0);
        const ImageSet& set = images_;
        potential_ = std::make_unique<RadialTable>(reach, step,
            [&set](double rho) { return deep_sum(set, rho); },
            [&set](double rho) {
                double total = -2.0 * set.tail.a2 * rho;
                for (std::size_t n = 0; n < set.weights.size(); ++n) {
                    if (set.depths[n] <= 0.0)
                        continue;
                    double squared = rho * rho + set.depths[n] * set.depths[n];
                    total -= set.weights[n] * rho / (squared * std::sqrt(squared));
                }
                return total;
            });
        slope_ = std::make_unique<RadialTable>(reach, step,
            [&set](double rho) { return image_slope(set, rho); },
            [&set](double rho) {
                double total = 2.0 * set.tail.a3 * rho;
                for (std::size_t n = 0; n < set.weights.size(); ++n) {
                    double depth = set.depths[n];
                    if (depth <= 0.0)
                        continue;
                    double squared = rho * rho + depth * depth;
                    total += 3.0 * set.weights[n] * depth * rho / (squared * squared * std::sqrt(squared));
                }
                return total;
            });
        if (far > near_) {
            far_potential_ = LogTable(near_, far, [&set](double rho, double& derivative) {
                return images_at(set, rho, false, true, derivative);
            });
            far_slope_ = LogTable(near_, far, [&set](double rho, double& derivative) {
                double total = images_at(set, rho, true, true, derivative);
                derivative = -derivative;
                return -total;
            });
        }
    }

    // mean potential over the panel per unit of its current, without the prefactor
    double potential(const Source& panel, double x, double y, double near_squared, double spread) const
    {
        double cx = 0.5 * (panel.x1 + panel.x2);
        double cy = 0.5 * (panel.y1 + panel.y2);
        double rho_squared = (x - cx) * (x - cx) + (y - cy) * (y - cy);
        double rho = std::sqrt(rho_squared);
        double area = (panel.x2 - panel.x1) * (panel.y2 - panel.y1);
        double total = rho <= near_ ? (*potential_)(rho) - images_.tail.a2 * spread : far_potential_(rho);
        for (std::size_t n = 0; n < images_.weights.size(); ++n) {
            double depth = images_.depths[n];
            if (rho_squared + depth * depth > near_squared) {
                if (depth <= 0.0)
                    total += images_.weights[n] / rho;
                break;
            }
            total += images_.weights[n] * rect_integral_unchecked(panel.x1, panel.y1, panel.x2, panel.y2, x, y,
                                                                   depth) / area;
            if (depth > 0.0)
                total -= images_.weights[n] / std::sqrt(rho_squared + depth * depth);
        }
        return total;
    }

    // integral over the panel of the depth slope of every image below the plane
    double slope(const Source& panel, double x, double y, double near_squared, double spread) const
    {
        double cx = 0.5 * (panel.x1 + panel.x2);
        double cy = 0.5 * (panel.y1 + panel.y2);
        double rho_squared = (x - cx) * (x - cx) + (y - cy) * (y - cy);
        double area = (panel.x2 - panel.x1) * (panel.y2 - panel.y1);
        double rho = std::sqrt(rho_squared);
        double total = area * (rho <= near_ ? (*slope_)(rho) + images_.tail.a3 * spread : far_slope_(rho));
        for (std::size_t n = 0; n < images_.weights.size(); ++n) {
            double depth = images_.depths[n];
            if (rho_squared + depth * depth > near_squared)
                break;
            if (depth <= 0.0)
                continue;
            double squared = rho_squared + depth * depth;
            total += images_.weights[n] * (rect_slope_unchecked(panel.x1, panel.y1, panel.x2, panel.y2, x, y, depth) +
                                           area * depth / (squared * std::sqrt(squared)));
        }
        return total;
    }

private:
    static double deep_sum(const ImageSet& set, double rho)
    {
        double total = set.tail.a0 - set.tail.a2 * rho * rho;
        for (std::size_t n = 0; n < set.weights.size(); ++n)
            if (set.depths[n] > 0.0)
                total += set.weights[n] / std::sqrt(rho * rho + set.depths[n] * set.depths[n]);
        return total;
    }

    const ImageSet& images_;
    double near_;
    std::unique_ptr<RadialTable> potential_;
    std::unique_ptr<RadialTable> slope_;
    LogTable far_potential_;
    LogTable far_slope_;
};

}


// P blocks between the surface and the bottom and among bottom elements, and
// the slopes D of H, of the images in the given rings of walls; the surface
// block is filled apart
void Substrate::fill_bottom_blocks(const FillContext& context, int first_ring, int last_ring,
                                   Eigen::Ref<Eigen::MatrixXd> top_bottom, Eigen::Ref<Eigen::MatrixXd> bottom_top,
                                   Eigen::Ref<Eigen::MatrixXd> bottom_bottom, Eigen::MatrixXd& flux) const
{
    std::size_t count = elements_.size();
    std::size_t top = top_count_;
    const detail::PlaneKernel& across = *context.across;
    const detail::PlaneKernel& within = *context.within;

    double top_scale = resistivities_.front() * resistivity_scale / (2.0 * pi);
    double bottom_scale = resistivities_.back() * resistivity_scale / (4.0 * pi);
    double across_slope = resistivities_.front() / resistivities_.back() / (2.0 * pi);
    double within_slope = 1.0 / (4.0 * pi);
    Centres at = centres(first_ring, last_ring);

    detail::LoopErrors errors;
#pragma omp parallel for schedule(dynamic, 8)
    for (std::size_t k = top; k < count; ++k) {
        errors.run([&] {
            for (std::size_t i = 0; i < top; ++i) {
                double down = 0.0, up = 0.0, slope = 0.0;
                for (const Source& source : at.sources[k]) {
                    down += across.potential(source, at.x[i], at.y[i], at.near_squared[k], at.spread[k]);
                    slope += across.slope(source, at.x[i], at.y[i], at.near_squared[k], at.spread[k]);
                }
                for (const Source& source : at.sources[i])
                    up += across.potential(source, at.x[k], at.y[k], at.near_squared[i], at.spread[i]);
                top_bottom(i, k - top) = top_scale * down;
                bottom_top(k - top, i) = top_scale * up;
                flux(i, k - top) = across_slope * slope;
            }
            for (std::size_t i = top; i < count; ++i) {
                double value = 0.0, slope = 0.0;
                for (const Source& source : at.sources[k]) {
                    value += within.potential(source, at.x[i], at.y[i], at.near_squared[k], at.spread[k]);
                    slope += within.slope(source, at.x[i], at.y[i], at.near_squared[k], at.spread[k]);
                }
                bottom_bottom(i - top, k - top) = bottom_scale * value;
                flux(i, k - top) = within_slope * slope;
            }
        });
    }
    errors.rethrow();
}

void Substrate::check_exact() const
{
    if (elements_.size() > exact_elements)
        throw std::runtime_error(std::to_string(elements_.size()) + " elements (" + std::to_string(top_count_) +
                                 " on the contacts and " + std::to_string(elements_.size() - top_count_) +
                                 " on the chip bottom), over the exact network's cap of " +
                                 std::to_string(exact_elements) + ": reduce with a band");
}

int Substrate::planned_elements()
{
    extracted_ = false;
    require_stack();
    if (rectangles_.empty())
        throw std::runtime_error("no contact to extract");
    check_die();
    build_elements();
    top_count_ = elements_.size();
    if (bottom_ != "open")
        build_bottom();
    check_exact();
    return int(elements_.size());
}

void Substrate::extract()
{
    extracted_ = false;
    require_stack();
    if (rectangles_.empty())
        throw std::runtime_error("no contact to extract");

    check_die();
    build_elements();
    top_count_ = elements_.size();
    if (bottom_ != "open")
        build_bottom();
    check_exact();
    band_ = 0;
    band_checked_ = false;
    band_residual_ = 0.0;
    window_elements_ = int(elements_.size());
    scanline_ = scanline_order();

    // The image series are sized by the elements' own lateral distance; wall
    // images farther from an observer take the tail summed term by term from
    // the far tables, which reach every image out to the ring limit.
    std::size_t count = elements_.size();
    std::size_t bottoms = count - top_count_;
    int first_rings = die_set_ ? 1 : 0;
    double far = die_set_ ? ring_reach(ring_limit_) : 0.0;
    FillContext context;
    context.surface = image_set(0.0);
    if (far > context.surface.lateral) {
        const ImageSet& set = context.surface;
        context.surface_tail = detail::LogTable(set.lateral, far, [&set](double rho, double& slope) {
            return tail_at(set.tail, rho, false, slope);
        });
        context.surface_far = detail::LogTable(set.lateral, far, [&set](double rho, double& slope) {
            return images_at(set, rho, false, false, slope);
        });
    }
    bool far_tables = !context.surface_far.empty();
    context.kernel = std::make_unique<detail::SurfaceKernel>(context.surface,
                                                             far_tables ? &context.surface_far : nullptr,
                                                             far_tables ? &context.surface_tail : nullptr);
    image_count_ = int(context.surface.weights.size());
    if (bottoms > 0) {
        double lateral = elements_lateral(0, count);
        context.transfer = build_images(thicknesses_, resistivities_, lateral, Path::transfer, chip_thickness_);
        context.below = build_images(thicknesses_, resistivities_, lateral, Path::bottom, chip_thickness_);
        context.across = std::make_unique<detail::PlaneKernel>(context.transfer, far);
        context.within = std::make_unique<detail::PlaneKernel>(context.below, far);
        image_count_ = std::max(image_count_, int(std::max(context.transfer.weights.size(),
                                                           context.below.weights.size())));
    }

    panel_matrix_.resize(count, count);
    flux_.resize(0, 0);
    if (bottoms > 0)
        flux_ = Eigen::MatrixXd::Zero(count, bottoms);
    leak_.clear();
    fill_panel_matrix(context, 0, first_rings, panel_matrix_);
    if (bottoms > 0) {
        auto top_bottom = panel_matrix_.topRightCorner(top_count_, bottoms);
        auto bottom_top = panel_matrix_.bottomLeftCorner(bottoms, top_count_);
        auto bottom_bottom = panel_matrix_.bottomRightCorner(bottoms, bottoms);
        fill_bottom_blocks(context, 0, first_rings, top_bottom, bottom_top, bottom_bottom, flux_);
    }

    // collocation leaves P slightly unsymmetric, so its mean with P^T is used
    Eigen::MatrixXd& panel = panel_matrix_;
    double largest = panel.cwiseAbs().maxCoeff();
    double skew = 0.0;
    for (std::size_t j = 0; j < count; ++j) {
        for (std::size_t i = j + 1; i < count; ++i) {
            skew = std::max(skew, std::fabs(panel(i, j) - panel(j, i)));
            double mean = 0.5 * (panel(i, j) + panel(j, i));
            panel(i, j) = mean;
            panel(j, i) = mean;
        }
    }
    asymmetry_ = skew / largest;
    solve();

    // Rings of wall images are added one at a time until the estimated
    // remainder of the ring sum is under the tolerance for every pair. The
    // rings past the first are far from every element, and their symmetric
    // part is kept.
    rings_ = first_rings;
    ring_change_ = 0.0;
    ring_remainder_ = 0.0;
    if (die_set_) {
        std::vector<std::vector<double>> history(2);
        history[1] = pair_resistances();
        ring_remainder_ = infinity;
        while (!history[1].empty()) {
            int ring = rings_ + 1;
            if (ring > ring_limit_)
                throw std::runtime_error("the wall images do not converge within the limit of " +
                                         std::to_string(ring_limit_) + " rings: the last ring changed a pair's "
                                         "resistance by " + describe(ring_change_) + " and the estimated remainder is " +
                                         describe(ring_remainder_) + ", over the tolerance of " +
                                         describe(ring_tolerance_));
            double cells = 2.0 * double(ring) + 1.0;
            double evaluations = double(count) * double(count) * cells * cells;
            if (evaluations > ring_evaluations_)
                throw std::runtime_error("the wall images need more than " + describe(ring_evaluations_) +
                                         " image evaluations at ring " + std::to_string(ring) + " for " +
                                         std::to_string(count) + " elements, and the estimated remainder after ring " +
                                         std::to_string(rings_) + " is " + describe(ring_remainder_) +
                                         ", over the tolerance of " + describe(ring_tolerance_));
            Eigen::MatrixXd added(count, count);
            Eigen::MatrixXd added_flux = Eigen::MatrixXd::Zero(count, bottoms);
            fill_panel_matrix(context, ring, ring, added);
            if (bottoms > 0) {
                auto top_bottom = added.topRightCorner(top_count_, bottoms);
                auto bottom_top = added.bottomLeftCorner(bottoms, top_count_);
                auto bottom_bottom = added.bottomRightCorner(bottoms, bottoms);
                fill_bottom_blocks(context, ring, ring, top_bottom, bottom_top, bottom_bottom, added_flux);
            }
            panel_matrix_ += 0.5 * (added + added.transpose());
            flux_ += added_flux;
            solve();
            rings_ = ring;
            history.push_back(pair_resistances());
            const std::vector<double>& before = history[history.size() - 2];
            const std::vector<double>& after = history.back();
            ring_change_ = 0.0;
            for (std::size_t i = 0; i < after.size(); ++i)
                ring_change_ = std::max(ring_change_, std::fabs(after[i] / before[i] - 1.0));
            ring_remainder_ = remainder_of_rings(history);
            if (ring_remainder_ <= ring_tolerance_)
                break;
        }
        if (history[1].empty())
            ring_remainder_ = 0.0;
    }
    if (bottom_ == "insulating")
        measure_pair_leak();
    extracted_ = true;
}

// the two-terminal resistance of every pair of contacts, and of every contact
// and the backside, which stay finite in a closed die
std::vector<double> Substrate::pair_resistances() const
{
    std::size_t contacts = names_.size();
    std::size_t nodes = bottom_ == "backside" ? contacts + 1 : contacts;
    std::vector<double> values;
    for (std::size_t i = 0; i < nodes; ++i)
        for (std::size_t j = i + 1; j < nodes; ++j) {
            double value = resistance_between(admittance_, int(i), int(j));
            if (!std::isfinite(value) || !(value > 0.0))
                throw std::runtime_error("the resistance between " + std::to_string(i) + " and " +
                                         std::to_string(j) + " is " + describe(value) +
                                         ", so the wall rings cannot be measured");
            values.push_back(value);
        }
    return values;
}

void Substrate::solve()
{
    if (bottom_ == "insulating")
        solve_insulating();
    else if (bottom_ == "backside")
        solve_backside();
    else
        solve_open();
}

// reference node last, every row and column summing to zero
void Substrate::set_admittance(const Eigen::MatrixXd& grouped)
{
    if (!grouped.allFinite())
        throw std::runtime_error("the contact admittance is not finite");
    std::size_t contacts = grouped.rows();
    admittance_ = Eigen::MatrixXd::Zero(contacts + 1, contacts + 1);
    admittance_.topLeftCorner(contacts, contacts) = grouped;
    for (std::size_t i = 0; i < contacts; ++i) {
        double row = grouped.row(i).sum();
        admittance_(i, contacts) = -row;
        admittance_(contacts, i) = -row;
    }
    admittance_(contacts, contacts) = grouped.sum();
}

void Substrate::solve_open()
{
    std::size_t count = elements_.size();

    // group elements into contacts
    std::size_t contacts = names_.size();
    Eigen::MatrixXd incidence = Eigen::MatrixXd::Zero(count, contacts);
    for (std::size_t i = 0; i < count; ++i)
        incidence(i, elements_[i].contact) = 1.0;
    Eigen::MatrixXd factor = panel_matrix_;
    Eigen::MatrixXd spread = incidence;
    lapack_cholesky(factor, spread, "the panel matrix");
    Eigen::MatrixXd grouped = incidence.transpose() * spread;
    grouped = 0.5 * (grouped + grouped.transpose()).eval();
    set_admittance(grouped);
}

// With no current through an insulating bottom the element equations H phi = P I
// are P_tt I_t - D_tb phi_b = phi_t over the surface and P_bt I_t - M phi_b = 0
// over the bottom, M = I / 2 + D_bb. Gaussian elimination of the bottom
// potentials leaves P_tt - D_tb M^-1 P_bt, whose inverse grouped by contacts is
// what eliminating the bottom nodes from F^T P^-1 H F gives.
Eigen::MatrixXd Substrate::insulating_admittance(const std::vector<std::size_t>& bottoms, bool record) const
{
    std::size_t top = top_count_;
    std::size_t count = top + bottoms.size();
    std::vector<std::size_t> rows(top);
    for (std::size_t i = 0; i < top; ++i)
        rows[i] = i;
    rows.insert(rows.end(), bottoms.begin(), bottoms.end());

    Eigen::MatrixXd equations(count, count);
    for (std::size_t i = 0; i < count; ++i) {
        for (std::size_t j = 0; j < top; ++j)
            equations(i, j) = panel_matrix_(rows[i], j);
        for (std::size_t k = 0; k < bottoms.size(); ++k)
            equations(i, top + k) = -flux_(rows[i], bottoms[k] - top);
    }
    equations.bottomRightCorner(bottoms.size(), bottoms.size()).diagonal().array() -= 0.5;
    Eigen::MatrixXd effective = eliminate(equations, top);

    double largest = effective.cwiseAbs().maxCoeff();
    double skew = (effective - effective.transpose()).cwiseAbs().maxCoeff();
    if (record)
        asymmetry_ = std::max(asymmetry_, 0.5 * skew / largest);
    effective = 0.5 * (effective + effective.transpose()).eval();

    std::size_t contacts = names_.size();
    Eigen::MatrixXd incidence = Eigen::MatrixXd::Zero(top, contacts);
    for (std::size_t i = 0; i < top; ++i)
        incidence(i, elements_[i].contact) = 1.0;
    Eigen::MatrixXd spread = incidence;
    lapack_cholesky(effective, spread, "the panel matrix of the insulating chip");
    Eigen::MatrixXd grouped = incidence.transpose() * spread;
    return 0.5 * (grouped + grouped.transpose()).eval();
}

// With no current through an insulating bottom the element equations H phi = P I
// are P_tt I_t - D_tb phi_b = phi_t over the surface and P_bt I_t - M phi_b = 0
// over the bottom, M = I / 2 + D_bb. Gaussian elimination of the bottom
// potentials leaves P_tt - D_tb M^-1 P_bt, whose inverse grouped by contacts is
// what eliminating the bottom nodes from F^T P^-1 H F gives.
void Substrate::solve_insulating()
{
    std::vector<std::size_t> every;
    for (std::size_t k = top_count_; k < elements_.size(); ++k)
        every.push_back(k);
    set_admittance(insulating_admittance(every, true));

    std::size_t contacts = names_.size();
    leak_.clear();
    for (std::size_t i = 0; i < contacts; ++i)
        leak_.push_back(-100.0 * admittance_(i, contacts) / admittance_(i, i));
}

// Past the bottom's reach the semispace carries on, so the network is solved
// again with the bottom ending at half its reach, and the change of each
// pair's resistance is its leak.
void Substrate::measure_pair_leak()
{
    std::size_t count = elements_.size();
    std::size_t top = top_count_;
    std::vector<std::size_t> near;
    std::vector<double> box = contacts_box();
    double half = 0.5 * bottom_reach();
    for (std::size_t k = top; k < count; ++k) {
        const Element& panel = elements_[k];
        if (panel.x2 > box[0] - half && panel.x1 < box[2] + half && panel.y2 > box[1] - half &&
            panel.y1 < box[3] + half)
            near.push_back(k);
    }

    std::size_t contacts = names_.size();
    pair_leak_.assign(contacts * contacts, 0.0);
    if (near.size() == count - top)
        return;
    Eigen::MatrixXd full = admittance_;
    set_admittance(insulating_admittance(near, false));
    Eigen::MatrixXd shorter = admittance_;
    admittance_ = full;
    Eigen::MatrixXd whole = resistances_of(admittance_);
    Eigen::MatrixXd cut = resistances_of(shorter);
    for (std::size_t i = 0; i < contacts; ++i)
        for (std::size_t j = 0; j < contacts; ++j)
            if (i != j)
                pair_leak_[i * contacts + j] = 100.0 * std::fabs(cut(i, j) / whole(i, j) - 1.0);
}

// The backside is one more contact of every bottom element: Y = F^T P^-1 H F
// with H F holding the surface contacts and, for the backside, D 1 over
// I / 2 + D_bb 1. The virtual reference is then joined to the backside.
void Substrate::solve_backside()
{
    std::size_t count = elements_.size();
    std::size_t top = top_count_;
    std::size_t bottoms = count - top;

    std::size_t contacts = names_.size();
    Eigen::MatrixXd incidence = Eigen::MatrixXd::Zero(count, contacts + 1);
    for (std::size_t i = 0; i < count; ++i)
        incidence(i, elements_[i].contact) = 1.0;
    Eigen::MatrixXd driven = Eigen::MatrixXd::Zero(count, contacts + 1);
    driven.topLeftCorner(top, contacts) = incidence.topLeftCorner(top, contacts);
    driven.col(contacts) = flux_.rowwise().sum();
    driven.col(contacts).tail(bottoms).array() += 0.5;

    Eigen::MatrixXd factor = panel_matrix_;
    lapack_cholesky(factor, driven, "the panel matrix");
    finish_backside(incidence.transpose() * driven);
}

// the backside as the last contact, then the virtual reference joined to it
void Substrate::finish_backside(Eigen::MatrixXd grouped)
{
    double largest = grouped.cwiseAbs().maxCoeff();
    double skew = (grouped - grouped.transpose()).cwiseAbs().maxCoeff();
    asymmetry_ = std::max(asymmetry_, 0.5 * skew / largest);
    grouped = 0.5 * (grouped + grouped.transpose()).eval();
    set_admittance(grouped);

    std::size_t contacts = names_.size();
    leak_.clear();
    std::size_t reference = contacts + 1;
    for (std::size_t i = 0; i < contacts; ++i)
        leak_.push_back(-100.0 * admittance_(i, reference) / admittance_(i, i));

    // the backside stands for the potential at infinity
    Eigen::MatrixXd joined = admittance_.topLeftCorner(contacts + 1, contacts + 1);
    joined.col(contacts) += admittance_.col(reference).head(contacts + 1);
    joined.row(contacts) += admittance_.row(reference).head(contacts + 1);
    joined(contacts, contacts) += admittance_(reference, reference);
    admittance_ = joined;
}

// contacts by the x, then y, of their centres of area
std::vector<int> Substrate::scanline_order() const
{
    std::size_t contacts = names_.size();
    std::vector<double> area(contacts, 0.0), x(contacts, 0.0), y(contacts, 0.0);
    for (const Rectangle& rectangle : rectangles_) {
        double size = (rectangle.x2 - rectangle.x1) * (rectangle.y2 - rectangle.y1);
        area[rectangle.contact] += size;
        x[rectangle.contact] += size * 0.5 * (rectangle.x1 + rectangle.x2);
        y[rectangle.contact] += size * 0.5 * (rectangle.y1 + rectangle.y2);
    }
    std::vector<int> order(contacts);
    // centres on a 1e-6 um grid, so that rounding in the mean does not split a column
    for (std::size_t c = 0; c < contacts; ++c) {
        order[c] = int(c);
        x[c] = std::nearbyint(x[c] / area[c] * 1e6);
        y[c] = std::nearbyint(y[c] / area[c] * 1e6);
    }
    std::stable_sort(order.begin(), order.end(), [&x, &y](int a, int b) {
        return x[a] < x[b] || (x[a] == x[b] && y[a] < y[b]);
    });
    return order;
}

// Approximate Schur inversion. The bottom is never banded: an insulating
// bottom is eliminated exactly first, and a backside's elements are in every
// window. The band applies to the top elements, and the grouped admittance
// F^T Q H F is summed window by window, so the approximate inverse Q is never
// formed except for the band_residual check.
void Substrate::reduce(int band)
{
    extracted_ = false;
    require_stack();
    if (rectangles_.empty())
        throw std::runtime_error("no contact to reduce");
    std::size_t contacts = names_.size();
    if (band < 1 || std::size_t(band) > contacts)
        throw std::runtime_error("band " + std::to_string(band) + " is out of range: 1 to " +
                                 std::to_string(contacts) + " contacts");
    if (die_set_)
        throw std::runtime_error("the banded network takes no die walls yet; extract gives the exact network "
                                 "with them");

    build_elements();
    top_count_ = elements_.size();
    if (bottom_ != "open")
        build_bottom();
    std::size_t count = elements_.size();
    std::size_t top = top_count_;
    std::size_t bottoms = count - top;
    bool backside = bottom_ == "backside";
    bool insulating = bottom_ == "insulating";
    if (bottoms > exact_elements)
        throw std::runtime_error(std::to_string(bottoms) + " elements on the chip bottom, over the cap of " +
                                 std::to_string(exact_elements) + " for its exact elimination");

    // windows along the scanline
    scanline_ = scanline_order();
    std::vector<std::size_t> place(contacts);
    for (std::size_t k = 0; k < contacts; ++k)
        place[scanline_[k]] = k;
    std::vector<std::vector<std::size_t>> ordered(contacts);
    for (std::size_t i = 0; i < top; ++i)
        ordered[place[elements_[i].contact]].push_back(i);
    std::vector<std::size_t> shared;
    if (backside)
        for (std::size_t k = top; k < count; ++k)
            shared.push_back(k);
    std::size_t widest = 0;
    double lateral = 0.0;
    for (std::size_t k = 0; k + std::size_t(band) <= contacts; ++k) {
        std::size_t size = shared.size();
        double x1 = infinity, y1 = infinity, x2 = -infinity, y2 = -infinity;
        for (std::size_t g = k; g < k + std::size_t(band); ++g) {
            size += ordered[g].size();
            for (std::size_t i : ordered[g]) {
                x1 = std::min(x1, elements_[i].x1);
                y1 = std::min(y1, elements_[i].y1);
                x2 = std::max(x2, elements_[i].x2);
                y2 = std::max(y2, elements_[i].y2);
            }
        }
        widest = std::max(widest, size);
        lateral = std::max(lateral, std::hypot(x2 - x1, y2 - y1));
    }
    if (widest > exact_elements)
        throw std::runtime_error("a window of " + std::to_string(widest) + " elements, over the cap of " +
                                 std::to_string(exact_elements) + ": take a narrower band");
    window_elements_ = int(widest);
    band_ = band;

    // image sets sized by the widest window, and the bottom's by every element
    FillContext context;
    context.surface = build_images(thicknesses_, resistivities_, lateral);
    context.kernel = std::make_unique<detail::SurfaceKernel>(context.surface);
    image_count_ = int(context.surface.weights.size());
    Eigen::MatrixXd top_bottom, bottom_top, bottom_bottom;
    flux_.resize(0, 0);
    panel_matrix_.resize(0, 0);
    if (bottoms > 0) {
        double reach = elements_lateral(0, count);
        context.transfer = build_images(thicknesses_, resistivities_, reach, Path::transfer, chip_thickness_);
        context.below = build_images(thicknesses_, resistivities_, reach, Path::bottom, chip_thickness_);
        context.across = std::make_unique<detail::PlaneKernel>(context.transfer, 0.0);
        context.within = std::make_unique<detail::PlaneKernel>(context.below, 0.0);
        image_count_ = std::max(image_count_, int(std::max(context.transfer.weights.size(),
                                                           context.below.weights.size())));
        top_bottom.resize(top, bottoms);
        bottom_top.resize(bottoms, top);
        bottom_bottom.resize(bottoms, bottoms);
        flux_ = Eigen::MatrixXd::Zero(count, bottoms);
        fill_bottom_blocks(context, 0, 0, top_bottom, bottom_top, bottom_bottom, flux_);
    }

    // P made symmetric as it is filled, its largest entry and skew kept
    double largest = 0.0, skew = 0.0;
    if (bottoms > 0) {
        skew = std::max((top_bottom - bottom_top.transpose()).cwiseAbs().maxCoeff(),
                        (bottom_bottom - bottom_bottom.transpose()).cwiseAbs().maxCoeff());
        largest = std::max(top_bottom.cwiseAbs().maxCoeff(), bottom_bottom.cwiseAbs().maxCoeff());
        top_bottom = 0.5 * (top_bottom + bottom_top.transpose()).eval();
        bottom_top = top_bottom.transpose();
        bottom_bottom = 0.5 * (bottom_bottom + bottom_bottom.transpose()).eval();
    }
    auto surface = [&](const std::vector<std::size_t>& rows, const std::vector<std::size_t>& columns,
                       Eigen::MatrixXd& block) { fill_surface_block(context, rows, columns, block, skew, largest); };

    // nodes of the grouped matrix: the contacts, and the backside last
    std::size_t nodes = backside ? contacts + 1 : contacts;
    std::vector<double> drive;
    if (backside) {
        drive.resize(count);
        for (std::size_t i = 0; i < count; ++i)
            drive[i] = flux_.row(i).sum() + (i >= top ? 0.5 : 0.0);
    }
    auto node_of = [&](std::size_t i) { return i >= top ? contacts : std::size_t(elements_[i].contact); };
    bool check = count <= checked_elements;
    std::size_t banded_size = top + shared.size();

    // the sweep for one bottom of an insulating chip (its rows kept), or for
    // the whole network, which records the asymmetry and the band_residual
    auto sweep = [&](const std::vector<std::size_t>& kept_bottoms, bool measured, Eigen::MatrixXd& grouped) {
        bool checking = measured && check;
        Eigen::MatrixXd carry_top, carry;
        if (insulating) {
            // Z = (I / 2 + D_bb)^-1 P_bt, and the top block S = P_tt - D_tb Z
            std::size_t kept = kept_bottoms.size();
            Eigen::MatrixXd slopes(kept, kept);
            Eigen::MatrixXd across(kept, top);
            carry_top.resize(top, kept);
            for (std::size_t b = 0; b < kept; ++b) {
                std::size_t k = kept_bottoms[b];
                for (std::size_t a = 0; a < kept; ++a)
                    slopes(a, b) = flux_(kept_bottoms[a], k - top);
                slopes(b, b) += 0.5;
                across.row(b) = bottom_top.row(k - top);
                carry_top.col(b) = flux_.col(k - top).head(top);
            }
            std::vector<lapack_int> pivots(kept);
            lapack_int info = LAPACKE_dgesv(LAPACK_COL_MAJOR, lapack_int(kept), lapack_int(top), slopes.data(),
                                            lapack_int(kept), pivots.data(), across.data(), lapack_int(kept));
            if (info != 0)
                throw std::runtime_error("the bottom block of the insulating chip is singular");
            carry = std::move(across);
        }
        double insulating_skew = 0.0, insulating_largest = 0.0;
        auto fill = [&](const std::vector<std::size_t>& rows, const std::vector<std::size_t>& columns,
                        Eigen::MatrixXd& block) {
            bool rows_top = rows.front() < top;
            bool columns_top = columns.front() < top;
            block.resize(rows.size(), columns.size());
            if (rows_top && columns_top) {
                surface(rows, columns, block);
                if (insulating) {
                    Eigen::MatrixXd row_slopes = carry_top(rows, Eigen::all);
                    Eigen::MatrixXd column_slopes = carry_top(columns, Eigen::all);
                    Eigen::MatrixXd row_carried = carry(Eigen::all, rows);
                    Eigen::MatrixXd column_carried = carry(Eigen::all, columns);
                    Eigen::MatrixXd down = row_slopes * column_carried;
                    Eigen::MatrixXd up = column_slopes * row_carried;
                    insulating_skew = std::max(insulating_skew, 0.5 * (down - up.transpose()).cwiseAbs().maxCoeff());
                    block -= 0.5 * (down + up.transpose());
                    insulating_largest = std::max(insulating_largest, block.cwiseAbs().maxCoeff());
                }
                return;
            }
            for (std::size_t c = 0; c < columns.size(); ++c)
                for (std::size_t r = 0; r < rows.size(); ++r) {
                    std::size_t i = rows[r], j = columns[c];
                    if (i < top)
                        block(r, c) = top_bottom(i, j - top);
                    else if (j < top)
                        block(r, c) = bottom_top(i - top, j);
                    else
                        block(r, c) = bottom_bottom(i - top, j - top);
                }
        };

        Eigen::MatrixXd banded, approximate;
        if (checking) {
            banded = Eigen::MatrixXd::Zero(banded_size, banded_size);
            approximate = Eigen::MatrixXd::Zero(banded_size, banded_size);
        }
        grouped = Eigen::MatrixXd::Zero(nodes, nodes);
        auto term = [&](double sign, const std::vector<std::size_t>& rows, const Eigen::MatrixXd& window,
                        const Eigen::MatrixXd& factor, std::size_t size) {
            // the nodes of the window and the right-hand side H F on its rows
            std::vector<std::size_t> present;
            std::vector<long> column(nodes, -1);
            for (std::size_t i : rows) {
                std::size_t node = node_of(i);
                if (column[node] < 0) {
                    column[node] = long(present.size());
                    present.push_back(node);
                }
            }
            if (backside && column[contacts] < 0) {
                column[contacts] = long(present.size());
                present.push_back(contacts);
            }
            Eigen::MatrixXd right = Eigen::MatrixXd::Zero(rows.size(), present.size());
            for (std::size_t r = 0; r < rows.size(); ++r) {
                if (rows[r] < top)
                    right(r, column[node_of(rows[r])]) = 1.0;
                if (backside)
                    right(r, column[contacts]) = drive[rows[r]];
            }
            if (checking) {
                Eigen::MatrixXd inverse = Eigen::MatrixXd::Identity(size, size);
                detail::solve_leading(factor, size, inverse);
                for (std::size_t c = 0; c < rows.size(); ++c)
                    for (std::size_t r = 0; r < rows.size(); ++r) {
                        approximate(rows[r], rows[c]) += sign * inverse(r, c);
                        banded(rows[r], rows[c]) = window(r, c);
                    }
                right = (inverse * right).eval();
            } else {
                detail::solve_leading(factor, size, right);
            }
            for (std::size_t r = 0; r < rows.size(); ++r)
                for (std::size_t c = 0; c < present.size(); ++c)
                    grouped(node_of(rows[r]), present[c]) += sign * right(r, c);
        };
        auto name = [&](std::size_t first, std::size_t last) {
            std::string text = "contacts " + names_[scanline_[first]] + " to " + names_[scanline_[last]];
            return text + " (scanline " + std::to_string(first) + " to " + std::to_string(last) + ")";
        };
        detail::approximate_terms(ordered, shared, band, fill, term, name);
        if (insulating && measured)
            asymmetry_ = std::max(asymmetry_, insulating_skew / insulating_largest);
        if (checking)
            band_residual_ = detail::residual_on_band(banded, approximate,
                                                      detail::band_mask(ordered, banded_size, band));
    };

    WindowBlasThreads window_threads;
    std::vector<std::size_t> every;
    for (std::size_t k = top; k < count; ++k)
        every.push_back(k);
    asymmetry_ = 0.0;
    band_checked_ = check;
    band_residual_ = 0.0;
    Eigen::MatrixXd grouped;
    sweep(every, true, grouped);
    asymmetry_ = std::max(asymmetry_, largest > 0.0 ? skew / largest : 0.0);

    if (backside) {
        finish_backside(grouped);
    } else {
        for (Eigen::Index j = 0; j < grouped.cols(); ++j)
            for (Eigen::Index i = j + 1; i < grouped.rows(); ++i)
                grouped(i, j) = grouped(j, i) = 0.5 * (grouped(i, j) + grouped(j, i));
        set_admittance(grouped);
        grouped.resize(0, 0);
        leak_.clear();
        if (insulating)
            for (std::size_t i = 0; i < contacts; ++i)
                leak_.push_back(-100.0 * admittance_(i, contacts) / admittance_(i, i));
    }

    // the leak past an insulating bottom, from the bottom ended at half its reach
    pair_leak_.assign(contacts * contacts, 0.0);
    if (insulating) {
        std::vector<std::size_t> near;
        std::vector<double> box = contacts_box();
        double half = 0.5 * bottom_reach();
        for (std::size_t k = top; k < count; ++k) {
            const Element& panel = elements_[k];
            if (panel.x2 > box[0] - half && panel.x1 < box[2] + half && panel.y2 > box[1] - half &&
                panel.y1 < box[3] + half)
                near.push_back(k);
        }
        if (near.size() < every.size()) {
            Eigen::MatrixXd shorter;
            sweep(near, false, shorter);
            shorter = 0.5 * (shorter + shorter.transpose()).eval();
            Eigen::MatrixXd full = admittance_;
            set_admittance(shorter);
            Eigen::MatrixXd cut = resistances_of(admittance_);
            admittance_ = full;
            Eigen::MatrixXd whole = resistances_of(admittance_);
            for (std::size_t i = 0; i < contacts; ++i)
                for (std::size_t j = 0; j < contacts; ++j)
                    if (i != j)
                        pair_leak_[i * contacts + j] = 100.0 * std::fabs(cut(i, j) / whole(i, j) - 1.0);
        }
    }
    rings_ = 0;
    ring_change_ = 0.0;
    ring_remainder_ = 0.0;
    extracted_ = true;
}

int Substrate::band() const
{
    require_extracted();
    return band_;
}

bool Substrate::band_checked() const
{
    require_extracted();
    return band_checked_;
}

double Substrate::band_residual() const
{
    require_extracted();
    return band_residual_;
}

int Substrate::window_elements() const
{
    require_extracted();
    return window_elements_;
}

std::vector<int> Substrate::scanline() const
{
    require_extracted();
    return scanline_;
}

int Substrate::resistor_count() const
{
    require_extracted();
    int count = 0;
    for (Eigen::Index i = 0; i < admittance_.rows(); ++i)
        for (Eigen::Index j = i + 1; j < admittance_.cols(); ++j)
            count += admittance_(i, j) != 0.0;
    return count;
}

int Substrate::contact_count() const
{
    return int(names_.size());
}

std::string Substrate::contact_name(int index) const
{
    if (index < 0 || index >= int(names_.size()))
        throw std::runtime_error("contact_name: index " + std::to_string(index) + " is out of range");
    return names_[index];
}

int Substrate::element_count() const
{
    require_extracted();
    return int(elements_.size());
}

int Substrate::bottom_count() const
{
    require_extracted();
    return int(elements_.size() - top_count_);
}

double Substrate::far_reach() const
{
    require_extracted();
    return far_reach_;
}

double Substrate::chip_thickness() const
{
    require_stack();
    return chip_thickness_;
}

std::string Substrate::reference_name() const
{
    return bottom_ == "backside" ? "backside" : "reference";
}

std::vector<double> Substrate::reference_leak() const
{
    require_extracted();
    return leak_;
}

int Substrate::image_count() const
{
    require_extracted();
    return image_count_;
}

double Substrate::asymmetry() const
{
    require_extracted();
    return asymmetry_;
}

std::vector<double> Substrate::admittance() const
{
    require_extracted();
    std::size_t nodes = admittance_.rows();
    std::vector<double> values;
    values.reserve(nodes * nodes);
    for (std::size_t i = 0; i < nodes; ++i)
        for (std::size_t j = 0; j < nodes; ++j)
            values.push_back(admittance_(i, j));
    return values;
}

namespace {

// two-terminal resistance of an admittance matrix, every other node floating
double resistance_between(const Eigen::MatrixXd& admittance_, int from, int to)
{

    // nodes that reach the source through nonzero conductances
    int nodes = int(admittance_.rows());
    std::vector<char> reached(nodes, 0);
    std::vector<int> queue{from};
    reached[from] = 1;
    for (std::size_t head = 0; head < queue.size(); ++head) {
        int node = queue[head];
        for (int other = 0; other < nodes; ++other) {
            if (!reached[other] && other != node && admittance_(node, other) != 0.0) {
                reached[other] = 1;
                queue.push_back(other);
            }
        }
    }
    if (!reached[to])
        return infinity;

    // ground the sink and drive a unit current into the source
    std::vector<int> kept;
    for (int node = 0; node < nodes; ++node)
        if (reached[node] && node != to)
            kept.push_back(node);
    int size = int(kept.size());
    Eigen::MatrixXd reduced(size, size);
    Eigen::VectorXd current = Eigen::VectorXd::Zero(size);
    int source = 0;
    for (int a = 0; a < size; ++a) {
        if (kept[a] == from)
            source = a;
        for (int b = 0; b < size; ++b)
            reduced(a, b) = admittance_(kept[a], kept[b]);
    }
    current(source) = 1.0;

    Eigen::LDLT<Eigen::MatrixXd> factor(reduced);
    if (factor.info() != Eigen::Success)
        throw std::runtime_error("two_terminal: the reduced admittance matrix could not be factorised");
    Eigen::VectorXd potential = factor.solve(current);
    double resistance = potential(source);
    if (!std::isfinite(resistance))
        throw std::runtime_error("two_terminal: the reduced admittance matrix is singular");
    return resistance;
}

}

double Substrate::two_terminal(int from, int to) const
{
    require_extracted();
    check_node(from, "two_terminal");
    check_node(to, "two_terminal");
    if (from == to)
        throw std::runtime_error("two_terminal: the two nodes must differ");
    return resistance_between(admittance_, from, to);
}

std::vector<double> Substrate::two_terminals() const
{
    require_extracted();
    Eigen::MatrixXd resistances = resistances_of(admittance_);
    std::vector<double> values;
    values.reserve(resistances.size());
    for (Eigen::Index i = 0; i < resistances.rows(); ++i)
        for (Eigen::Index j = 0; j < resistances.cols(); ++j)
            values.push_back(resistances(i, j));
    return values;
}

double Substrate::pair_leak(int from, int to) const
{
    require_extracted();
    if (bottom_ != "insulating")
        throw std::runtime_error("pair_leak: only an insulating chip has a leak past its bottom");
    int contacts = int(names_.size());
    if (from < 0 || from >= contacts || to < 0 || to >= contacts || from == to)
        throw std::runtime_error("pair_leak: needs two different contacts of 0 to " + std::to_string(contacts - 1));
    return pair_leak_[from * contacts + to];
}

double Substrate::direct(int from, int to) const
{
    require_extracted();
    check_node(from, "direct");
    check_node(to, "direct");
    if (from == to)
        throw std::runtime_error("direct: the two nodes must differ");
    double conductance = -admittance_(from, to);
    return conductance == 0.0 ? infinity : 1.0 / conductance;
}

double Substrate::short_circuit(int node) const
{
    require_extracted();
    check_node(node, "short_circuit");
    double conductance = admittance_(node, node);
    return conductance == 0.0 ? infinity : 1.0 / conductance;
}

std::vector<double> Substrate::flux_matrix() const
{
    require_extracted();
    std::size_t count = elements_.size();
    std::size_t top = top_count_;
    std::vector<double> values(count * count, 0.0);
    for (std::size_t i = 0; i < count; ++i) {
        if (i < top || flux_.size() == 0)
            values[i * count + i] = 1.0;
        else
            values[i * count + i] = 0.5;
        for (std::size_t k = top; k < count && flux_.size(); ++k)
            values[i * count + k] += flux_(i, k - top);
    }
    return values;
}

const std::vector<Element>& Substrate::element_list() const
{
    require_extracted();
    return elements_;
}

std::vector<double> Substrate::panel_matrix() const
{
    require_extracted();
    if (band_ != 0)
        throw std::runtime_error("panel_matrix: the banded network keeps no whole panel matrix");
    std::size_t count = elements_.size();
    std::vector<double> values;
    values.reserve(count * count);
    for (std::size_t i = 0; i < count; ++i)
        for (std::size_t j = 0; j < count; ++j)
            values.push_back(panel_matrix_(i, j));
    return values;
}

std::vector<double> Substrate::images(double lateral) const
{
    ImageSet set = image_set(lateral);
    std::vector<double> values;
    for (std::size_t n = 0; n < set.weights.size(); ++n) {
        values.push_back(set.weights[n]);
        values.push_back(set.depths[n]);
    }
    return values;
}

std::vector<double> Substrate::tail(double lateral) const
{
    ImageSet set = image_set(lateral);
    const Tail& tail = set.tail;
    return {tail.c, tail.r, tail.step, double(tail.last_index), tail.a0, tail.a2};
}

double Substrate::green(double rho, double lateral, bool with_tail) const
{
    ImageSet set = image_set(lateral);
    if (!std::isfinite(rho) || !(rho > 0.0))
        throw std::runtime_error("green: rho must be positive, got " + describe(rho));
    if (rho > set.lateral * (1.0 + 1e-12))
        throw std::runtime_error("green: rho " + describe(rho) + " exceeds the lateral distance " +
                                 describe(set.lateral) + " of the image set");
    double scale = resistivities_[0] * resistivity_scale / (2.0 * pi);
    return scale * image_sum(set, rho, with_tail);
}

void Substrate::write_panel(const std::string& prefix) const
{
    // raw panel matrix, little-endian whatever the host
    std::size_t count = elements_.size();
    std::FILE* file = std::fopen((prefix + ".P").c_str(), "wb");
    if (!file)
        throw std::runtime_error("write_matrices: cannot open " + prefix + ".P");
    std::uint16_t probe = 1;
    bool little = *reinterpret_cast<unsigned char*>(&probe) == 1;
    std::vector<unsigned char> row(count * sizeof(double));
    bool good = true;
    for (std::size_t i = 0; i < count && good; ++i) {
        for (std::size_t j = 0; j < count; ++j) {
            double value = panel_matrix_(i, j);
            unsigned char bytes[sizeof(double)];
            std::memcpy(bytes, &value, sizeof(double));
            if (!little)
                std::reverse(bytes, bytes + sizeof(double));
            std::memcpy(&row[j * sizeof(double)], bytes, sizeof(double));
        }
        good = std::fwrite(row.data(), 1, row.size(), file) == row.size();
    }
    good = std::fclose(file) == 0 && good;
    if (!good)
        throw std::runtime_error("write_matrices: failed writing " + prefix + ".P");
}

void Substrate::write_matrices(const std::string& prefix) const
{
    require_extracted();

    // the banded network keeps no whole P, so it writes F and Y alone
    if (band_ == 0)
        write_panel(prefix);

    std::FILE* file = std::fopen((prefix + ".F").c_str(), "w");
    if (!file)
        throw std::runtime_error("write_matrices: cannot open " + prefix + ".F");
    bool good = true;
    for (const Element& element : elements_) {
        if (element.bottom)
            good = std::fprintf(file, "bottom\n") > 0 && good;
        else
            good = std::fprintf(file, "%d\n", element.contact) > 0 && good;
    }
    good = std::fclose(file) == 0 && good;
    if (!good)
        throw std::runtime_error("write_matrices: failed writing " + prefix + ".F");

    file = std::fopen((prefix + ".Y").c_str(), "w");
    if (!file)
        throw std::runtime_error("write_matrices: cannot open " + prefix + ".Y");
    good = true;
    std::size_t nodes = admittance_.rows();
    for (std::size_t i = 0; i < nodes; ++i)
        for (std::size_t j = 0; j < nodes; ++j)
            good = std::fprintf(file, j + 1 < nodes ? "%.17g " : "%.17g\n", admittance_(i, j)) > 0 && good;
    good = std::fclose(file) == 0 && good;
    if (!good)
        throw std::runtime_error("write_matrices: failed writing " + prefix + ".Y");
}

}
