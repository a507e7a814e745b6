// Metal1 and Metal2 router: A* over grids of columns and tracks
#include "route/route.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>
#include <numeric>
#include <random>
#include <optional>
#include <set>
#include <sstream>

#include <boost/graph/astar_search.hpp>
#include <boost/graph/compressed_sparse_row_graph.hpp>
#include <boost/polygon/polygon.hpp>

#include "geom/error.hpp"
#include "geom/geometry.hpp"

namespace avdyn {

namespace {

namespace gtl = boost::polygon;
using PolygonSet = gtl::polygon_90_set_data<Coord>;
using PolygonWithHoles = gtl::polygon_90_with_holes_data<Coord>;
using Rectangle = gtl::rectangle_data<Coord>;
using namespace gtl::operators;

// Each window's graph is built once from an edge list and only searched, so a CSR graph serves
struct Link {
    Coord weight;
};
using Graph = boost::compressed_sparse_row_graph<boost::directedS, boost::no_property, Link>;
using Vertex = boost::graph_traits<Graph>::vertex_descriptor;

// Edges of a graph before it is built, each entered in both directions
struct EdgeList {
    std::vector<std::pair<std::size_t, std::size_t>> ends;
    std::vector<Link> links;
    void add(std::size_t a, std::size_t b, Coord weight) {
        ends.emplace_back(a, b);
        ends.emplace_back(b, a);
        links.push_back({weight});
        links.push_back({weight});
    }
};

struct FoundGoal {
    Vertex vertex;
};

struct SearchExhausted {};

// Nets of more pieces than this report every so many joins
constexpr std::size_t kReportPieces = 16;

// Manufacturing grid of the kit, nm
constexpr Coord kGrid = 5;

class GoalVisitor : public boost::default_astar_visitor {
public:
    GoalVisitor(const std::vector<char>* goals, long* budget) : goals_(goals), budget_(budget) {}
    void examine_vertex(Vertex v, const Graph&) const {
        if ((*goals_)[v]) throw FoundGoal{v};
        if (--*budget_ < 0) throw SearchExhausted{};
    }

private:
    const std::vector<char>* goals_;
    long* budget_;
};

// A grid of wire centres over a window of the cell
struct Grid {
    std::vector<Coord> xs, ys;
    std::size_t nodes() const { return xs.size() * ys.size(); }
    Coord x(std::size_t node) const { return xs[node % xs.size()]; }
    Coord y(std::size_t node) const { return ys[node / xs.size()]; }
};

// The Metal1 grid and, when Metal2 is routed, a coarser Metal2 grid whose nodes all lie on Metal1 nodes.
// Vertices are numbered Metal1 horizontal plane, Metal1 vertical plane, Metal2 the same, then the start.
struct Grids {
    Grid metal1, metal2;
    std::vector<std::size_t> below;  // Metal1 node under each Metal2 node
    std::size_t upperBase() const { return 2 * metal1.nodes(); }
    std::size_t start() const { return 2 * metal1.nodes() + 2 * metal2.nodes(); }
};

// A vertex as its layer, plane and node
struct Place {
    bool upper = false;
    bool vertical = false;
    std::size_t node = 0;
};

Place decode(const Grids& grids, Vertex v) {
    const std::size_t lower = grids.metal1.nodes(), upper = grids.metal2.nodes();
    if (v < 2 * lower) return {false, v >= lower, v % lower};
    v -= 2 * lower;
    return {true, v >= upper, v % upper};
}

// Vias that any path must still pass, as a cost added to the distance: a Metal2 vertex needs one via back
// down unless the goal has Metal2, and a Metal1 vertex on the source side of a barrier needs one more to get up
struct ViaBound {
    Coord upper = 0, lower = 0;
    Coord wallLow = 0, wallHigh = 0;
    bool barrier = false, sourceBelow = false;
};

class BoxHeuristic : public boost::astar_heuristic<Graph, Coord> {
public:
    BoxHeuristic(const Grids* grids, Box target, ViaBound bound) : grids_(grids), target_(target), bound_(bound) {}
    Coord operator()(Vertex v) const {
        if (v >= grids_->start()) return 0;
        const Place place = decode(*grids_, v);
        const Grid& grid = place.upper ? grids_->metal2 : grids_->metal1;
        Coord x = grid.x(place.node), y = grid.y(place.node);
        Coord dx = x < target_.x0 ? target_.x0 - x : (x > target_.x1 ? x - target_.x1 : 0);
        Coord dy = y < target_.y0 ? target_.y0 - y : (y > target_.y1 ? y - target_.y1 : 0);
        if (place.upper) return dx + dy + bound_.upper;
        bool sourceSide = bound_.barrier && (bound_.sourceBelow ? y < bound_.wallLow : y > bound_.wallHigh);
        return dx + dy + (sourceSide ? bound_.lower : 0);
    }

private:
    const Grids* grids_;
    Box target_;
    ViaBound bound_;
};

// A wire square lies wholly inside a box, so a joint there is never narrower than the wire
bool contains(const Box& outer, const Box& inner) {
    return inner.x0 >= outer.x0 && inner.x1 <= outer.x1 && inner.y0 >= outer.y0 && inner.y1 <= outer.y1;
}

bool touches(const Box& a, const Box& b) { return a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1; }

bool overlaps(const Box& a, const Box& b) { return a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1; }

// A box of a net's routing metal or vias
struct Part {
    Layer layer;
    Box box;
};

// Metal of one layer is joined where it touches, and a via joins the metal that it overlaps
bool joined(const Part& a, const Part& b) {
    if (a.layer == b.layer) return touches(a.box, b.box);
    if ((a.layer == Layer::Via1) == (b.layer == Layer::Via1)) return false;
    return overlaps(a.box, b.box);
}

// A Metal1 line across the whole cell, as the rails are
bool rail(const Part& part, Coord width) { return part.layer == Layer::Metal1 && part.box.x0 <= 0 && part.box.x1 >= width; }

// Group a net's shapes into connected pieces. Rails of one net count as joined, because the cells beside
// them and the supply grid of the block join them, so two VSS rails are never routed to each other.
std::vector<std::vector<Part>> pieces(const std::vector<Part>& shapes, Coord width) {
    std::vector<std::size_t> parent(shapes.size());
    std::iota(parent.begin(), parent.end(), 0);
    std::function<std::size_t(std::size_t)> find = [&](std::size_t i) { return parent[i] == i ? i : parent[i] = find(parent[i]); };
    for (std::size_t i = 0; i < shapes.size(); ++i)
        for (std::size_t j = i + 1; j < shapes.size(); ++j)
            if (joined(shapes[i], shapes[j]) || (rail(shapes[i], width) && rail(shapes[j], width))) parent[find(i)] = find(j);
    std::map<std::size_t, std::vector<Part>> groups;
    for (std::size_t i = 0; i < shapes.size(); ++i) groups[find(i)].push_back(shapes[i]);
    std::vector<std::vector<Part>> out;
    for (auto& [root, group] : groups) out.push_back(group);
    return out;
}

Box bounds(const std::vector<Box>& boxes) {
    Box b = boxes.front();
    for (const auto& other : boxes) {
        b.x0 = std::min(b.x0, other.x0); b.y0 = std::min(b.y0, other.y0);
        b.x1 = std::max(b.x1, other.x1); b.y1 = std::max(b.y1, other.y1);
    }
    return b;
}

std::vector<Box> boxesOf(const std::vector<Part>& shapes, std::optional<Layer> layer = std::nullopt) {
    std::vector<Box> boxes;
    for (const auto& shape : shapes)
        if (!layer || shape.layer == *layer) boxes.push_back(shape.box);
    return boxes;
}

Box grow(const Box& b, Coord by) { return Box{b.x0 - by, b.y0 - by, b.x1 + by, b.y1 + by}; }

std::string where(const Box& b) {
    return "(" + formatMicrons((b.x0 + b.x1) / 2) + ", " + formatMicrons((b.y0 + b.y1) / 2) + ")";
}

struct Obstacle {
    Box box;
    Coord spacing;
};

// Shapes that a new wire must keep its spacing from, by layer
struct Blocks {
    std::vector<Obstacle> metal1, via1, metal2;
};

class Router {
public:
    Router(Expansion& expansion, const RuleTable& rules, const TrackGrid& tracks, const RouteOptions& options)
        : expansion_(expansion), layout_(expansion.layout), rules_(rules), tracks_(tracks), options_(options) {
        // Refuse a missing grid here, because the crossing search steps by the pitches
        if (tracks.pitchX <= 0 || tracks.pitchY <= 0) throw Error(layout_.name + ": the routing track pitches are not set");
        wire_ = rules.nm("M1_a");
        edgeKeepOut_ = (rules.nm("M1_b") + 1) / 2;
        reach1_ = rules.nm("M1_e") + wire_;
        cell_ = Box{0, 0, layout_.width, layout_.height};
        if (options.metal2) readMetal2Rules();
    }

