#pragma once

#include "images.h"

#include <Eigen/Dense>

#include <string>
#include <vector>

namespace ubiety {

struct Rectangle {
    double x1, y1, x2, y2;
    int contact;
};

// a bottom element lies on the chip bottom and belongs to no top contact
struct Element {
    double x1, y1, x2, y2;
    int contact;
    bool bottom = false;
};

// an element or one of its images in the die walls
struct Source {
    double x1, y1, x2, y2;
};

// The surface tail of a stack's image set for a lateral distance, summed term
// by term at rho, with slope the depth slope sum (tail_at); far_table reads the
// same from the logarithmic table of the far images built from from_rho to
// to_rho; parallel_errors runs count iterations of an OpenMP loop, where
// iteration failing throws, and gives the error to the caller
double far_tail(const std::vector<double>& thicknesses, const std::vector<double>& resistivities, double lateral,
                double rho, bool slope);
double far_table(const std::vector<double>& thicknesses, const std::vector<double>& resistivities, double lateral,
                 double from_rho, double to_rho, double rho);
int parallel_errors(int count, int failing);

// the estimated remainder of a ring sum (Substrate::extract) from the pair
// values after rings 1, 2, ..., pairs values a ring
double ring_sum_remainder(const std::vector<double>& values, int pairs);

// Gaussian elimination of every row and column past keep: the Schur complement
// A_kk - A_ke A_ee^-1 A_ek, by LAPACK's LU factor of A_ee with partial pivoting
Eigen::MatrixXd eliminate(const Eigen::MatrixXd& matrix, std::size_t keep);

// the approximate inverse of a symmetric positive definite matrix on a band
// of groups: groups gives the group of each row, non-decreasing from 0 along
// the scanline, or -1 for a row in every window; a window holds band
// consecutive groups, and the result is the sum of the windows' inverses less
// the sum of their overlaps' inverses, row-major
std::vector<double> approximate_inverse(const std::vector<double>& matrix, const std::vector<int>& groups, int band);

// the largest of |R_ij - A_ij| / sqrt(A_ii A_jj) over the entries (i, j) that
// share a window, with R the inverse of the approximate inverse
double band_residual_of(const std::vector<double>& matrix, const std::vector<double>& inverse,
                        const std::vector<int>& groups, int band);

// A X = B for a symmetric positive definite A by LAPACK (dpotrf, dpotrs) or by
// Eigen's own LLT (method eigen), B row-major with columns columns
std::vector<double> cholesky_solve(const std::vector<double>& matrix, const std::vector<double>& rhs, int columns,
                                   const std::string& method);

class Substrate {
public:
    Substrate();

    void set_stack(const std::vector<double>& thicknesses, const std::vector<double>& resistivities,
                   const std::string& bottom);
    void set_discretisation(int panels_across, double grading, double largest_fraction);
    // the bottom of a finite chip reaches reach chip thicknesses beyond the
    // contacts, and span_reach times the diagonal of their box where that is
    // farther, with panels growing by growth times their distance out there
    void set_bottom_discretisation(double under_fraction, double reach = 3.0, double span_reach = 4.0,
                                   double growth = 0.5);
    void add_contact(const std::string& name, double x1, double y1, double x2, double y2);

    // a finite die: every source is mirrored in the four walls and the four
    // corners, and in rings of walls past them until the estimated remainder
    // of every pair's resistance is under the tolerance, at most limit rings
    // and at most evaluations image evaluations (elements squared times the
    // cells out to the last ring)
    void set_die(double x1, double y1, double x2, double y2);
    void set_wall_rings(double tolerance, int limit, double evaluations = 4e10);
    int wall_rings() const;
    double ring_change() const;
    double ring_remainder() const;
    bool has_die() const { return die_set_; }
    std::vector<double> die() const;

    // the exact network, at most exact_elements elements
    void extract();

    // the banded network: contacts in scanline order, a window holding every
    // element of band consecutive contacts, and on a backside stack every
    // bottom element; only the band of P is filled
    void reduce(int band);

    // the element count that extract would build, with the same refusals
    int planned_elements();

    // 0 for the exact network
    int band() const;
    bool band_checked() const;
    double band_residual() const;
    int window_elements() const;
    std::vector<int> scanline() const;
    int resistor_count() const;

    int contact_count() const;
    std::string contact_name(int index) const;
    int element_count() const;
    int bottom_count() const;

    // how far past the contacts' box the frames of an insulating bottom reach
    double far_reach() const;
    std::string bottom() const { return bottom_; }
    double chip_thickness() const;

    // the last node: the potential at infinity, or the backside
    std::string reference_name() const;

    // percent of each contact's short-circuit current that reaches the virtual
    // reference of a finite chip; empty for an open bottom
    std::vector<double> reference_leak() const;
    int image_count() const;
    double asymmetry() const;

