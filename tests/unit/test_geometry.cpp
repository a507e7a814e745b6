// Box geometry tests
#include <string>

#include "check.hpp"
#include "geom/geometry.hpp"

using namespace avdyn;

namespace {

bool same(const Box& a, const Box& b) { return a.x0 == b.x0 && a.y0 == b.y0 && a.x1 == b.x1 && a.y1 == b.y1; }

}  // namespace

TEST_CASE("box distance is Euclidean and symmetric") {
    Box a{0, 0, 100, 100};
    EXPECT_NEAR(boxDistance(a, {290, 0, 400, 100}), 190.0, 1e-9);
    EXPECT_NEAR(boxDistance({290, 0, 400, 100}, a), 190.0, 1e-9);
    EXPECT_NEAR(boxDistance(a, {0, 330, 100, 400}), 230.0, 1e-9);
    EXPECT_NEAR(boxDistance(a, {400, 500, 500, 600}), 500.0, 1e-9);
    EXPECT_NEAR(boxDistance({400, 500, 500, 600}, a), 500.0, 1e-9);
    EXPECT_NEAR(boxDistance(a, {100, 0, 200, 100}), 0.0, 1e-9);
    EXPECT_NEAR(boxDistance(a, {50, 50, 60, 60}), 0.0, 1e-9);
}

TEST_CASE("the region between two boxes takes their overlap and their gap") {
    Box a{0, 0, 100, 100};

    // Check a gap in x beside an overlap in y, in both orders
    EXPECT(same(between(a, {290, 40, 400, 300}), {100, 40, 290, 100}));
    EXPECT(same(between({290, 40, 400, 300}, a), {100, 40, 290, 100}));

    // Check a gap in y beside an overlap in x, in both orders
    EXPECT(same(between(a, {20, -330, 60, -200}), {20, -200, 60, 0}));
    EXPECT(same(between({20, -330, 60, -200}, a), {20, -200, 60, 0}));

    // Check a diagonal gap, which spans the corners that face each other
    EXPECT(same(between(a, {400, 500, 500, 600}), {100, 100, 400, 500}));
    EXPECT(same(between({400, 500, 500, 600}, a), {100, 100, 400, 500}));

    // Check boxes that touch or overlap, which leave an empty or inner region
    EXPECT(same(between(a, {100, 0, 200, 100}), {100, 0, 100, 100}));
    EXPECT(same(between(a, {50, 50, 60, 60}), {50, 50, 60, 60}));
    EXPECT(between(a, {100, 0, 200, 100}).empty());
}

TEST_MAIN("geometry")