    RouteResult run() {
        // Keep the drawn metal apart from what the router adds
        std::vector<Shape> fixed = layout_.shapes;
        std::vector<std::string> nets = netOrder();
        std::vector<std::string> recent;
        const int attempts = options_.metal2 ? options_.metal2Attempts : options_.attempts;
        fixedCount_ = fixed.size();
        for (int attempt = 0; attempt < attempts; ++attempt) {
            layout_.shapes = fixed;
            routed_.clear();
            for (auto room = chosen_.begin(); room != chosen_.end();)
                room = repaired_.count(room->first) ? std::next(room) : chosen_.erase(room);
            RouteResult result;
            std::string failed;
            for (const auto& net : nets) {
                if (!routeNet(net, result)) { failed = net; break; }
                result.order.push_back(net);
                routed_.insert(net);
                report("net " + net + " routed (" + std::to_string(result.order.size()) + " of " +
                       std::to_string(nets.size()) + ")");
            }
            if (failed.empty()) failed = freeLandings(result);
            if (failed.empty()) {
                fillNotches(Layer::Metal1);
                if (options_.metal2) fillNotches(Layer::Metal2);
                return result;
            }
            report("net " + failed + " failed, attempt " + std::to_string(attempt + 1) + " of " +
                   std::to_string(attempts) + ": " + reason_);
            nets.erase(std::find(nets.begin(), nets.end(), failed));
            nets.insert(nets.begin(), failed);

            // Break a cycle of nets that keep failing one another by reordering the rest from a fixed seed
            if (std::find(recent.begin(), recent.end(), failed) != recent.end()) {
                std::mt19937 generator(static_cast<std::uint32_t>(attempt + 1));
                for (std::size_t i = nets.size() - 1; i > 1; --i) std::swap(nets[i], nets[1 + generator() % i]);
                recent.clear();
            }
            recent.push_back(failed);
            lastFailed_ = failed;
            lastReason_ = reason_;
        }
        layout_.shapes = fixed;
        throw Error(layout_.name + ": net " + lastFailed_ + " cannot be routed on " +
                    (options_.metal2 ? "Metal1 and Metal2" : "Metal1") + " after " + std::to_string(attempts) +
                    " attempts: " + lastReason_);
    }

private:
    void report(const std::string& line) const {
        if (options_.progress) options_.progress(line);
    }

    // Read every rule of Via1 and Metal2 before routing, so that a missing one fails at once
    void readMetal2Rules() {
        if (options_.metal2Step <= 0) throw Error(layout_.name + ": the Metal2 grid step is not set");
        wire2_ = rules_.nm("Mn_a");
        edgeKeepOut2_ = (rules_.nm("Mn_b") + 1) / 2;
        via_ = Via1Rules::read(rules_);

        leastArea1_ = std::llround(rules_.um("M1_d") * 1e6);
        leastArea2_ = std::llround(rules_.um("Mn_d") * 1e6);
        for (const char* name : {"Mn_b", "Mn_e", "Mn_e_w", "Mn_e_cr"})
            rules_.nm(name);

        const Coord landing = via_.cut / 2 + std::max(via_.lowerEnd, via_.upperEnd);
        reach1_ = std::max(reach1_, rules_.nm("M1_e") + landing);
        reach2_ = std::max({rules_.nm("Mn_e"), via_.cutSpacing}) + std::max(landing, wire2_);
    }

    Coord widthOf(Layer layer) const { return layer == Layer::Metal2 ? wire2_ : wire_; }

    // Fill every gap between two boxes of one net on one layer that is narrower than the spacing rule,
    // where the boxes face each other along an axis over at least a wire width. The router keeps its
    // spacing only from other nets, and a narrower filler would break the width rule.
    void fillNotches(Layer layer) {
        const Coord width = widthOf(layer);
        for (int round = 0; round < 4; ++round) {
            std::vector<Shape> added;
            const std::size_t count = layout_.shapes.size();
            for (std::size_t i = 0; i < count; ++i) {
                const Shape& a = layout_.shapes[i];
                if (a.layer != layer || a.net.empty()) continue;
                for (std::size_t j = i + 1; j < count; ++j) {
                    const Shape& b = layout_.shapes[j];
                    if (b.layer != layer || b.net != a.net) continue;
                    double gap = boxDistance(a.box, b.box);
                    Coord need = std::max(requiredSpacing(a.box, layer, rules_), requiredSpacing(b.box, layer, rules_));
                    if (gap <= 0 || gap >= static_cast<double>(need)) continue;
                    Box filler = between(a.box, b.box);
                    bool overlapX = a.box.x0 < b.box.x1 && b.box.x0 < a.box.x1;
                    bool overlapY = a.box.y0 < b.box.y1 && b.box.y0 < a.box.y1;
                    bool above = overlapX && (a.box.y1 < b.box.y0 || b.box.y1 < a.box.y0);
                    bool beside = overlapY && (a.box.x1 < b.box.x0 || b.box.x1 < a.box.x0);
                    Coord run = above ? filler.width() : filler.height();
                    if (!(above || beside) || run < width || covered(filler, a.net, layer)) continue;
                    const Blocks blocks = obstacles(a.net, filler);
                    bool free = layer == Layer::Metal2 ? clear2(filler, blocks.metal2) : clear(filler, blocks.metal1);
                    if (free) added.push_back(Shape{layer, filler, a.net});
                }
            }
            if (added.empty()) return;
            layout_.shapes.insert(layout_.shapes.end(), added.begin(), added.end());
        }
    }

    bool covered(const Box& region, const std::string& net, Layer layer) const {
        for (const auto& shape : layout_.shapes)
            if (shape.layer == layer && shape.net == net && contains(shape.box, region)) return true;
        return false;
    }

