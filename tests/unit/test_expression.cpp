// Expression parser tests
#include <map>
#include <string>

#include "check.hpp"
#include "geom/error.hpp"
#include "logic/expression.hpp"

using avdyn::Expression;

namespace {

bool eval(const std::string& text, bool a, bool b, bool clk) {
    return Expression::parse(text).evaluate({{"A", a}, {"B", b}, {"CLK", clk}});
}

}  // namespace

TEST_CASE("the central cells' functions match their truth tables") {
    for (int code = 0; code < 8; ++code) {
        bool a = code & 1, b = code & 2, clk = code & 4;
        EXPECT(eval("!((A|B)&CLK)", a, b, clk) == !((a || b) && clk));
        EXPECT(eval("!((A&B)|CLK)", a, b, clk) == !((a && b) || clk));
        EXPECT(eval("CLK|!(A|B)", a, b, clk) == (clk || !(a || b)));
    }
}

TEST_CASE("& binds tighter than ^, and ^ tighter than |") {
    EXPECT(eval("A|B&CLK", true, false, false));
    EXPECT(!eval("A|B&CLK", false, true, false));
    EXPECT(eval("A^B|CLK", true, true, true));
    EXPECT(!eval("A^B|CLK", true, true, false));
    EXPECT(!eval("A^B&CLK", true, true, true));
    EXPECT(eval("!A&B", false, true, false));
    EXPECT(!eval("!(A&B)", true, true, false));
}

TEST_CASE("constants and names are read") {
    EXPECT(Expression::parse("1").evaluate({}));
    EXPECT(!Expression::parse("0 & A").evaluate({{"A", true}}));
    auto e = Expression::parse(" A_1 | B2 ");
    EXPECT(e.names().size() == 2 && e.names().count("A_1") && e.names().count("B2"));
}

TEST_CASE("a garbled expression fails and says where") {
    EXPECT_ERROR(Expression::parse("A&"), "an operand is missing at character 3");
    EXPECT_ERROR(Expression::parse("(A|B"), "')' is missing at character 5");
    EXPECT_ERROR(Expression::parse("A B"), "unexpected 'B' at character 3");
    EXPECT_ERROR(Expression::parse("A+B"), "unexpected '+' at character 2");
    EXPECT_ERROR(Expression::parse(""), "an operand is missing at character 1");
    EXPECT_ERROR(Expression::parse("A)"), "unexpected ')' at character 2");
}

TEST_CASE("a name without a value fails") {
    EXPECT_ERROR(Expression::parse("A|B").evaluate({{"A", false}}), "no value for B");
}

TEST_MAIN("expression")
