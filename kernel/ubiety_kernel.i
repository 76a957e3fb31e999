%module ubiety_kernel

%{
#include "substrate.h"
#include "integrals.h"
#include "panels.h"
#include "images.h"
#include "series.h"

// an image set of one path through the stack, for tests: thicknesses of every
// layer but the last, the chip bottom at depth
ubiety::ImageSet path_set(const std::vector<double>& thicknesses, const std::vector<double>& resistivities,
                          const std::string& path, double depth, double lateral) {
    if (path == "surface")
        return ubiety::build_images(thicknesses, resistivities, lateral);
    if (path == "transfer")
        return ubiety::build_images(thicknesses, resistivities, lateral, ubiety::Path::transfer, depth);
    if (path == "bottom")
        return ubiety::build_images(thicknesses, resistivities, lateral, ubiety::Path::bottom, depth);
    if (path == "upward")
        return ubiety::build_upward_images(thicknesses, resistivities, lateral, depth);
    throw std::runtime_error("unknown path " + path + ", expected surface, transfer, bottom or upward");
}
%}

%include <std_string.i>

%exception {
    try {
        $action
    } catch (const std::exception& error) {
        Tcl_SetObjResult(interp, Tcl_NewStringObj(error.what(), -1));
        SWIG_fail;
    }
}

// Tcl lists of numbers in, Tcl lists of doubles out
%typemap(in) const std::vector<double>& (std::vector<double> values) {
    int length;
    Tcl_Obj** items;
    if (Tcl_ListObjGetElements(interp, $input, &length, &items) != TCL_OK)
        SWIG_fail;
    for (int i = 0; i < length; ++i) {
        double value;
        if (Tcl_GetDoubleFromObj(interp, items[i], &value) != TCL_OK)
            SWIG_fail;
        values.push_back(value);
    }
    $1 = &values;
}

%typemap(in) const std::vector<int>& (std::vector<int> values) {
    int length;
    Tcl_Obj** items;
    if (Tcl_ListObjGetElements(interp, $input, &length, &items) != TCL_OK)
        SWIG_fail;
    for (int i = 0; i < length; ++i) {
        int value;
        if (Tcl_GetIntFromObj(interp, items[i], &value) != TCL_OK)
            SWIG_fail;
        values.push_back(value);
    }
    $1 = &values;
}

%typemap(out) std::vector<int> {
    Tcl_Obj* list = Tcl_NewListObj(0, nullptr);
    for (int value : $1)
        Tcl_ListObjAppendElement(nullptr, list, Tcl_NewIntObj(value));
    Tcl_SetObjResult(interp, list);
}

%typemap(out) std::vector<double> {
    Tcl_Obj* list = Tcl_NewListObj(0, nullptr);
    for (double value : $1)
        Tcl_ListObjAppendElement(nullptr, list, Tcl_NewDoubleObj(value));
    Tcl_SetObjResult(interp, list);
}

%typemap(out) Tcl_Obj* {
    Tcl_SetObjResult(interp, $1);
}

namespace ubiety {

class Substrate {
public:
    Substrate();
    void set_stack(const std::vector<double>& thicknesses, const std::vector<double>& resistivities,
                   const std::string& bottom);
    void set_discretisation(int panels_across, double grading, double largest_fraction);
    void set_bottom_discretisation(double under_fraction, double reach = 3.0, double span_reach = 4.0,
                                   double growth = 0.5);
    void add_contact(const std::string& name, double x1, double y1, double x2, double y2);
    void set_die(double x1, double y1, double x2, double y2);
    void set_wall_rings(double tolerance, int limit, double evaluations = 4e10);
    int wall_rings() const;
    double ring_change() const;
    double ring_remainder() const;
    bool has_die() const;
    std::vector<double> die() const;
    void extract();
    void reduce(int band);
    int planned_elements();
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
    std::string bottom() const;
    double chip_thickness() const;
    std::string reference_name() const;
    std::vector<double> reference_leak() const;
    int image_count() const;
    double asymmetry() const;
    std::vector<double> admittance() const;
    double two_terminal(int from, int to) const;
    std::vector<double> two_terminals() const;
    double direct(int from, int to) const;
    double pair_leak(int from, int to) const;
    double far_reach() const;
    double short_circuit(int node) const;
    std::vector<double> images(double lateral = 0.0) const;
    std::vector<double> tail(double lateral = 0.0) const;
    double green(double rho, double lateral = 0.0, bool with_tail = true) const;
    double surface_potential(double x1, double y1, double x2, double y2, double x, double y) const;
    std::vector<double> wall_images(double x1, double y1, double x2, double y2) const;
    void write_matrices(const std::string& prefix) const;
    std::vector<double> panel_matrix() const;
    std::vector<double> flux_matrix() const;
};

double rect_integral(double x1, double y1, double x2, double y2, double x, double y, double depth);
double far_tail(const std::vector<double>& thicknesses, const std::vector<double>& resistivities, double lateral,
                double rho, bool slope);
double far_table(const std::vector<double>& thicknesses, const std::vector<double>& resistivities, double lateral,
                 double from_rho, double to_rho, double rho);
int parallel_errors(int count, int failing);
double ring_sum_remainder(const std::vector<double>& values, int pairs);
std::vector<double> approximate_inverse(const std::vector<double>& matrix, const std::vector<int>& groups, int band);
double band_residual_of(const std::vector<double>& matrix, const std::vector<double>& inverse,
                        const std::vector<int>& groups, int band);
std::vector<double> cholesky_solve(const std::vector<double>& matrix, const std::vector<double>& rhs, int columns,
                                   const std::string& method);
std::vector<double> divide_side(double length, double shortest, int panels_across, double grading,
                                double largest);
double rect_slope(double x1, double y1, double x2, double y2, double x, double y, double depth);
std::vector<double> divide_bottom(double low, double high, double thickness, double under_fraction,
                                  double reach = 3.0);
std::vector<double> bottom_frames(double x1, double y1, double x2, double y2, double near, double far,
                                  double growth, double narrowest = 0.0);
std::vector<double> clip_edges(const std::vector<double>& edges, double low, double high);

}