    // Wire centres every step inside the window, on every track and at the centre of every shape. Metal2
    // takes its own coarser step, the tracks and the centres of the net's own shapes, and each of its
    // places is added to the Metal1 grid, so that a via can stand on every Metal2 node.
    Grids gridFor(const Box& window, const std::string& net, bool withMetal2) const {
        std::set<Coord> xs, ys;
        Coord xLow = std::max(window.x0, edgeKeepOut_ + wire_ / 2);
        Coord xHigh = std::min(window.x1, layout_.width - edgeKeepOut_ - wire_ / 2);
        Coord yLow = std::max<Coord>(window.y0, 0), yHigh = std::min(window.y1, layout_.height);
        for (Coord x = xLow - xLow % options_.step; x <= xHigh; x += options_.step)
            if (x >= xLow) xs.insert(x);
        xs.insert(xHigh);
        for (Coord y = yLow - yLow % options_.step; y <= yHigh; y += options_.step)
            if (y >= yLow) ys.insert(y);
        for (const auto& shape : layout_.shapes)
            if (shape.layer == Layer::Metal1) {
                Coord cx = (shape.box.x0 + shape.box.x1) / 2, cy = (shape.box.y0 + shape.box.y1) / 2;
                if (cx >= xLow && cx <= xHigh) xs.insert(cx);
                if (cy >= yLow && cy <= yHigh) ys.insert(cy);
            }
        for (Coord x = (xLow + tracks_.pitchX - 1) / tracks_.pitchX * tracks_.pitchX; x <= xHigh; x += tracks_.pitchX) xs.insert(x);
        for (Coord y = (yLow + tracks_.pitchY - 1) / tracks_.pitchY * tracks_.pitchY; y <= yHigh; y += tracks_.pitchY) ys.insert(y);

        Grids grids;
        if (withMetal2) {
            std::set<Coord> xs2, ys2;
            const Coord inset = edgeKeepOut2_ + wire2_ / 2;
            Coord xLow2 = std::max(window.x0, inset), xHigh2 = std::min(window.x1, layout_.width - inset);
            Coord yLow2 = std::max(window.y0, inset), yHigh2 = std::min(window.y1, layout_.height - inset);
            auto every = [](std::set<Coord>& values, Coord low, Coord high, Coord step) {
                for (Coord v = (low + step - 1) / step * step; v <= high; v += step) values.insert(v);
            };
            every(xs2, xLow2, xHigh2, options_.metal2Step);
            every(ys2, yLow2, yHigh2, options_.metal2Step);
            every(xs2, xLow2, xHigh2, tracks_.pitchX);
            every(ys2, yLow2, yHigh2, tracks_.pitchY);

            // Snap each centre down to the manufacturing grid, so that a via placed there stays on it
            for (const auto& shape : layout_.shapes)
                if (shape.net == net && (shape.layer == Layer::Metal1 || shape.layer == Layer::Metal2)) {
                    Coord cx = (shape.box.x0 + shape.box.x1) / 2, cy = (shape.box.y0 + shape.box.y1) / 2;
                    cx -= cx % kGrid;
                    cy -= cy % kGrid;
                    if (cx >= xLow2 && cx <= xHigh2) xs2.insert(cx);
                    if (cy >= yLow2 && cy <= yHigh2) ys2.insert(cy);
                }
            xs.insert(xs2.begin(), xs2.end());
            ys.insert(ys2.begin(), ys2.end());
            grids.metal2.xs.assign(xs2.begin(), xs2.end());
            grids.metal2.ys.assign(ys2.begin(), ys2.end());
        }
        grids.metal1.xs.assign(xs.begin(), xs.end());
        grids.metal1.ys.assign(ys.begin(), ys.end());

        // Find the Metal1 node under each Metal2 node
        const Grid& lower = grids.metal1;
        auto index = [](const std::vector<Coord>& values, Coord value) {
            return static_cast<std::size_t>(std::lower_bound(values.begin(), values.end(), value) - values.begin());
        };
        grids.below.resize(grids.metal2.nodes());
        for (std::size_t node = 0; node < grids.metal2.nodes(); ++node)
            grids.below[node] = index(lower.ys, grids.metal2.y(node)) * lower.xs.size() + index(lower.xs, grids.metal2.x(node));
        return grids;
    }

    std::vector<Part> netParts(const std::string& net) const {
        std::vector<Part> parts;
        for (const auto& shape : layout_.shapes)
            if (shape.net == net && (shape.layer == Layer::Metal1 || shape.layer == Layer::Via1 || shape.layer == Layer::Metal2))
                parts.push_back({shape.layer, shape.box});
        return parts;
    }

    // Route short nets first, by the half perimeter of their pieces, or long ones first where Metal2 is used
    std::vector<std::string> netOrder() const {
        std::map<std::string, Coord> length;
        for (const auto& shape : layout_.shapes)
            if (shape.layer == Layer::Metal1 && !shape.net.empty()) length[shape.net] = 0;
        for (auto& [net, value] : length) {
            Box b = bounds(boxesOf(netParts(net), Layer::Metal1));
            value = b.width() + b.height();
        }
        std::vector<std::string> nets;
        for (auto& [net, value] : length) nets.push_back(net);
        // With Metal2, the long nets that cross the cell go first, while the Metal2 is still free
        const bool longFirst = options_.metal2;
        std::stable_sort(nets.begin(), nets.end(), [&](const std::string& a, const std::string& b) {
            return longFirst ? length[a] > length[b] : length[a] < length[b];
        });
        return nets;
    }

    // Shapes of other nets that can reach into the window, and every via there
    Blocks obstacles(const std::string& net, const Box& window) const {
        Blocks out;
        const Box reach = grow(window, reach1_);
        for (const auto& shape : layout_.shapes)
            if (shape.layer == Layer::Metal1 && shape.net != net && touches(shape.box, reach))
                out.metal1.push_back({shape.box, requiredSpacing(shape.box, Layer::Metal1, rules_)});
        if (!options_.metal2) return out;
        const Box reach2 = grow(window, reach2_);
        for (const auto& shape : layout_.shapes) {
            if (!touches(shape.box, reach2)) continue;
            if (shape.layer == Layer::Via1) out.via1.push_back({shape.box, via_.cutSpacing});
            if (shape.layer == Layer::Metal2 && shape.net != net)
                out.metal2.push_back({shape.box, requiredSpacing(shape.box, Layer::Metal2, rules_)});
        }

        // Keep Metal2 off the poly contacts of nets still to be routed. Pads in a full pad row can often be
        // reached only through a via, and Metal2 of an earlier net above them would shut them in.
        for (const auto& pad : expansion_.pads) {
            if (pad.net == net || routed_.count(pad.net) || !touches(pad.box, reach2)) continue;
            const Coord x = (pad.box.x0 + pad.box.x1) / 2, y = (pad.box.y0 + pad.box.y1) / 2;
            const Box along = upperLanding(x, y, false), across = upperLanding(x, y, true);
            const Box reserved{std::min(along.x0, across.x0), std::min(along.y0, across.y0), std::max(along.x1, across.x1),
                               std::max(along.y1, across.y1)};
            out.metal2.push_back({reserved, rules_.nm("Mn_b")});
        }

        // Keep the Via1 landing and the way out that each other single-pad pin was given
        for (const auto& [owner, room] : chosen_) {
            if (owner == net || !touches(grow(room.landing, room.wayOut.width() + room.wayOut.height()), reach2)) continue;
            out.metal2.push_back({room.landing, rules_.nm("Mn_b")});
            out.metal2.push_back({room.wayOut, rules_.nm("Mn_b")});
            out.via1.push_back({room.cut, via_.cutSpacing});
        }

        // Keep a via's room at the inner end of every other unrouted net's node strap as well
        for (const auto& spot : expansion_.viaSpots) {
            if (spot.net == net || routed_.count(spot.net) || !touches(spot.box, reach2)) continue;
            const Coord x = (spot.box.x0 + spot.box.x1) / 2, end = spot.box.y0;
            const Box landing = upperLanding(x, end, true);
            const Coord reach = landing.height() / 2;
            out.metal2.push_back({Box{landing.x0, end - reach, landing.x1, end + reach}, rules_.nm("Mn_b")});
        }
        return out;
    }

