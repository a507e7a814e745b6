// Metal1 router: A* over a grid of columns and tracks
#include "route/route.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>
#include <numeric>
#include <set>

#include <boost/graph/adjacency_list.hpp>
#include <boost/graph/astar_search.hpp>

#include "geom/error.hpp"

namespace avdyn {

namespace {

using Graph = boost::adjacency_list<boost::vecS, boost::vecS, boost::undirectedS, boost::no_property,
                                    boost::property<boost::edge_weight_t, Coord>>;
using Vertex = boost::graph_traits<Graph>::vertex_descriptor;

struct FoundGoal {
    Vertex vertex;
};

class GoalVisitor : public boost::default_astar_visitor {
public:
    explicit GoalVisitor(const std::vector<char>* goals) : goals_(goals) {}
    void examine_vertex(Vertex v, const Graph&) const {
        if ((*goals_)[v]) throw FoundGoal{v};
    }

private:
    const std::vector<char>* goals_;
};

class BoxHeuristic : public boost::astar_heuristic<Graph, Coord> {
public:
    BoxHeuristic(const std::vector<Coord>* xs, const std::vector<Coord>* ys, std::size_t columns, std::size_t nodes, Box target)
        : xs_(xs), ys_(ys), columns_(columns), nodes_(nodes), target_(target) {}
    Coord operator()(Vertex v) const {
        if (v >= 2 * nodes_) return 0;
        std::size_t node = v % nodes_;
        Coord x = (*xs_)[node % columns_], y = (*ys_)[node / columns_];
        Coord dx = x < target_.x0 ? target_.x0 - x : (x > target_.x1 ? x - target_.x1 : 0);
        Coord dy = y < target_.y0 ? target_.y0 - y : (y > target_.y1 ? y - target_.y1 : 0);
        return dx + dy;
    }

private:
    const std::vector<Coord>* xs_;
    const std::vector<Coord>* ys_;
    std::size_t columns_, nodes_;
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
        buildGrid();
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
            }
            if (failed.empty()) return result;
            nets.erase(std::find(nets.begin(), nets.end(), failed));
            nets.insert(nets.begin(), failed);
            lastFailed_ = failed;
        }
        layout_.shapes = fixed;
        throw Error(layout_.name + ": net " + lastFailed_ + " cannot be routed on Metal1 after " +
                    std::to_string(options_.attempts) + " attempts");
    }