// contact indices come back as integers
%extend ubiety::Substrate {
    Tcl_Obj* elements() const {
        Tcl_Obj* list = Tcl_NewListObj(0, nullptr);
        for (const ubiety::Element& element : $self->element_list()) {
            Tcl_ListObjAppendElement(nullptr, list, Tcl_NewDoubleObj(element.x1));
            Tcl_ListObjAppendElement(nullptr, list, Tcl_NewDoubleObj(element.y1));
            Tcl_ListObjAppendElement(nullptr, list, Tcl_NewDoubleObj(element.x2));
            Tcl_ListObjAppendElement(nullptr, list, Tcl_NewDoubleObj(element.y2));
            Tcl_ListObjAppendElement(nullptr, list, Tcl_NewIntObj(element.contact));
        }
        return list;
    }
}

%inline %{
// {weight depth ...} followed by the tail {c r step last a0 a2 offset a1 a3}
std::vector<double> path_images(const std::vector<double>& thicknesses, const std::vector<double>& resistivities,
                                const std::string& path, double depth, double lateral) {
    ubiety::ImageSet set = path_set(thicknesses, resistivities, path, depth, lateral);
    std::vector<double> values;
    for (std::size_t n = 0; n < set.weights.size(); ++n) {
        values.push_back(set.weights[n]);
        values.push_back(set.depths[n]);
    }
    const ubiety::Tail& tail = set.tail;
    for (double value : {tail.c, tail.r, tail.step, double(tail.last_index), tail.a0, tail.a2, tail.offset,
                         tail.a1, tail.a3})
        values.push_back(value);
    return values;
}

// sum of w_n / sqrt(rho^2 + d_n^2) with its tail, and its depth slope, without prefactors
std::vector<double> path_green(const std::vector<double>& thicknesses, const std::vector<double>& resistivities,
                               const std::string& path, double depth, double lateral, double rho) {
    ubiety::ImageSet set = path_set(thicknesses, resistivities, path, depth, lateral);
    return {ubiety::image_sum(set, rho, true), ubiety::image_slope(set, rho)};
}

// Gaussian elimination of a square matrix given row-major, keeping its first
// keep rows and columns, row-major out
std::vector<double> eliminate_nodes(const std::vector<double>& values, int size, int keep) {
    if (size < 1 || values.size() != std::size_t(size) * std::size_t(size))
        throw std::runtime_error("eliminate_nodes: " + std::to_string(values.size()) +
                                 " values for a matrix of size " + std::to_string(size));
    if (keep < 1)
        throw std::runtime_error("eliminate_nodes: keep must be at least 1");
    Eigen::MatrixXd matrix(size, size);
    for (int i = 0; i < size; ++i)
        for (int j = 0; j < size; ++j)
            matrix(i, j) = values[std::size_t(i) * size + j];
    Eigen::MatrixXd result = ubiety::eliminate(matrix, std::size_t(keep));
    std::vector<double> flat;
    for (int i = 0; i < keep; ++i)
        for (int j = 0; j < keep; ++j)
            flat.push_back(result(i, j));
    return flat;
}

int nimages() {
    return int(ubiety::NIMAGES);
}

// the sum of two series given as {depth coefficient ...} under a depth limit and
// a term count, as {depth coefficient ...} with the depth it is exact to last;
// the series algebra has no other way out to Tcl
std::vector<double> series_sum(const std::vector<double>& a, const std::vector<double>& b, double depth,
                               int count) {
    if (a.size() % 2 || b.size() % 2)
        throw std::runtime_error("series_sum: a series is a list of depth and coefficient pairs");
    if (count < 1)
        throw std::runtime_error("series_sum: the term count must be at least 1");
    ubiety::SeriesLimits open{std::numeric_limits<double>::infinity(), std::size_t(-1)};
    ubiety::Series parts[2];
    for (int k = 0; k < 2; ++k) {
        const std::vector<double>& terms = k ? b : a;
        for (std::size_t i = 0; i < terms.size(); i += 2)
            parts[k] = ubiety::sum(parts[k], ubiety::Series::monomial(terms[i], terms[i + 1]), open);
    }
    ubiety::Series result = ubiety::sum(parts[0], parts[1], {depth, std::size_t(count)});
    std::vector<double> values;
    for (const ubiety::Term& term : result.terms()) {
        values.push_back(term.depth);
        values.push_back(term.coefficient);
    }
    values.push_back(result.exact_to());
    return values;
}
%}