    // Obstacles that can come within their spacing of anything between the heights low and high
    static std::vector<Obstacle> band(const std::vector<Obstacle>& blocks, Coord low, Coord high) {
        std::vector<Obstacle> out;
        for (const auto& block : blocks)
            if (block.box.y0 - high < block.spacing && low - block.box.y1 < block.spacing) out.push_back(block);
        return out;
    }

    static bool spaced(const Box& wire, const std::vector<Obstacle>& blocks) {
        for (const auto& block : blocks) {
            Coord dx = std::max<Coord>({0, block.box.x0 - wire.x1, wire.x0 - block.box.x1});
            Coord dy = std::max<Coord>({0, block.box.y0 - wire.y1, wire.y0 - block.box.y1});
            if (dx * dx + dy * dy < block.spacing * block.spacing) return false;
        }
        return true;
    }

    bool clear(const Box& wire, const std::vector<Obstacle>& blocks) const {
        if (wire.x0 < edgeKeepOut_ || wire.x1 > layout_.width - edgeKeepOut_) return false;
        return spaced(wire, blocks);
    }

    // Metal2 keeps half of Mn_b from every edge of the cell, so that it never meets a neighbour's in any flip
    bool clear2(const Box& wire, const std::vector<Obstacle>& blocks) const {
        if (wire.x0 < edgeKeepOut2_ || wire.x1 > layout_.width - edgeKeepOut2_) return false;
        if (wire.y0 < edgeKeepOut2_ || wire.y1 > layout_.height - edgeKeepOut2_) return false;
        return spaced(wire, blocks);
    }

    Box square(Coord x, Coord y) const { return Box{x - wire_ / 2, y - wire_ / 2, x + wire_ / 2, y + wire_ / 2}; }
    Box square2(Coord x, Coord y) const { return Box{x - wire2_ / 2, y - wire2_ / 2, x + wire2_ / 2, y + wire2_ / 2}; }

    Box cutAt(Coord x, Coord y) const { return via_.cutAt(x, y); }
    Box lowerLanding(Coord x, Coord y, bool vertical) const { return via_.lowerLanding(x, y, vertical); }
    Box upperLanding(Coord x, Coord y, bool vertical) const { return via_.upperLanding(x, y, vertical); }

    // Build the routing graph of one net: on each metal a horizontal and a vertical plane joined by bends,
    // and vias between the metals where the cut and both landings are clear. Each row is checked only
    // against the obstacles near it.
    EdgeList graph(const Grids& grids, const Blocks& blocks, std::vector<char>& usable, std::vector<char>& usable2) const {
        const Grid& grid = grids.metal1;
        const std::size_t columns = grid.xs.size(), rows = grid.ys.size(), nodes = grid.nodes();
        const Coord reach = std::max({wire_ / 2, via_.cut / 2 + via_.lowerEnd, via_.cut / 2 + via_.lowerSide});
        EdgeList g;
        usable.assign(nodes, 0);
        std::vector<std::vector<Obstacle>> near(rows);
        for (std::size_t row = 0; row < rows; ++row) {
            const Coord y = grid.ys[row], next = row + 1 < rows ? grid.ys[row + 1] : y;
            near[row] = band(blocks.metal1, y - reach, next + reach);
            for (std::size_t column = 0; column < columns; ++column)
                usable[row * columns + column] = clear(square(grid.xs[column], y), near[row]);
        }
        for (std::size_t node = 0; node < nodes; ++node) {
            if (!usable[node]) continue;
            std::size_t column = node % columns, row = node / columns;
            Coord x = grid.xs[column], y = grid.ys[row];
            g.add(node, nodes + node, options_.bendCost);
            if (column + 1 < columns && usable[node + 1]) {
                Box swept{x - wire_ / 2, y - wire_ / 2, grid.xs[column + 1] + wire_ / 2, y + wire_ / 2};
                if (clear(swept, near[row])) g.add(node, node + 1, grid.xs[column + 1] - x);
            }
            if (row + 1 < rows && usable[node + columns]) {
                Box swept{x - wire_ / 2, y - wire_ / 2, x + wire_ / 2, grid.ys[row + 1] + wire_ / 2};
                if (clear(swept, near[row])) g.add(nodes + node, nodes + node + columns, grid.ys[row + 1] - y);
            }
        }

        // Metal2 planes
        const Grid& upper = grids.metal2;
        const std::size_t columns2 = upper.xs.size(), rows2 = upper.ys.size(), nodes2 = upper.nodes(), base = grids.upperBase();
        usable2.assign(nodes2, 0);
        if (nodes2 == 0) return g;
        const Coord reach2 = std::max({wire2_ / 2, via_.cut / 2 + via_.upperEnd, via_.cut / 2 + via_.upperSide});
        std::vector<std::vector<Obstacle>> near2(rows2), cuts(rows2), lower(rows2);
        for (std::size_t row = 0; row < rows2; ++row) {
            const Coord y = upper.ys[row], next = row + 1 < rows2 ? upper.ys[row + 1] : y;
            near2[row] = band(blocks.metal2, y - reach2, next + reach2);
            cuts[row] = band(blocks.via1, y - via_.cut / 2, y + via_.cut / 2);
            lower[row] = band(blocks.metal1, y - reach, y + reach);
            for (std::size_t column = 0; column < columns2; ++column)
                usable2[row * columns2 + column] = clear2(square2(upper.xs[column], y), near2[row]);
        }
        for (std::size_t node = 0; node < nodes2; ++node) {
            if (!usable2[node]) continue;
            std::size_t column = node % columns2, row = node / columns2;
            Coord x = upper.xs[column], y = upper.ys[row];
            g.add(base + node, base + nodes2 + node, options_.bendCost);
            if (column + 1 < columns2 && usable2[node + 1]) {
                Box swept{x - wire2_ / 2, y - wire2_ / 2, upper.xs[column + 1] + wire2_ / 2, y + wire2_ / 2};
                if (clear2(swept, near2[row]))
                    g.add(base + node, base + node + 1, options_.metal2Weight * (upper.xs[column + 1] - x));
            }
            if (row + 1 < rows2 && usable2[node + columns2]) {
                Box swept{x - wire2_ / 2, y - wire2_ / 2, x + wire2_ / 2, upper.ys[row + 1] + wire2_ / 2};
                if (clear2(swept, near2[row]))
                    g.add(base + nodes2 + node, base + nodes2 + node + columns2, options_.metal2Weight * (upper.ys[row + 1] - y));
            }
        }

        // Vias, each landing laid along the plane that it joins
        for (std::size_t node = 0; node < nodes2; ++node) {
            const std::size_t under = grids.below[node], row = node / columns2;
            if (!usable2[node] || !usable[under]) continue;
            Coord x = upper.x(node), y = upper.y(node);
            if (!spaced(cutAt(x, y), cuts[row])) continue;
            const Box cut = cutAt(x, y);
            if (std::any_of(avoidCuts_.begin(), avoidCuts_.end(),
                            [&](const Box& avoid) { return boxDistance(cut, avoid) < static_cast<double>(via_.cutSpacing); }))
                continue;
            bool lowerClear[2], upperClear[2];
            for (int vertical = 0; vertical < 2; ++vertical) {
                lowerClear[vertical] = clear(lowerLanding(x, y, vertical), lower[row]);
                upperClear[vertical] = clear2(upperLanding(x, y, vertical), near2[row]);
            }
            for (int p = 0; p < 2; ++p)
                for (int q = 0; q < 2; ++q)
                    if (lowerClear[p] && upperClear[q]) g.add(p * nodes + under, base + q * nodes2 + node, options_.viaCost);
        }
        return g;
    }