    // (n + 1)^2 entries, row-major, reference node last
    std::vector<double> admittance() const;
    double two_terminal(int from, int to) const;
    // every two-terminal resistance, (n + 1)^2 entries, row-major, zero on the diagonal
    std::vector<double> two_terminals() const;
    double direct(int from, int to) const;

    // percent change of the pair's resistance on an insulating chip when the
    // bottom ends at half its reach, which bounds what the semispace past it adds
    double pair_leak(int from, int to) const;
    double short_circuit(int node) const;

    const std::vector<Element>& element_list() const;

    // count^2 entries of the panel matrix P, row-major, as write_matrices writes them
    std::vector<double> panel_matrix() const;

    // count^2 entries of H, row-major; the identity for an open bottom
    std::vector<double> flux_matrix() const;

    // a lateral distance of 0 means that of the contacts added so far
    std::vector<double> images(double lateral = 0.0) const;
    std::vector<double> tail(double lateral = 0.0) const;
    double green(double rho, double lateral = 0.0, bool with_tail = true) const;

    // potential in ohm at (x, y) on the top surface due to a unit current spread
    // over the top-surface rectangle, with the images of the die walls, by the
    // same sums as the panel matrix
    double surface_potential(double x1, double y1, double x2, double y2, double x, double y) const;

    // the rectangle and its images in the die walls, four numbers each
    std::vector<double> wall_images(double x1, double y1, double x2, double y2) const;

    void write_matrices(const std::string& prefix) const;

private:
    void require_stack() const;
    void require_extracted() const;
    void check_node(int node, const char* what) const;
    double contacts_lateral() const;
    void check_die() const;
    double ring_reach(int ring) const;
    std::vector<Source> sources_of(double x1, double y1, double x2, double y2, int first_ring = 0,
                                   int last_ring = 1) const;
    double elements_lateral(std::size_t first, std::size_t last) const;
    ImageSet image_set(double lateral) const;
    double largest_panel(const Rectangle& rectangle) const;
    void build_elements();
    void build_bottom();
    struct FillContext;
    struct Centres;
    Centres centres(int first_ring, int last_ring) const;
    void fill_panel_matrix(const FillContext& context, int first_ring, int last_ring, Eigen::MatrixXd& panel) const;
    void fill_surface_block(const FillContext& context, const std::vector<std::size_t>& rows,
                            const std::vector<std::size_t>& columns, Eigen::MatrixXd& block, double& skew,
                            double& largest) const;
    void fill_bottom_blocks(const FillContext& context, int first_ring, int last_ring,
                            Eigen::Ref<Eigen::MatrixXd> top_bottom, Eigen::Ref<Eigen::MatrixXd> bottom_top,
                            Eigen::Ref<Eigen::MatrixXd> bottom_bottom, Eigen::MatrixXd& flux) const;
    void check_exact() const;
    void write_panel(const std::string& prefix) const;
    std::vector<int> scanline_order() const;
    void finish_backside(Eigen::MatrixXd grouped);
    void solve();
    std::vector<double> pair_resistances() const;
    void solve_open();
    void solve_insulating();
    void measure_pair_leak();
    Eigen::MatrixXd insulating_admittance(const std::vector<std::size_t>& bottoms, bool record) const;
    std::vector<double> contacts_box() const;
    double bottom_reach() const;
    double fitted_far_reach(const std::vector<double>& box) const;
    void solve_backside();
    void set_admittance(const Eigen::MatrixXd& grouped);

    // thicknesses_ holds every layer but the last, which the semispace extends
    std::vector<double> thicknesses_;
    std::vector<double> resistivities_;
    std::string bottom_ = "open";
    double chip_thickness_ = 0.0;
    bool stack_set_ = false;
    double under_fraction_ = 0.8;
    double reach_ = 3.0;
    double span_reach_ = 4.0;
    double growth_ = 0.5;
    double far_reach_ = 0.0;

    int panels_across_ = 8;
    double grading_ = 1.5;
    double largest_fraction_ = 0.25;

    bool die_set_ = false;
    double die_x1_ = 0.0, die_y1_ = 0.0, die_x2_ = 0.0, die_y2_ = 0.0;
    double ring_tolerance_ = 1e-3;
    int ring_limit_ = 100;
    double ring_evaluations_ = 4e10;
    int rings_ = 0;
    double ring_change_ = 0.0;
    double ring_remainder_ = 0.0;

    int band_ = 0;
    bool band_checked_ = false;
    double band_residual_ = 0.0;
    int window_elements_ = 0;
    std::vector<int> scanline_;

    std::vector<std::string> names_;
    std::vector<Rectangle> rectangles_;

    bool extracted_ = false;
    std::vector<Element> elements_;
    std::size_t top_count_ = 0;
    int image_count_ = 0;
    mutable double asymmetry_ = 0.0;
    Eigen::MatrixXd panel_matrix_;
    Eigen::MatrixXd flux_;
    Eigen::MatrixXd admittance_;
    std::vector<double> leak_;
    std::vector<double> pair_leak_;
};

}
