// Metal1 router: A* over a grid of columns and tracks
#include "route/route.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>
#include <numeric>
#include <set>

#include <boost/graph/astar_search.hpp>
#include <boost/graph/compressed_sparse_row_graph.hpp>

#include "geom/error.hpp"

namespace avdyn {

namespace {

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

class BoxHeuristic : public boost::astar_heuristic<Graph, Coord> {
public:
    BoxHeuristic(const Grid* grid, Box target) : grid_(grid), target_(target) {}
    Coord operator()(Vertex v) const {
        const std::size_t nodes = grid_->nodes();
        if (v >= 2 * nodes) return 0;
        std::size_t node = v % nodes;
        Coord x = grid_->x(node), y = grid_->y(node);
        Coord dx = x < target_.x0 ? target_.x0 - x : (x > target_.x1 ? x - target_.x1 : 0);
        Coord dy = y < target_.y0 ? target_.y0 - y : (y > target_.y1 ? y - target_.y1 : 0);
        return dx + dy;
    }

private:
    const Grid* grid_;
    Box target_;
};

// A wire square lies wholly inside a box, so a joint there is never narrower than the wire
bool contains(const Box& outer, const Box& inner) {
    return inner.x0 >= outer.x0 && inner.x1 <= outer.x1 && inner.y0 >= outer.y0 && inner.y1 <= outer.y1;
}

bool touches(const Box& a, const Box& b) { return a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1; }

// Group a net's boxes into connected pieces
std::vector<std::vector<Box>> pieces(const std::vector<Box>& boxes) {
    std::vector<std::size_t> parent(boxes.size());
    std::iota(parent.begin(), parent.end(), 0);
    std::function<std::size_t(std::size_t)> find = [&](std::size_t i) { return parent[i] == i ? i : parent[i] = find(parent[i]); };
    for (std::size_t i = 0; i < boxes.size(); ++i)
        for (std::size_t j = i + 1; j < boxes.size(); ++j)
            if (touches(boxes[i], boxes[j])) parent[find(i)] = find(j);
    std::map<std::size_t, std::vector<Box>> groups;
    for (std::size_t i = 0; i < boxes.size(); ++i) groups[find(i)].push_back(boxes[i]);
    std::vector<std::vector<Box>> out;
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

Box grow(const Box& b, Coord by) { return Box{b.x0 - by, b.y0 - by, b.x1 + by, b.y1 + by}; }

std::string where(const Box& b) {
    return "(" + formatMicrons((b.x0 + b.x1) / 2) + ", " + formatMicrons((b.y0 + b.y1) / 2) + ")";
}

struct Obstacle {
    Box box;
    Coord spacing;
};

class Router {
public:
    Router(Expansion& expansion, const RuleTable& rules, const TrackGrid& tracks, const RouteOptions& options)
        : expansion_(expansion), layout_(expansion.layout), rules_(rules), tracks_(tracks), options_(options) {
        // Refuse a missing grid here, because the crossing search steps by the pitches
        if (tracks.pitchX <= 0 || tracks.pitchY <= 0) throw Error(layout_.name + ": the routing track pitches are not set");
        wire_ = rules.nm("M1_a");
        edgeKeepOut_ = (rules.nm("M1_b") + 1) / 2;
        cell_ = Box{0, 0, layout_.width, layout_.height};
    }

    RouteResult run() {
        // Keep the drawn Metal1 apart from what the router adds
        std::vector<Shape> fixed = layout_.shapes;
        std::vector<std::string> nets = netOrder();
        for (int attempt = 0; attempt < options_.attempts; ++attempt) {
            layout_.shapes = fixed;
            RouteResult result;
            std::string failed;
            for (const auto& net : nets) {
                if (!routeNet(net, result)) { failed = net; break; }
                result.order.push_back(net);
                report("net " + net + " routed (" + std::to_string(result.order.size()) + " of " +
                       std::to_string(nets.size()) + ")");
            }
            if (failed.empty()) {
                fillNotches();
                return result;
            }
            report("net " + failed + " failed, attempt " + std::to_string(attempt + 1) + " of " +
                   std::to_string(options_.attempts) + ": " + reason_);
            nets.erase(std::find(nets.begin(), nets.end(), failed));
            nets.insert(nets.begin(), failed);
            lastFailed_ = failed;
            lastReason_ = reason_;
        }
        layout_.shapes = fixed;
        throw Error(layout_.name + ": net " + lastFailed_ + " cannot be routed on Metal1 after " +
                    std::to_string(options_.attempts) + " attempts: " + lastReason_);
    }

private:
    void report(const std::string& line) const {
        if (options_.progress) options_.progress(line);
    }

    // Fill every gap between two boxes of one net that is narrower than the spacing rule, where the
    // boxes face each other along an axis over at least a wire width. The router keeps its spacing
    // only from other nets, and a narrower filler would break M1_a.
    void fillNotches() {
        for (int round = 0; round < 4; ++round) {
            std::vector<Shape> added;
            const std::size_t count = layout_.shapes.size();
            for (std::size_t i = 0; i < count; ++i) {
                const Shape& a = layout_.shapes[i];
                if (a.layer != Layer::Metal1 || a.net.empty()) continue;
                for (std::size_t j = i + 1; j < count; ++j) {
                    const Shape& b = layout_.shapes[j];
                    if (b.layer != Layer::Metal1 || b.net != a.net) continue;
                    double gap = boxDistance(a.box, b.box);
                    Coord need = std::max(requiredSpacing(a.box, rules_), requiredSpacing(b.box, rules_));
                    if (gap <= 0 || gap >= static_cast<double>(need)) continue;
                    Box filler = between(a.box, b.box);
                    bool overlapX = a.box.x0 < b.box.x1 && b.box.x0 < a.box.x1;
                    bool overlapY = a.box.y0 < b.box.y1 && b.box.y0 < a.box.y1;
                    bool above = overlapX && (a.box.y1 < b.box.y0 || b.box.y1 < a.box.y0);
                    bool beside = overlapY && (a.box.x1 < b.box.x0 || b.box.x1 < a.box.x0);
                    Coord run = above ? filler.width() : filler.height();
                    if (!(above || beside) || run < wire_ || covered(filler, a.net)) continue;
                    if (clear(filler, obstacles(a.net, filler))) added.push_back(Shape{Layer::Metal1, filler, a.net});
                }
            }
            if (added.empty()) return;
            layout_.shapes.insert(layout_.shapes.end(), added.begin(), added.end());
        }
    }

    bool covered(const Box& region, const std::string& net) const {
        for (const auto& shape : layout_.shapes)
            if (shape.layer == Layer::Metal1 && shape.net == net && contains(shape.box, region)) return true;
        return false;
    }

    // Wire centres every step inside the window, on every track and at the centre of every shape
    Grid gridFor(const Box& window) const {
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
        Grid grid;
        grid.xs.assign(xs.begin(), xs.end());
        grid.ys.assign(ys.begin(), ys.end());
        return grid;
    }

    std::vector<Box> netBoxes(const std::string& net) const {
        std::vector<Box> boxes;
        for (const auto& shape : layout_.shapes)
            if (shape.layer == Layer::Metal1 && shape.net == net) boxes.push_back(shape.box);
        return boxes;
    }

    // Route short nets first, by the half perimeter of their pieces
    std::vector<std::string> netOrder() const {
        std::map<std::string, Coord> length;
        for (const auto& shape : layout_.shapes)
            if (shape.layer == Layer::Metal1 && !shape.net.empty()) length[shape.net] = 0;
        for (auto& [net, value] : length) {
            Box b = bounds(netBoxes(net));
            value = b.width() + b.height();
        }
        std::vector<std::string> nets;
        for (auto& [net, value] : length) nets.push_back(net);
        std::stable_sort(nets.begin(), nets.end(), [&](const std::string& a, const std::string& b) { return length[a] < length[b]; });
        return nets;
    }

    // Metal1 of other nets that can reach into the window
    std::vector<Obstacle> obstacles(const std::string& net, const Box& window) const {
        std::vector<Obstacle> out;
        const Box reach = grow(window, rules_.nm("M1_e") + wire_);
        for (const auto& shape : layout_.shapes)
            if (shape.layer == Layer::Metal1 && shape.net != net && touches(shape.box, reach))
                out.push_back({shape.box, requiredSpacing(shape.box, rules_)});
        return out;
    }

    bool clear(const Box& wire, const std::vector<Obstacle>& blocks) const {
        if (wire.x0 < edgeKeepOut_ || wire.x1 > layout_.width - edgeKeepOut_) return false;
        for (const auto& block : blocks) {
            Coord dx = std::max<Coord>({0, block.box.x0 - wire.x1, wire.x0 - block.box.x1});
            Coord dy = std::max<Coord>({0, block.box.y0 - wire.y1, wire.y0 - block.box.y1});
            if (dx * dx + dy * dy < block.spacing * block.spacing) return false;
        }
        return true;
    }

    Box square(Coord x, Coord y) const { return Box{x - wire_ / 2, y - wire_ / 2, x + wire_ / 2, y + wire_ / 2}; }

    // Build the routing graph of one net: two layers, horizontal and vertical moves, joined by bends
    EdgeList graph(const Grid& grid, const std::vector<Obstacle>& blocks, std::vector<char>& usable) const {
        const std::size_t columns = grid.xs.size(), nodes = grid.nodes();
        EdgeList g;
        usable.assign(nodes, 0);
        for (std::size_t node = 0; node < nodes; ++node) usable[node] = clear(square(grid.x(node), grid.y(node)), blocks);
        for (std::size_t node = 0; node < nodes; ++node) {
            if (!usable[node]) continue;
            std::size_t column = node % columns, row = node / columns;
            Coord x = grid.xs[column], y = grid.ys[row];
            g.add(node, nodes + node, options_.bendCost);
            if (column + 1 < columns && usable[node + 1]) {
                Box swept{x - wire_ / 2, y - wire_ / 2, grid.xs[column + 1] + wire_ / 2, y + wire_ / 2};
                if (clear(swept, blocks)) g.add(node, node + 1, grid.xs[column + 1] - x);
            }
            if (row + 1 < grid.ys.size() && usable[node + columns]) {
                Box swept{x - wire_ / 2, y - wire_ / 2, x + wire_ / 2, grid.ys[row + 1] + wire_ / 2};
                if (clear(swept, blocks)) g.add(nodes + node, nodes + node + columns, grid.ys[row + 1] - y);
            }
        }
        return g;
    }

    enum class Outcome { Found, NoPath, Exhausted };

    // Search from the source boxes to any goal node of one window; the path is added as wire of the net
    // Call back with every grid node whose wire square lies wholly inside the box
    template <typename Visit>
    void nodesInside(const Grid& grid, const Box& b, Visit visit) const {
        auto first = [](const std::vector<Coord>& values, Coord low) {
            return static_cast<std::size_t>(std::lower_bound(values.begin(), values.end(), low) - values.begin());
        };
        for (std::size_t row = first(grid.ys, b.y0 + wire_ / 2); row < grid.ys.size() && grid.ys[row] <= b.y1 - wire_ / 2; ++row)
            for (std::size_t column = first(grid.xs, b.x0 + wire_ / 2);
                 column < grid.xs.size() && grid.xs[column] <= b.x1 - wire_ / 2; ++column)
                visit(row * grid.xs.size() + column);
    }

    // Search from the source boxes to the goal boxes, or to any track crossing if there are none
    Outcome search(const Box& window, const std::vector<Box>& sourceBoxes, const std::vector<Box>& goalBoxes,
                   const Box& goalBox, const std::string& net) {
        const Grid grid = gridFor(window);
        const std::size_t nodes = grid.nodes(), columns = grid.xs.size();
        std::vector<char> usable;
        EdgeList edges = graph(grid, obstacles(net, window), usable);
        const Vertex start = 2 * nodes;
        std::vector<char> goals(2 * nodes + 1, 0), sources(nodes, 0);
        auto markGoal = [&](std::size_t node) {
            if (usable[node]) goals[node] = goals[nodes + node] = 1;
        };
        if (goalBoxes.empty()) {
            for (std::size_t node = 0; node < nodes; ++node)
                if (grid.x(node) % tracks_.pitchX == 0 && grid.y(node) % tracks_.pitchY == 0) markGoal(node);
        }
        for (const auto& b : goalBoxes)
            if (touches(b, window)) nodesInside(grid, b, markGoal);
        for (const auto& b : sourceBoxes)
            if (touches(b, window)) nodesInside(grid, b, [&](std::size_t node) { sources[node] = usable[node]; });
        bool anySource = false;
        for (std::size_t node = 0; node < nodes; ++node)
            if (sources[node]) {
                edges.add(start, node, 0);
                edges.add(start, nodes + node, 0);
                anySource = true;
            }
        if (!anySource) return Outcome::NoPath;

        const Graph g(boost::edges_are_unsorted_multi_pass, edges.ends.begin(), edges.ends.end(), edges.links.begin(),
                      2 * nodes + 1);
        std::vector<Vertex> predecessor(boost::num_vertices(g));
        std::vector<Coord> distance(boost::num_vertices(g));
        long budget = options_.expansions;
        Vertex reached = start;
        try {
            boost::astar_search(g, start, BoxHeuristic(&grid, goalBox),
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

        // Turn the path into wire segments
        std::vector<std::size_t> path;
        for (Vertex v = reached; v != start; v = predecessor[v]) {
            std::size_t node = v % nodes;
            if (path.empty() || path.back() != node) path.push_back(node);
            if (predecessor[v] == v) return Outcome::NoPath;
        }
        std::size_t segmentStart = 0;
        for (std::size_t i = 1; i <= path.size(); ++i) {
            bool turn = i == path.size();
            if (!turn && i >= segmentStart + 2) {
                std::size_t a = path[segmentStart], b = path[segmentStart + 1], c = path[i];
                bool horizontal = a / columns == b / columns;
                turn = horizontal ? c / columns != a / columns : c % columns != a % columns;
            }
            if (turn) {
                std::size_t a = path[segmentStart], b = path[i - 1];
                Coord x0 = std::min(grid.x(a), grid.x(b)), x1 = std::max(grid.x(a), grid.x(b));
                Coord y0 = std::min(grid.y(a), grid.y(b)), y1 = std::max(grid.y(a), grid.y(b));
                layout_.shapes.push_back(Shape{Layer::Metal1, Box{x0 - wire_ / 2, y0 - wire_ / 2, x1 + wire_ / 2, y1 + wire_ / 2}, net});
                segmentStart = i - 1;
            }
        }
        return Outcome::Found;
    }

    // Search a window around the pieces, then a wider one, then the whole cell
    bool searchWidening(const Box& around, const std::vector<Box>& sourceBoxes,
                        const std::vector<Box>& goalBoxes, const Box& goalBox, const std::string& net,
                        const std::string& what) {
        bool exhausted = false;
        for (Coord margin : {options_.margin, 4 * options_.margin, 16 * options_.margin}) {
            Box window = grow(around, margin);
            Outcome outcome = search(window, sourceBoxes, goalBoxes, goalBox, net);
            if (outcome == Outcome::Found) return true;
            exhausted |= outcome == Outcome::Exhausted;
            if (window.x0 <= cell_.x0 && window.y0 <= cell_.y0 && window.x1 >= cell_.x1 && window.y1 >= cell_.y1) break;
        }
        const std::string spacing = "M1_b (" + formatMicrons(rules_.nm("M1_b")) + " um) and M1_e (" +
                                    formatMicrons(rules_.nm("M1_e")) + " um)";
        reason_ = exhausted ? what + ": the search gave up after " + std::to_string(options_.expansions) + " expansions"
                            : what + " while keeping " + spacing + " from the other nets' Metal1";
        return false;
    }

    bool routeNet(const std::string& net, RouteResult& result) {
        // Join the two nearest pieces until the net is whole, searching around their closest boxes
        const std::size_t total = pieces(netBoxes(net)).size();
        while (true) {
            auto groups = pieces(netBoxes(net));
            if (groups.size() <= 1) break;
            std::size_t from = 0, to = 1;
            Box fromBox = groups[0].front(), toBox = groups[1].front();
            double closest = std::numeric_limits<double>::max();
            std::vector<Box> frames;
            for (const auto& group : groups) frames.push_back(bounds(group));
            for (std::size_t i = 0; i < groups.size(); ++i)
                for (std::size_t j = i + 1; j < groups.size(); ++j) {
                    if (boxDistance(frames[i], frames[j]) >= closest) continue;
                    for (const auto& a : groups[i])
                        for (const auto& b : groups[j]) {
                            double d = boxDistance(a, b);
                            if (d < closest) { closest = d; from = i; to = j; fromBox = a; toBox = b; }
                        }
                }
            const Box core = between(fromBox, toBox);
            std::vector<Box> goalBoxes;
            for (const auto& b : groups[to])
                if (touches(b, grow(core, 16 * options_.margin))) goalBoxes.push_back(b);
            std::string what = "no path joins its metal at " + where(fromBox) + " to its metal at " + where(toBox);
            if (!searchWidening(core, groups[from], goalBoxes, toBox, net, what)) return false;
            std::size_t joined = total - groups.size() + 1;
            if (total > kReportPieces && joined % kReportPieces == 0)
                report("net " + net + ": " + std::to_string(joined) + " of " + std::to_string(total - 1) + " joins");
        }

        // Bring a signal pin onto a track crossing
        if (std::find(expansion_.accessNets.begin(), expansion_.accessNets.end(), net) == expansion_.accessNets.end())
            return true;
        std::vector<Box> boxes = netBoxes(net);
        Box crossing;
        if (crossingInside(boxes, crossing)) {
            result.access.emplace_back(net, crossing);
            return true;
        }
        const Box metal = bounds(boxes);
        std::string what = "pin " + net + " reaches no crossing of the " + formatMicrons(tracks_.pitchX) + " and " +
                           formatMicrons(tracks_.pitchY) + " um routing tracks";
        if (!searchWidening(metal, boxes, {}, cell_, net, what)) return false;
        if (!crossingInside(netBoxes(net), crossing)) {
            reason_ = what;
            return false;
        }
        result.access.emplace_back(net, crossing);
        return true;
    }

    // Find a track crossing whose wire square lies wholly inside one of the boxes
    bool crossingInside(const std::vector<Box>& boxes, Box& found) const {
        for (Coord x = 0; x <= layout_.width; x += tracks_.pitchX)
            for (Coord y = 0; y <= layout_.height; y += tracks_.pitchY)
                for (const auto& b : boxes)
                    if (contains(b, square(x, y))) {
                        found = square(x, y);
                        return true;
                    }
        return false;
    }

    Expansion& expansion_;
    CellLayout& layout_;
    const RuleTable& rules_;
    TrackGrid tracks_;
    RouteOptions options_;
    Coord wire_ = 0, edgeKeepOut_ = 0;
    Box cell_;
    std::string lastFailed_, lastReason_, reason_;
};

}  // namespace

Coord requiredSpacing(const Box& obstacle, const RuleTable& rules) {
    // Treat every line wider than M1_e_w as long enough for M1_e; the rails are.
    Coord width = std::min(obstacle.width(), obstacle.height());
    Coord length = std::max(obstacle.width(), obstacle.height());
    if (width > rules.nm("M1_e_w") && length > rules.nm("M1_e_cr")) return rules.nm("M1_e");
    return rules.nm("M1_b");
}

Box between(const Box& a, const Box& b) {
    auto span = [](Coord lo1, Coord hi1, Coord lo2, Coord hi2) {
        if (hi1 < lo2) return std::pair{hi1, lo2};
        if (hi2 < lo1) return std::pair{hi2, lo1};
        return std::pair{std::max(lo1, lo2), std::min(hi1, hi2)};
    };
    auto [x0, x1] = span(a.x0, a.x1, b.x0, b.x1);
    auto [y0, y1] = span(a.y0, a.y1, b.y0, b.y1);
    return Box{x0, y0, x1, y1};
}

double boxDistance(const Box& a, const Box& b) {
    double dx = std::max<Coord>({0, b.x0 - a.x1, a.x0 - b.x1});
    double dy = std::max<Coord>({0, b.y0 - a.y1, a.y0 - b.y1});
    return std::sqrt(dx * dx + dy * dy);
}

RouteResult route(Expansion& expansion, const RuleTable& rules, const TrackGrid& tracks, const RouteOptions& options) {
    Router router(expansion, rules, tracks, options);
    return router.run();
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