    enum class Outcome { Found, NoPath, Exhausted, Rejected };

    // Call back with every grid node whose wire square of the given width lies wholly inside the box
    template <typename Visit>
    void nodesInside(const Grid& grid, const Box& b, Coord width, Visit visit) const {
        auto first = [](const std::vector<Coord>& values, Coord low) {
            return static_cast<std::size_t>(std::lower_bound(values.begin(), values.end(), low) - values.begin());
        };
        for (std::size_t row = first(grid.ys, b.y0 + width / 2); row < grid.ys.size() && grid.ys[row] <= b.y1 - width / 2; ++row)
            for (std::size_t column = first(grid.xs, b.x0 + width / 2);
                 column < grid.xs.size() && grid.xs[column] <= b.x1 - width / 2; ++column)
                visit(row * grid.xs.size() + column);
    }

    // Lay the straight segments of one run of the path on one layer
    void layRun(const Grid& grid, const std::vector<Place>& path, std::size_t first, std::size_t end, Layer layer,
                const std::string& net) {
        const Coord width = widthOf(layer);
        std::size_t segmentStart = first;
        for (std::size_t i = first + 1; i <= end; ++i) {
            bool turn = i == end;
            if (!turn && i >= segmentStart + 2) {
                std::size_t a = path[segmentStart].node, b = path[segmentStart + 1].node, c = path[i].node;
                bool horizontal = grid.y(a) == grid.y(b);
                turn = horizontal ? grid.y(c) != grid.y(a) : grid.x(c) != grid.x(a);
            }
            if (turn) {
                std::size_t a = path[segmentStart].node, b = path[i - 1].node;
                Coord x0 = std::min(grid.x(a), grid.x(b)), x1 = std::max(grid.x(a), grid.x(b));
                Coord y0 = std::min(grid.y(a), grid.y(b)), y1 = std::max(grid.y(a), grid.y(b));
                layout_.shapes.push_back(Shape{layer, Box{x0 - width / 2, y0 - width / 2, x1 + width / 2, y1 + width / 2}, net});
                segmentStart = i - 1;
            }
        }
    }

    // Lengthen the Metal1 under a new via whose piece falls short of M1_d, with a strip of wire width from the
    // via's centre that keeps its spacing from other nets. A via on a one-contact node strap needs it, because
    // the strap and the landing together hold about 0.07 um2.
    void growSmallLandings(const std::string& net, std::size_t before) {
        const Coord step = 10, longest = 1000;
        for (std::size_t i = before; i < layout_.shapes.size(); ++i) {
            if (layout_.shapes[i].layer != Layer::Via1) continue;
            const Box cut = layout_.shapes[i].box;
            if (pieceArea(net, cut) >= leastArea1_) continue;
            const Coord x = (cut.x0 + cut.x1) / 2, y = (cut.y0 + cut.y1) / 2, half = wire_ / 2;
            const std::vector<Obstacle> others = obstacles(net, grow(cut, longest + reach1_)).metal1;
            std::optional<Box> best;
            for (Coord length = step; length <= longest && !best; length += step) {
                for (const Box& strip : {Box{x - half, y - half, x + half, y + length}, Box{x - half, y - length, x + half, y + half},
                                         Box{x - half, y - half, x + length, y + half}, Box{x - length, y - half, x + half, y + half}}) {
                    if (!clear(strip, others) || strip.y0 < 0 || strip.y1 > layout_.height) continue;
                    layout_.shapes.push_back(Shape{Layer::Metal1, strip, net});
                    const bool enough = pieceArea(net, cut) >= leastArea1_;
                    layout_.shapes.pop_back();
                    if (enough) {
                        best = strip;
                        break;
                    }
                }
            }
            if (best) layout_.shapes.push_back(Shape{Layer::Metal1, *best, net});
        }
    }

    // Area of the net's piece of Metal1 that holds the cut
    Coord pieceArea(const std::string& net, const Box& cut) const {
        PolygonSet metal;
        for (const Box& b : boxesOf(netParts(net), Layer::Metal1)) metal.insert(Rectangle(b.x0, b.y0, b.x1, b.y1));
        std::vector<PolygonWithHoles> parts;
        metal.get(parts);
        for (const PolygonWithHoles& part : parts) {
            PolygonSet region, under;
            region.insert(part);
            under.insert(Rectangle(cut.x0, cut.y0, cut.x1, cut.y1));
            under &= region;
            if (gtl::area(under) > 0) return static_cast<Coord>(gtl::area(region));
        }
        return 0;
    }

    // A flaw of the new metal that the graph cannot see: vias of one path too close together, or a piece
    // of Metal2, or of Metal1 under a via, smaller than its least area
    std::string flaw(const std::string& net, std::size_t before) const {
        std::vector<Box> cuts;
        for (std::size_t i = before; i < layout_.shapes.size(); ++i)
            if (layout_.shapes[i].layer == Layer::Via1) cuts.push_back(layout_.shapes[i].box);
        for (std::size_t i = 0; i < cuts.size(); ++i)
            for (std::size_t j = i + 1; j < cuts.size(); ++j)
                if (boxDistance(cuts[i], cuts[j]) < static_cast<double>(via_.cutSpacing)) {
                    closeCuts_ = {cuts[i], cuts[j]};
                    return "two of its vias at " + where(cuts[i]) + " and " + where(cuts[j]) + " would stand closer than V1_b (" +
                           formatMicrons(via_.cutSpacing) + " um)";
                }

        std::vector<Box> netCuts = boxesOf(netParts(net), Layer::Via1);
        auto small = [&](Layer layer, Coord least, const char* rule, bool underVia) -> std::string {
            PolygonSet metal;
            for (const Box& b : boxesOf(netParts(net), layer)) metal.insert(Rectangle(b.x0, b.y0, b.x1, b.y1));
            std::vector<PolygonWithHoles> parts;
            metal.get(parts);
            for (const PolygonWithHoles& part : parts) {
                PolygonSet region;
                region.insert(part);
                bool holdsVia = false;
                for (const Box& c : netCuts) {
                    PolygonSet cut;
                    cut.insert(Rectangle(c.x0, c.y0, c.x1, c.y1));
                    cut &= region;
                    holdsVia = holdsVia || gtl::area(cut) > 0;
                }
                if (underVia && !holdsVia) continue;
                if (static_cast<Coord>(gtl::area(region)) >= least) continue;
                Rectangle extent;
                gtl::extents(extent, part);
                std::ostringstream text;
                text << "its " << layerName(layer) << " at "
                     << where(Box{gtl::xl(extent), gtl::yl(extent), gtl::xh(extent), gtl::yh(extent)})
                     << " would be smaller than " << rule << " (" << rules_.um(rule) << " um2)";
                return text.str();
            }
            return "";
        };
        std::string problem = small(Layer::Metal2, leastArea2_, "Mn_d", false);
        if (problem.empty()) problem = small(Layer::Metal1, leastArea1_, "M1_d", true);
        return problem;
    }

