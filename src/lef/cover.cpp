// Rectangle cover of merged metal
#include "lef/cover.hpp"

#include <boost/polygon/polygon.hpp>

#include <algorithm>
#include <tuple>

#include "geom/error.hpp"

namespace avdyn {

namespace {

namespace gtl = boost::polygon;

using PolygonSet = gtl::polygon_90_set_data<Coord>;
using PolygonWithHoles = gtl::polygon_90_with_holes_data<Coord>;
using Rectangle = gtl::rectangle_data<Coord>;

// The exact search gives up after this many steps on one piece and keeps the best cover found by then,
// because its time grows exponentially with the piece. The cells' pins need a few hundred steps.
constexpr long kSearchSteps = 200000;

bool cornerOrder(const Box& a, const Box& b) {
    return std::tie(a.x0, a.y0, a.x1, a.y1) < std::tie(b.x0, b.y0, b.x1, b.y1);
}

Box toBox(const Rectangle& r) { return {gtl::xl(r), gtl::yl(r), gtl::xh(r), gtl::yh(r)}; }

// One connected piece of metal, cut into cells by the lines through its edges
class Grid {
public:
    explicit Grid(const PolygonWithHoles& polygon) {
        PolygonSet set;
        set.insert(polygon);
        set.get_rectangles(slabs_);
        for (const Rectangle& slab : slabs_) {
            xs_.push_back(gtl::xl(slab));
            xs_.push_back(gtl::xh(slab));
            ys_.push_back(gtl::yl(slab));
            ys_.push_back(gtl::yh(slab));
        }
        for (std::vector<Coord>* lines : {&xs_, &ys_}) {
            std::sort(lines->begin(), lines->end());
            lines->erase(std::unique(lines->begin(), lines->end()), lines->end());
        }
        columns_ = static_cast<int>(xs_.size()) - 1;
        rows_ = static_cast<int>(ys_.size()) - 1;

        // Mark the cells under each slab
        inside_.assign(columns_ * rows_, false);
        for (const Rectangle& slab : slabs_)
            for (int i = line(xs_, gtl::xl(slab)); i < line(xs_, gtl::xh(slab)); ++i)
                for (int j = line(ys_, gtl::yl(slab)); j < line(ys_, gtl::yh(slab)); ++j) inside_[cell(i, j)] = true;

        // Sum the marked cells below and left of each line crossing
        sums_.assign((columns_ + 1) * (rows_ + 1), 0);
        for (int i = 0; i < columns_; ++i)
            for (int j = 0; j < rows_; ++j)
                sums_[corner(i + 1, j + 1)] = sums_[corner(i, j + 1)] + sums_[corner(i + 1, j)] - sums_[corner(i, j)] +
                                              (inside_[cell(i, j)] ? 1 : 0);
    }

    int columns() const { return columns_; }
    int rows() const { return rows_; }
    int cell(int i, int j) const { return i * rows_ + j; }
    bool inside(int index) const { return inside_[index]; }
    Box box(int i0, int j0, int i1, int j1) const { return {xs_[i0], ys_[j0], xs_[i1], ys_[j1]}; }

    // True when every cell of columns i0 to i1 and rows j0 to j1 (ends excluded) is metal
    bool full(int i0, int i1, int j0, int j1) const {
        int count = sums_[corner(i1, j1)] - sums_[corner(i0, j1)] - sums_[corner(i1, j0)] + sums_[corner(i0, j0)];
        return count == (i1 - i0) * (j1 - j0);
    }

private:
    static int line(const std::vector<Coord>& lines, Coord value) {
        return static_cast<int>(std::lower_bound(lines.begin(), lines.end(), value) - lines.begin());
    }
    int corner(int i, int j) const { return i * (rows_ + 1) + j; }

    std::vector<Rectangle> slabs_;
    std::vector<Coord> xs_, ys_;
    int columns_ = 0, rows_ = 0;
    std::vector<bool> inside_;
    std::vector<int> sums_;
};

struct Candidate {
    Box box;
    std::vector<int> cells;
};

// Rectangles of the piece that no side can grow, at least the minimum width in both directions
std::vector<Candidate> maximalRectangles(const Grid& grid, Coord minimumWidth) {
    std::vector<Candidate> found;
    const int columns = grid.columns(), rows = grid.rows();
    for (int i0 = 0; i0 < columns; ++i0)
        for (int j0 = 0; j0 < rows; ++j0) {
            if (!grid.inside(grid.cell(i0, j0))) continue;
            for (int i1 = i0 + 1; i1 <= columns && grid.full(i0, i1, j0, j0 + 1); ++i1)
                for (int j1 = j0 + 1; j1 <= rows && grid.full(i0, i1, j0, j1); ++j1) {
                    if (i0 > 0 && grid.full(i0 - 1, i0, j0, j1)) continue;
                    if (i1 < columns && grid.full(i1, i1 + 1, j0, j1)) continue;
                    if (j0 > 0 && grid.full(i0, i1, j0 - 1, j0)) continue;
                    if (j1 < rows && grid.full(i0, i1, j1, j1 + 1)) continue;
                    Candidate candidate{grid.box(i0, j0, i1, j1), {}};
                    if (candidate.box.width() < minimumWidth || candidate.box.height() < minimumWidth) continue;
                    for (int i = i0; i < i1; ++i)
                        for (int j = j0; j < j1; ++j) candidate.cells.push_back(grid.cell(i, j));
                    found.push_back(std::move(candidate));
                }
        }

    // Try large rectangles first, then by corner
    std::sort(found.begin(), found.end(), [](const Candidate& a, const Candidate& b) {
        Coord areaA = a.box.width() * a.box.height(), areaB = b.box.width() * b.box.height();
        if (areaA != areaB) return areaA > areaB;
        return cornerOrder(a.box, b.box);
    });
    return found;
}

// Smallest set of candidates that covers every metal cell, by branch and bound
class Search {
public:
    Search(const Grid& grid, const std::vector<Candidate>& candidates) : candidates_(candidates) {
        coverers_.resize(grid.columns() * grid.rows());
        for (std::size_t c = 0; c < candidates.size(); ++c) {
            for (int cell : candidates[c].cells) coverers_[cell].push_back(static_cast<int>(c));
            largest_ = std::max(largest_, candidates[c].cells.size());
        }
        for (int cell = 0; cell < static_cast<int>(coverers_.size()); ++cell)
            if (grid.inside(cell)) metal_.push_back(cell);
        hits_.assign(coverers_.size(), 0);
        open_ = metal_.size();
    }