private:
    void buildGrid() {
        std::set<Coord> xs, ys;
        Coord xLow = edgeKeepOut_ + wire_ / 2, xHigh = layout_.width - edgeKeepOut_ - wire_ / 2;
        for (Coord x = xLow; x <= xHigh; x += options_.step) xs.insert(x);
        xs.insert(xHigh);
        for (Coord y = 0; y <= layout_.height; y += options_.step) ys.insert(y);
        for (const auto& shape : layout_.shapes)
            if (shape.layer == Layer::Metal1) {
                Coord cx = (shape.box.x0 + shape.box.x1) / 2, cy = (shape.box.y0 + shape.box.y1) / 2;
                if (cx >= xLow && cx <= xHigh) xs.insert(cx);
                ys.insert(cy);
            }
        for (Coord x = 0; x <= layout_.width; x += tracks_.pitchX)
            if (x >= xLow && x <= xHigh) xs.insert(x);
        for (Coord y = 0; y <= layout_.height; y += tracks_.pitchY) ys.insert(y);
        xs_.assign(xs.begin(), xs.end());
        ys_.assign(ys.begin(), ys.end());
        nodes_ = xs_.size() * ys_.size();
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

    std::vector<Obstacle> obstacles(const std::string& net) const {
        std::vector<Obstacle> out;
        for (const auto& shape : layout_.shapes)
            if (shape.layer == Layer::Metal1 && shape.net != net) out.push_back({shape.box, requiredSpacing(shape.box, rules_)});
        return out;
    }

    bool clear(const Box& wire, const std::vector<Obstacle>& blocks) const {
        if (wire.x0 < edgeKeepOut_ || wire.x1 > layout_.width - edgeKeepOut_) return false;
        for (const auto& block : blocks)
            if (boxDistance(wire, block.box) < static_cast<double>(block.spacing)) return false;
        return true;
    }

    Box square(Coord x, Coord y) const { return Box{x - wire_ / 2, y - wire_ / 2, x + wire_ / 2, y + wire_ / 2}; }

    // Build the routing graph of one net: two layers, horizontal and vertical moves, joined by bends
    Graph graph(const std::vector<Obstacle>& blocks, std::vector<char>& usable) const {
        const std::size_t columns = xs_.size();
        Graph g(2 * nodes_ + 1);
        usable.assign(nodes_, 0);
        for (std::size_t node = 0; node < nodes_; ++node)
            usable[node] = clear(square(xs_[node % columns], ys_[node / columns]), blocks);
        for (std::size_t node = 0; node < nodes_; ++node) {
            if (!usable[node]) continue;
            std::size_t column = node % columns, row = node / columns;
            Coord x = xs_[column], y = ys_[row];
            boost::add_edge(node, nodes_ + node, options_.bendCost, g);
            if (column + 1 < columns && usable[node + 1]) {
                Box swept{x - wire_ / 2, y - wire_ / 2, xs_[column + 1] + wire_ / 2, y + wire_ / 2};
                if (clear(swept, blocks)) boost::add_edge(node, node + 1, xs_[column + 1] - x, g);
            }
            if (row + 1 < ys_.size() && usable[node + columns]) {
                Box swept{x - wire_ / 2, y - wire_ / 2, x + wire_ / 2, ys_[row + 1] + wire_ / 2};
                if (clear(swept, blocks)) boost::add_edge(nodes_ + node, nodes_ + node + columns, ys_[row + 1] - y, g);
            }
        }
        return g;
    }

    // Search from the source nodes to any goal node; the path is added as wire of the net
    bool search(Graph& g, const std::vector<std::size_t>& sources, const std::vector<char>& goalNodes, const Box& goalBox,
                const std::string& net) {
        const Vertex start = 2 * nodes_;
        for (std::size_t node : sources) {
            boost::add_edge(start, node, 0, g);
            boost::add_edge(start, nodes_ + node, 0, g);
        }
        std::vector<char> goals(2 * nodes_ + 1, 0);
        for (std::size_t node = 0; node < nodes_; ++node)
            if (goalNodes[node]) goals[node] = goals[nodes_ + node] = 1;
        std::vector<Vertex> predecessor(boost::num_vertices(g));
        std::vector<Coord> distance(boost::num_vertices(g));
        Vertex reached = start;
        try {
            boost::astar_search(g, start, BoxHeuristic(&xs_, &ys_, xs_.size(), nodes_, goalBox),
                                boost::predecessor_map(&predecessor[0]).distance_map(&distance[0]).visitor(GoalVisitor(&goals)));
            return false;
        } catch (const FoundGoal& found) {
            reached = found.vertex;
        }

        // Turn the path into wire segments
        std::vector<std::size_t> path;
        for (Vertex v = reached; v != start; v = predecessor[v]) {
            std::size_t node = v % nodes_;
            if (path.empty() || path.back() != node) path.push_back(node);
            if (predecessor[v] == v) return false;
        }
        const std::size_t columns = xs_.size();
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
                Coord x0 = std::min(xs_[a % columns], xs_[b % columns]), x1 = std::max(xs_[a % columns], xs_[b % columns]);
                Coord y0 = std::min(ys_[a / columns], ys_[b / columns]), y1 = std::max(ys_[a / columns], ys_[b / columns]);
                layout_.shapes.push_back(Shape{Layer::Metal1, Box{x0 - wire_ / 2, y0 - wire_ / 2, x1 + wire_ / 2, y1 + wire_ / 2}, net});
                segmentStart = i - 1;
            }
        }
        return true;
    }

    bool routeNet(const std::string& net, RouteResult& result) {
        // Join the pieces one at a time, nearest first
        while (true) {
            auto groups = pieces(netBoxes(net));
            if (groups.size() <= 1) break;
            std::vector<Obstacle> blocks = obstacles(net);
            std::vector<char> usable;
            Graph g = graph(blocks, usable);
            std::vector<std::size_t> sources;
            std::vector<char> goals(nodes_, 0);
            std::vector<Box> goalBoxes;
            const std::size_t columns = xs_.size();
            for (std::size_t node = 0; node < nodes_; ++node) {
                if (!usable[node]) continue;
                Box wire = square(xs_[node % columns], ys_[node / columns]);
                for (const auto& b : groups[0])
                    if (contains(b, wire)) { sources.push_back(node); break; }
                for (std::size_t k = 1; k < groups.size(); ++k)
                    for (const auto& b : groups[k])
                        if (contains(b, wire)) goals[node] = 1;
            }
            for (std::size_t k = 1; k < groups.size(); ++k) goalBoxes.push_back(bounds(groups[k]));
            if (sources.empty() || !search(g, sources, goals, bounds(goalBoxes), net)) return false;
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
        std::vector<Obstacle> blocks = obstacles(net);
        std::vector<char> usable;
        Graph g = graph(blocks, usable);
        std::vector<std::size_t> sources;
        std::vector<char> goals(nodes_, 0);
        const std::size_t columns = xs_.size();
        Box goalBox{layout_.width, layout_.height, 0, 0};
        for (std::size_t node = 0; node < nodes_; ++node) {
            if (!usable[node]) continue;
            Coord x = xs_[node % columns], y = ys_[node / columns];
            for (const auto& b : boxes)
                if (contains(b, square(x, y))) { sources.push_back(node); break; }
            if (x % tracks_.pitchX == 0 && y % tracks_.pitchY == 0) {
                goals[node] = 1;
                goalBox = Box{std::min(goalBox.x0, x), std::min(goalBox.y0, y), std::max(goalBox.x1, x), std::max(goalBox.y1, y)};
            }
        }
        if (sources.empty() || !search(g, sources, goals, goalBox, net)) return false;
        if (!crossingInside(netBoxes(net), crossing)) return false;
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
    std::vector<Coord> xs_, ys_;
    std::size_t nodes_ = 0;
    std::string lastFailed_;
};

}  // namespace

Coord requiredSpacing(const Box& obstacle, const RuleTable& rules) {
    // Treat every line wider than M1_e_w as long enough for M1_e; the rails are.
    Coord width = std::min(obstacle.width(), obstacle.height());
    Coord length = std::max(obstacle.width(), obstacle.height());
    if (width > rules.nm("M1_e_w") && length > rules.nm("M1_e_cr")) return rules.nm("M1_e");
    return rules.nm("M1_b");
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

}  // namespace avdyn