    // Search from the source shapes to the goal shapes, or to any track crossing if there are none
    Outcome search(const Box& window, const std::vector<Part>& sourceParts, const std::vector<Part>& goalParts,
                   const Box& goalBox, const std::string& net, bool withMetal2, const std::optional<Shape>& wall) {
        const Grids grids = gridFor(window, net, withMetal2);
        const Grid& grid = grids.metal1;
        const Grid& upper = grids.metal2;
        const std::size_t nodes = grid.nodes(), nodes2 = upper.nodes(), base = grids.upperBase();
        std::vector<char> usable, usable2;
        EdgeList edges = graph(grids, obstacles(net, window), usable, usable2);
        const Vertex start = grids.start();
        std::vector<char> goals(start + 1, 0), sources(nodes, 0), sources2(nodes2, 0);
        auto markGoal = [&](std::size_t node) {
            if (usable[node]) goals[node] = goals[nodes + node] = 1;
        };
        auto markGoal2 = [&](std::size_t node) {
            if (usable2[node]) goals[base + node] = goals[base + nodes2 + node] = 1;
        };
        if (goalParts.empty()) {
            for (std::size_t node = 0; node < nodes; ++node)
                if (grid.x(node) % tracks_.pitchX == 0 && grid.y(node) % tracks_.pitchY == 0) markGoal(node);
        }
        for (const auto& part : goalParts) {
            if (!touches(part.box, window)) continue;
            if (part.layer == Layer::Metal1) nodesInside(grid, part.box, wire_, markGoal);
            if (part.layer == Layer::Metal2 && nodes2) nodesInside(upper, part.box, wire2_, markGoal2);
        }
        for (const auto& part : sourceParts) {
            if (!touches(part.box, window)) continue;
            if (part.layer == Layer::Metal1)
                nodesInside(grid, part.box, wire_, [&](std::size_t node) { sources[node] = usable[node]; });
            if (part.layer == Layer::Metal2 && nodes2)
                nodesInside(upper, part.box, wire2_, [&](std::size_t node) { sources2[node] = usable2[node]; });
        }
        bool anySource = false;
        for (std::size_t node = 0; node < nodes; ++node)
            if (sources[node]) {
                edges.add(start, node, 0);
                edges.add(start, nodes + node, 0);
                anySource = true;
            }
        for (std::size_t node = 0; node < nodes2; ++node)
            if (sources2[node]) {
                edges.add(start, base + node, 0);
                edges.add(start, base + nodes2 + node, 0);
                anySource = true;
            }
        if (!anySource) return Outcome::NoPath;

        ViaBound bound;
        if (withMetal2) {
            auto onMetal2 = [](const Part& part) { return part.layer == Layer::Metal2; };
            bool goalUpper = std::any_of(goalParts.begin(), goalParts.end(), onMetal2);
            bound.upper = goalUpper ? 0 : options_.viaCost;
            if (wall) {
                const std::vector<Box> low = boxesOf(sourceParts, Layer::Metal1);
                bound.barrier = true;
                bound.lower = bound.upper + options_.viaCost;
                bound.wallLow = wall->box.y0;
                bound.wallHigh = wall->box.y1;
                bound.sourceBelow = std::all_of(low.begin(), low.end(), [&](const Box& b) { return b.y1 < wall->box.y0; });
            }
        }

        const Graph g(boost::edges_are_unsorted_multi_pass, edges.ends.begin(), edges.ends.end(), edges.links.begin(),
                      start + 1);
        std::vector<Vertex> predecessor(boost::num_vertices(g));
        std::vector<Coord> distance(boost::num_vertices(g));
        long budget = options_.expansions;
        Vertex reached = start;
        try {
            boost::astar_search(g, start, BoxHeuristic(&grids, goalBox, bound),
                                boost::weight_map(boost::get(&Link::weight, g))
                                    .predecessor_map(&predecessor[0])
                                    .distance_map(&distance[0])
                                    .visitor(GoalVisitor(&goals, &budget)));
            return Outcome::NoPath;
        } catch (const FoundGoal& found) {
            reached = found.vertex;
        } catch (const SearchExhausted&) {
            return Outcome::Exhausted;
        }

        // Walk back from the goal, one place for each node, and note each via where the path changes metal
        std::vector<Place> path;
        std::vector<std::pair<Place, Place>> vias;
        for (Vertex v = reached; v != start; v = predecessor[v]) {
            const Place here = decode(grids, v);
            if (path.empty() || path.back().upper != here.upper || path.back().node != here.node) path.push_back(here);
            if (predecessor[v] == v) return Outcome::NoPath;
            if (predecessor[v] == start) continue;
            const Place next = decode(grids, predecessor[v]);
            if (next.upper != here.upper) vias.push_back(here.upper ? std::pair{next, here} : std::pair{here, next});
        }

        // Turn each run on one metal into wire segments, then place the vias
        const std::size_t before = layout_.shapes.size();
        std::size_t runStart = 0;
        for (std::size_t i = 1; i <= path.size(); ++i)
            if (i == path.size() || path[i].upper != path[runStart].upper) {
                const bool onMetal2 = path[runStart].upper;
                layRun(onMetal2 ? upper : grid, path, runStart, i, onMetal2 ? Layer::Metal2 : Layer::Metal1, net);
                runStart = i;
            }
        for (const auto& [lower, higher] : vias) {
            Coord x = upper.x(higher.node), y = upper.y(higher.node);
            layout_.shapes.push_back(Shape{Layer::Metal1, lowerLanding(x, y, lower.vertical), net});
            layout_.shapes.push_back(Shape{Layer::Via1, cutAt(x, y), net});
            layout_.shapes.push_back(Shape{Layer::Metal2, upperLanding(x, y, higher.vertical), net});
        }
        if (!withMetal2) return Outcome::Found;
        if (growLandings_) growSmallLandings(net, before);
        closeCuts_.clear();
        rejection_ = flaw(net, before);
        if (rejection_.empty()) return Outcome::Found;
        layout_.shapes.resize(before);
        return Outcome::Rejected;
    }

    // Another net's Metal1 that runs across the whole routable width between the two pieces, so that only
    // Via1 and Metal2 can join them
    std::optional<Shape> barrier(const std::string& net, const std::vector<Part>& from, const std::vector<Part>& to) const {
        const std::vector<Box> low = boxesOf(from, Layer::Metal1), high = boxesOf(to, Layer::Metal1);
        if (low.empty() || high.empty()) return std::nullopt;
        auto below = [](const std::vector<Box>& boxes, const Box& wall) {
            return std::all_of(boxes.begin(), boxes.end(), [&](const Box& b) { return b.y1 < wall.y0; });
        };
        auto above = [](const std::vector<Box>& boxes, const Box& wall) {
            return std::all_of(boxes.begin(), boxes.end(), [&](const Box& b) { return b.y0 > wall.y1; });
        };
        for (const auto& shape : layout_.shapes) {
            if (shape.layer != Layer::Metal1 || shape.net == net) continue;
            const Box& wall = shape.box;
            if (wall.x0 > edgeKeepOut_ || wall.x1 < layout_.width - edgeKeepOut_) continue;
            if ((below(low, wall) && above(high, wall)) || (above(low, wall) && below(high, wall))) return shape;
        }
        return std::nullopt;
    }