    std::vector<int> run() {
        // Start from the greedy cover as the bound
        while (open_ > 0) {
            int pick = -1;
            std::size_t gain = 0;
            for (std::size_t c = 0; c < candidates_.size(); ++c) {
                std::size_t count = 0;
                for (int cell : candidates_[c].cells) count += hits_[cell] == 0 ? 1 : 0;
                if (count > gain) {
                    gain = count;
                    pick = static_cast<int>(c);
                }
            }
            choose(pick);
        }
        best_ = chosen_;
        while (!chosen_.empty()) drop();

        steps_ = kSearchSteps;
        branch();
        return best_;
    }

private:
    void choose(int c) {
        chosen_.push_back(c);
        for (int cell : candidates_[c].cells)
            if (hits_[cell]++ == 0) --open_;
    }

    void drop() {
        for (int cell : candidates_[chosen_.back()].cells)
            if (--hits_[cell] == 0) ++open_;
        chosen_.pop_back();
    }

    void branch() {
        if (steps_-- <= 0) return;
        if (open_ == 0) {
            best_ = chosen_;
            return;
        }
        if (chosen_.size() + (open_ + largest_ - 1) / largest_ >= best_.size()) return;

        // Branch on the open cell that the fewest candidates cover
        int pick = -1;
        for (int cell : metal_)
            if (hits_[cell] == 0 && (pick < 0 || coverers_[cell].size() < coverers_[pick].size())) pick = cell;
        for (int c : coverers_[pick]) {
            choose(c);
            branch();
            drop();
        }
    }

    const std::vector<Candidate>& candidates_;
    std::vector<std::vector<int>> coverers_;
    std::vector<int> metal_, hits_, chosen_, best_;
    std::size_t open_ = 0, largest_ = 1;
    long steps_ = 0;
};

// Fail naming the first part of the piece that lies in no wide enough rectangle
void checkWidth(const Grid& grid, const std::vector<Candidate>& candidates, Coord minimumWidth, const std::string& owner) {
    std::vector<bool> reached(grid.columns() * grid.rows(), false);
    for (const Candidate& candidate : candidates)
        for (int cell : candidate.cells) reached[cell] = true;

    PolygonSet narrow;
    for (int i = 0; i < grid.columns(); ++i)
        for (int j = 0; j < grid.rows(); ++j)
            if (grid.inside(grid.cell(i, j)) && !reached[grid.cell(i, j)]) {
                Box box = grid.box(i, j, i + 1, j + 1);
                narrow.insert(Rectangle(box.x0, box.y0, box.x1, box.y1));
            }
    if (narrow.empty()) return;

    std::vector<PolygonWithHoles> parts;
    narrow.get(parts);
    std::vector<Box> places;
    for (const PolygonWithHoles& part : parts) {
        Rectangle extent;
        gtl::extents(extent, part);
        places.push_back(toBox(extent));
    }
    const Box place = *std::min_element(places.begin(), places.end(), cornerOrder);
    throw Error(owner + " is narrower than the " + formatMicrons(minimumWidth) + " um minimum width within " +
                formatMicrons(place.x0) + " " + formatMicrons(place.y0) + " " + formatMicrons(place.x1) + " " +
                formatMicrons(place.y1));
}

}  // namespace

std::vector<Box> coverRectangles(const std::vector<Box>& boxes, Coord minimumWidth, const std::string& owner) {
    // Merge the boxes and take each connected piece alone
    PolygonSet merged;
    for (const Box& box : boxes) merged.insert(Rectangle(box.x0, box.y0, box.x1, box.y1));
    std::vector<PolygonWithHoles> pieces;
    merged.get(pieces);

    // Cover each piece with its fewest maximal rectangles
    std::vector<Box> result;
    for (const PolygonWithHoles& piece : pieces) {
        const Grid grid(piece);
        const std::vector<Candidate> candidates = maximalRectangles(grid, minimumWidth);
        checkWidth(grid, candidates, minimumWidth, owner);
        for (int c : Search(grid, candidates).run()) result.push_back(candidates[c].box);
    }

    std::sort(result.begin(), result.end(), cornerOrder);
    return result;
}

}  // namespace avdyn