    // Search a window around the pieces, then a wider one, then the whole cell
    bool searchWidening(const Box& around, const std::vector<Part>& sourceParts, const std::vector<Part>& goalParts,
                        const Box& goalBox, const std::string& net, const std::string& what, bool withMetal2,
                        const std::optional<Shape>& wall = std::nullopt) {
        bool exhausted = false;
        std::string rejected;
        auto windows = [&] {
            avoidCuts_.clear();
            for (Coord margin : {options_.margin, 4 * options_.margin, 16 * options_.margin}) {
                Box window = grow(around, margin);
                Outcome outcome = search(window, sourceParts, goalParts, goalBox, net, withMetal2, wall);

                // Search again without vias near a pair that stood too close, a fixed number of times
                for (int retry = 0; retry < options_.viaRetries && outcome == Outcome::Rejected && !closeCuts_.empty();
                     ++retry) {
                    avoidCuts_.insert(avoidCuts_.end(), closeCuts_.begin(), closeCuts_.end());
                    outcome = search(window, sourceParts, goalParts, goalBox, net, withMetal2, wall);
                }
                if (outcome == Outcome::Found) return true;
                exhausted |= outcome == Outcome::Exhausted;
                if (outcome == Outcome::Rejected) rejected = rejection_;
                if (window.x0 <= cell_.x0 && window.y0 <= cell_.y0 && window.x1 >= cell_.x1 && window.y1 >= cell_.y1) break;
            }
            return false;
        };
        if (windows()) return true;

        // Only where a path was refused for the Metal1 under a via, search again with the landings lengthened
        if (withMetal2 && options_.growLandings && rejected.find("than M1_d") != std::string::npos) {
            growLandings_ = true;
            exhausted = false;
            rejected.clear();
            const bool found = windows();
            growLandings_ = false;
            if (found) return true;
        }
        const std::string spacing = "M1_b (" + formatMicrons(rules_.nm("M1_b")) + " um) and M1_e (" +
                                    formatMicrons(rules_.nm("M1_e")) + " um)";
        std::string keep = " while keeping " + spacing + " from the other nets' Metal1";
        if (withMetal2)
            keep += ", Mn_b (" + formatMicrons(rules_.nm("Mn_b")) + " um) and Mn_e (" + formatMicrons(rules_.nm("Mn_e")) +
                    " um) from their Metal2 and V1_b (" + formatMicrons(via_.cutSpacing) + " um) between vias";
        if (exhausted) reason_ = what + ": the search gave up after " + std::to_string(options_.expansions) + " expansions";
        else if (!rejected.empty()) reason_ = what + ": " + rejected;
        else reason_ = what + keep;
        return false;
    }

    // Join on Metal1 where it can, else with Via1 and Metal2 if the option allows
    bool join(const Box& around, const std::vector<Part>& sourceParts, const std::vector<Part>& goalParts,
              const Box& goalBox, const std::string& net, const std::string& what) {
        if (const auto wall = barrier(net, sourceParts, goalParts)) {
            if (options_.metal2) return searchWidening(around, sourceParts, goalParts, goalBox, net, what, true, wall);
            const std::string owner = wall->net.empty() ? "unnamed Metal1" : "the Metal1 of net " + wall->net;
            reason_ = what + ": " + owner + " runs across the whole cell between them and can only be crossed on Metal2, "
                      "which is routed in double-height cells only";
            return false;
        }
        if (searchWidening(around, sourceParts, goalParts, goalBox, net, what, false)) return true;
        return options_.metal2 && searchWidening(around, sourceParts, goalParts, goalBox, net, what, true);
    }

    bool routeNet(const std::string& net, RouteResult& result) {
        // Join the two nearest pieces until the net is whole, searching around their closest boxes
        const std::size_t total = pieces(netParts(net), layout_.width).size();
        while (true) {
            auto groups = pieces(netParts(net), layout_.width);
            if (groups.size() <= 1) break;
            std::size_t from = 0, to = 1;
            Box fromBox = groups[0].front().box, toBox = groups[1].front().box;
            double closest = std::numeric_limits<double>::max();
            std::vector<Box> frames;
            for (const auto& group : groups) frames.push_back(bounds(boxesOf(group)));
            for (std::size_t i = 0; i < groups.size(); ++i)
                for (std::size_t j = i + 1; j < groups.size(); ++j) {
                    if (boxDistance(frames[i], frames[j]) >= closest) continue;
                    for (const auto& a : groups[i])
                        for (const auto& b : groups[j]) {
                            double d = boxDistance(a.box, b.box);
                            if (d < closest) { closest = d; from = i; to = j; fromBox = a.box; toBox = b.box; }
                        }
                }
            const Box core = between(fromBox, toBox);
            std::vector<Part> goalParts;
            for (const auto& part : groups[to])
                if (touches(part.box, grow(core, 16 * options_.margin))) goalParts.push_back(part);
            std::string what = "no path joins its metal at " + where(fromBox) + " to its metal at " + where(toBox);
            if (!join(core, groups[from], goalParts, toBox, net, what)) return false;
            std::size_t joined = total - groups.size() + 1;
            if (total > kReportPieces && joined % kReportPieces == 0)
                report("net " + net + ": " + std::to_string(joined) + " of " + std::to_string(total - 1) + " joins");
        }

        // Bring a signal pin onto a track crossing
        if (std::find(expansion_.accessNets.begin(), expansion_.accessNets.end(), net) == expansion_.accessNets.end())
            return true;
        std::vector<Box> boxes = boxesOf(netParts(net), Layer::Metal1);
        Box crossing;
        if (crossingInside(net, boxes, crossing)) {
            result.access.emplace_back(net, crossing);
            return true;
        }
        const Box metal = bounds(boxes);
        std::string what = "pin " + net + " reaches no crossing of the " + formatMicrons(tracks_.pitchX) + " and " +
                           formatMicrons(tracks_.pitchY) + " um routing tracks";
        if (!join(metal, netParts(net), {}, cell_, net, what)) return false;
        if (!crossingInside(net, boxesOf(netParts(net), Layer::Metal1), crossing)) {
            reason_ = what;
            return false;
        }
        result.access.emplace_back(net, crossing);
        return true;
    }

    // Find a track crossing whose wire square lies wholly inside one of the boxes, one with room for a via first
    bool crossingInside(const std::string& net, const std::vector<Box>& boxes, Box& found) const {
        for (bool needRoom : {true, false})
            for (Coord x = 0; x <= layout_.width; x += tracks_.pitchX)
                for (Coord y = 0; y <= layout_.height; y += tracks_.pitchY)
                    for (const auto& b : boxes)
                        if (contains(b, square(x, y)) && (!needRoom || freeLanding(net, x, y))) {
                            found = square(x, y);
                            return true;
                        }
        return false;
    }

    // A Via1 at the crossing whose Metal2 landing, lying along the wire first, and a way out of three Metal2
    // widths keep their spacing from other nets' Metal2, vias and given rooms. Without Metal2 every crossing is free.
    struct Room {
        Box landing, wayOut, cut;
    };

    std::vector<Room> roomsAt(Coord x, Coord y) const {
        std::vector<Room> rooms;
        for (bool vertical : {false, true})
            for (Heading heading : kHeadings) rooms.push_back(Room{upperLanding(x, y, vertical), via_.wayOut(x, y, heading), cutAt(x, y)});
        return rooms;
    }

    std::optional<Room> roomAt(const std::string& net, Coord x, Coord y) const {
        if (!options_.metal2) return Room{square(x, y), square(x, y), cutAt(x, y)};
        const Box cut = cutAt(x, y);
        const Blocks blocks = obstacles(net, grow(cut, 4 * wire2_));
        for (const auto& shape : layout_.shapes)
            if (shape.layer == Layer::Via1 && shape.net != net && boxDistance(cut, shape.box) < static_cast<double>(via_.cutSpacing))
                return std::nullopt;
        for (const auto& [owner, room] : chosen_)
            if (owner != net && boxDistance(cut, room.cut) < static_cast<double>(via_.cutSpacing)) return std::nullopt;
        for (const Room& room : roomsAt(x, y))
            if (clear2(room.landing, blocks.metal2) && spaced(room.wayOut, blocks.metal2)) return room;
        return std::nullopt;
    }

    bool freeLanding(const std::string& net, Coord x, Coord y) const { return roomAt(net, x, y).has_value(); }

    // Nets routed in this attempt whose metal comes within its spacing of the room, or nothing if a drawn shape
    // or another pin's room does
    std::optional<std::set<std::string>> blockersOf(const std::string& net, const Room& room) const {
        std::set<std::string> nets;
        for (std::size_t i = 0; i < layout_.shapes.size(); ++i) {
            const Shape& shape = layout_.shapes[i];
            if (shape.net == net) continue;
            bool close = false;
            if (shape.layer == Layer::Metal2)
                close = !spaced(room.landing, {{shape.box, requiredSpacing(shape.box, Layer::Metal2, rules_)}}) ||
                        !spaced(room.wayOut, {{shape.box, requiredSpacing(shape.box, Layer::Metal2, rules_)}});
            if (shape.layer == Layer::Via1) close = boxDistance(room.cut, shape.box) < static_cast<double>(via_.cutSpacing);
            if (!close) continue;
            if (i < fixedCount_) return std::nullopt;
            nets.insert(shape.net);
        }
        if (!clear2(room.landing, {})) return std::nullopt;
        for (const auto& [owner, other] : chosen_)
            if (owner != net && (!spaced(room.landing, {{other.landing, rules_.nm("Mn_b")}, {other.wayOut, rules_.nm("Mn_b")}}) ||
                                 !spaced(room.wayOut, {{other.landing, rules_.nm("Mn_b")}, {other.wayOut, rules_.nm("Mn_b")}}) ||
                                 boxDistance(room.cut, other.cut) < static_cast<double>(via_.cutSpacing)))
                return std::nullopt;
        return nets;
    }

    // Give every pin that is a single poly contact a Via1 landing with a way out at its crossing. Such a pin has
    // no other place for a via. Where routed nets box it in, the room that the fewest of them block is kept from
    // then on, in this and every later rip-up round, and those nets are routed again around it. A pin with more
    // metal is left to the LEF writer's check, because keeping a room for every pin took the Metal2 that
    // avd_dcoseg8 needs to route. Returns the net that could not be routed again, if any.
    std::string freeLandings(RouteResult& result) {
        if (!options_.metal2) return "";
        for (const std::string& net : expansion_.accessNets) {
            const auto pads = std::count_if(expansion_.pads.begin(), expansion_.pads.end(), [&](const Shape& pad) { return pad.net == net; });
            if (pads != 1 || chosen_.count(net)) continue;
            std::optional<Box> reached;
            for (const auto& [pin, box] : result.access)
                if (pin == net) reached = box;
            if (!reached) continue;
            const Box crossing = *reached;
            const Coord x = (crossing.x0 + crossing.x1) / 2, y = (crossing.y0 + crossing.y1) / 2;
            if (const auto free = roomAt(net, x, y)) {
                chosen_[net] = *free;
                continue;
            }

            // Take the room that the fewest routed nets block
            std::optional<Room> best;
            std::set<std::string> ripped;
            for (const Room& room : roomsAt(x, y)) {
                const auto blockers = blockersOf(net, room);
                if (blockers && (!best || blockers->size() < ripped.size())) {
                    best = room;
                    ripped = *blockers;
                }
            }
            if (!best) {
                reason_ = "pin " + net + " has no room for a via and a way out at " + where(crossing) + " that drawn shapes leave free";
                return net;
            }
            chosen_[net] = *best;
            repaired_.insert(net);
            std::string names;
            for (const std::string& other : ripped) names += " " + other;
            report("pin " + net + " boxed in at " + where(crossing) + ", routing" + names + " again around its via");

            // Take up the blocking nets' wires and route them again
            for (const std::string& other : ripped) {
                std::vector<Shape> kept(layout_.shapes.begin(), layout_.shapes.begin() + static_cast<std::ptrdiff_t>(fixedCount_));
                for (std::size_t i = fixedCount_; i < layout_.shapes.size(); ++i)
                    if (layout_.shapes[i].net != other) kept.push_back(layout_.shapes[i]);
                layout_.shapes = kept;
                routed_.erase(other);
                result.order.erase(std::remove(result.order.begin(), result.order.end(), other), result.order.end());
                result.access.erase(std::remove_if(result.access.begin(), result.access.end(),
                                                   [&](const auto& entry) { return entry.first == other; }),
                                    result.access.end());
            }
            for (const std::string& other : ripped) {
                if (!routeNet(other, result)) return other;
                result.order.push_back(other);
                routed_.insert(other);
            }
        }
        return "";
    }

    Expansion& expansion_;
    CellLayout& layout_;
    const RuleTable& rules_;
    TrackGrid tracks_;
    RouteOptions options_;
    Coord wire_ = 0, edgeKeepOut_ = 0, reach1_ = 0;
    Coord wire2_ = 0, edgeKeepOut2_ = 0, reach2_ = 0;
    Via1Rules via_;
    Coord leastArea1_ = 0, leastArea2_ = 0;
    Box cell_;
    std::string lastFailed_, lastReason_, reason_, rejection_;
    std::set<std::string> routed_;  // nets of the current attempt that are whole
    std::map<std::string, Room> chosen_;  // Via1 landing and way out given to each single-pad pin
    std::set<std::string> repaired_;  // pins whose room was won by routing other nets again
    std::size_t fixedCount_ = 0;  // shapes of the expansion, which come before every routed shape
    bool growLandings_ = false;            // lengthen the Metal1 under new vias to M1_d in this search
    mutable std::vector<Box> closeCuts_;   // the pair of vias that the last rejected path set too close
    std::vector<Box> avoidCuts_;   // vias of rejected paths, which the searches of one join keep V1_b from
};

}  // namespace

RouteResult route(Expansion& expansion, const RuleTable& rules, const TrackGrid& tracks, const RouteOptions& options) {
    // Route without lengthened landings first, so that a cell that routes without them keeps its shapes
    RouteOptions plain = options;
    plain.growLandings = false;
    try {
        Router router(expansion, rules, tracks, plain);
        return router.run();
    } catch (const Error& e) {
        if (!options.metal2 || !options.growLandings) throw;
        if (options.progress) options.progress(std::string("routing again with landings lengthened to M1_d, after ") + e.what());
    }
    Router again(expansion, rules, tracks, options);
    return again.run();
}

void finishPins(CellLayout& layout, const RouteResult& routed) {
    for (auto& pin : layout.pins) {
        pin.shapes.clear();
        for (const auto& shape : layout.shapes)
            if (shape.layer == Layer::Metal1 && shape.net == pin.name) pin.shapes.push_back(shape.box);
        if (pin.use != PinUse::Signal) {
            // Power pins are the rails alone, as in the kit's cells, and each rail takes a label
            std::vector<Box> rails;
            for (const auto& b : pin.shapes)
                if (b.x0 == 0 && b.x1 == layout.width) rails.push_back(b);
            pin.shapes = rails;
            if (rails.empty()) throw Error(layout.name + ": pin " + pin.name + " has no rail");
            pin.labelX = layout.width / 2;
            pin.labelY = (rails.front().y0 + rails.front().y1) / 2;
            pin.moreLabels.clear();
            for (std::size_t i = 1; i < rails.size(); ++i)
                pin.moreLabels.emplace_back(layout.width / 2, (rails[i].y0 + rails[i].y1) / 2);
            continue;
        }
        bool labelled = false;
        for (const auto& [net, box] : routed.access)
            if (net == pin.name) {
                pin.labelX = (box.x0 + box.x1) / 2;
                pin.labelY = (box.y0 + box.y1) / 2;
                labelled = true;
            }
        if (!labelled) throw Error(layout.name + ": pin " + pin.name + " reaches no track crossing");
    }
}

}  // namespace avdyn
