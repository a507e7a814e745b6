// Stick expansion on the virtual grid
#include "expand/expand.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <limits>
#include <map>

#include "geom/error.hpp"
#include "geom/geometry.hpp"

namespace avdyn {

namespace {

constexpr Coord kGrid = 5;  // manufacturing grid, nm

Coord snapUp(Coord value) { return value >= 0 ? (value + kGrid - 1) / kGrid * kGrid : -((-value) / kGrid * kGrid); }
Coord snapDown(Coord value) { return value >= 0 ? value / kGrid * kGrid : -((-value + kGrid - 1) / kGrid * kGrid); }
Coord half(Coord value) { return value / 2; }

// Rule values used by the expander, under the deck's own names
struct Rules {
    Coord Gat_a, Gat_b, Gat_c, Gat_d, Cnt_a, Cnt_b, Cnt_c, Cnt_d, Cnt_e, Cnt_f;
    Coord M1_a, M1_b, M1_c1, Act_a, Act_b, NW_c, NW_d, pSD_c, pSD_d, pSD_i, pSD_j;
    double M1_d;

    explicit Rules(const RuleTable& table)
        : Gat_a(table.nm("Gat_a")), Gat_b(table.nm("Gat_b")), Gat_c(table.nm("Gat_c")), Gat_d(table.nm("Gat_d")),
          Cnt_a(table.nm("Cnt_a")), Cnt_b(table.nm("Cnt_b")), Cnt_c(table.nm("Cnt_c")), Cnt_d(table.nm("Cnt_d")),
          Cnt_e(table.nm("Cnt_e")), Cnt_f(table.nm("Cnt_f")), M1_a(table.nm("M1_a")), M1_b(table.nm("M1_b")),
          M1_c1(table.nm("M1_c1")), Act_a(table.nm("Act_a")), Act_b(table.nm("Act_b")), NW_c(table.nm("NW_c")),
          NW_d(table.nm("NW_d")), pSD_c(table.nm("pSD_c")), pSD_d(table.nm("pSD_d")), pSD_i(table.nm("pSD_i")),
          pSD_j(table.nm("pSD_j")), M1_d(table.um("M1_d")) {}
};

struct Placed {
    const StickItem* item;
    Coord x = 0;
    Coord height = 0;   // diffusion height at this item
};

Coord nodeHeight(const std::vector<StickItem>& strip, std::size_t i, const Rules& r) {
    Coord height = r.Cnt_a + 2 * r.Cnt_c;
    if (i > 0) height = std::max(height, strip[i - 1].width);
    if (i + 1 < strip.size()) height = std::max(height, strip[i + 1].width);
    return height;
}

// Least centre distance between neighbouring items of a strip
Coord pitch(const std::vector<StickItem>& strip, std::size_t left, const Rules& r, const std::string& file) {
    const StickItem& a = strip[left];
    const StickItem& b = strip[left + 1];
    const StickItem& node = a.kind == StickItem::Kind::Node ? a : b;
    const StickItem& gate = a.kind == StickItem::Kind::Gate ? a : b;
    std::size_t nodeIndex = a.kind == StickItem::Kind::Node ? left : left + 1;
    // An uncontacted end node keeps the pitch of a contacted one, so only its contacts go
    bool atEnd = nodeIndex == 0 || nodeIndex + 1 == strip.size();
    if (!node.contacted && !atEnd) {
        const StickItem& other = strip[nodeIndex == left ? left - 1 : left + 2];
        if (other.width != gate.width)
            throw Error(file + ":" + std::to_string(node.line) + ": gates " + gate.net + " and " + other.net +
                        " around uncontacted node " + node.net + " must have equal widths");
        return half(r.Gat_a) + half(r.Gat_b);  // half of gate to gate, the node takes the other half
    }
    Coord distance = half(r.Cnt_a) + r.Cnt_f + half(r.Gat_a);
    if (nodeHeight(strip, nodeIndex, r) > gate.width)
        distance = std::max(distance, half(r.Cnt_a) + r.Cnt_c + r.Gat_d + half(r.Gat_a));
    return distance;
}

std::vector<Placed> placeStrip(const std::vector<StickItem>& strip, const Rules& r) {
    std::vector<Placed> placed;
    for (std::size_t i = 0; i < strip.size(); ++i) {
        Placed p{&strip[i]};
        p.height = strip[i].kind == StickItem::Kind::Gate ? strip[i].width : nodeHeight(strip, i, r);
        placed.push_back(p);
    }
    return placed;
}

// Pair gates of one net between the strips: the longest common subsequence of the two gate lists, which
// keeps the pairs in order so that no two columns cross. Of equal pairings the one that takes the gates of each
// net in their order of appearance is kept.
std::vector<std::pair<std::size_t, std::size_t>> pairGates(const std::vector<Placed>& pRow, const std::vector<Placed>& nRow) {
    std::vector<std::size_t> pGates, nGates;
    for (std::size_t i = 0; i < pRow.size(); ++i)
        if (pRow[i].item->kind == StickItem::Kind::Gate) pGates.push_back(i);
    for (std::size_t i = 0; i < nRow.size(); ++i)
        if (nRow[i].item->kind == StickItem::Kind::Gate) nGates.push_back(i);
    auto same = [&](std::size_t a, std::size_t b) { return pRow[pGates[a]].item->net == nRow[nGates[b]].item->net; };

    // Count the longest common tail from every pair of positions
    const std::size_t np = pGates.size(), nn = nGates.size();
    std::vector<std::vector<int>> tail(np + 1, std::vector<int>(nn + 1, 0));
    for (std::size_t a = np; a-- > 0;)
        for (std::size_t b = nn; b-- > 0;)
            tail[a][b] = same(a, b) ? tail[a + 1][b + 1] + 1 : std::max(tail[a + 1][b], tail[a][b + 1]);

    // Walk forward, pairing wherever a pair keeps the longest count
    std::vector<std::pair<std::size_t, std::size_t>> pairs;
    std::size_t a = 0, b = 0;
    while (a < np && b < nn) {
        if (same(a, b) && tail[a][b] == tail[a + 1][b + 1] + 1) {
            pairs.emplace_back(pGates[a++], nGates[b++]);
            continue;
        }
        // On a tie, pass over an ndiff gate that no pdiff gate ahead can take, else over the pdiff gate
        bool partnerAhead = false;
        for (std::size_t k = a; k < np && !partnerAhead; ++k) partnerAhead = same(k, b);
        const int passP = tail[a + 1][b], passN = tail[a][b + 1];
        if (passP > passN || (passP == passN && partnerAhead)) ++a;
        else ++b;
    }
    return pairs;
}

// Contact centres along y inside [low, high] (the allowed span of contact edges)
std::vector<Coord> contactRows(Coord low, Coord high, StickItem::Contacts which, bool outerIsLow, const Rules& r) {
    std::vector<Coord> rows;
    Coord span = high - low;
    if (span < r.Cnt_a) return rows;
    if (which != StickItem::Contacts::All) {
        bool atLow = (which == StickItem::Contacts::Outer) == outerIsLow;
        rows.push_back(atLow ? low + half(r.Cnt_a) : high - half(r.Cnt_a));
        return rows;
    }
    Coord step = r.Cnt_a + r.Cnt_b;
    int count = static_cast<int>((span + r.Cnt_b) / step);
    Coord used = count * r.Cnt_a + (count - 1) * r.Cnt_b;
    Coord first = snapDown(low + (span - used) / 2) + half(r.Cnt_a);
    for (int k = 0; k < count; ++k) rows.push_back(first + k * step);
    return rows;
}

// Gate column of one arrangement. A jogged pair gives one column in each strip, both with the pair's index.
struct Column {
    std::string net;
    Coord x;
    bool inP, inN;
    int line;
    int pair;
};

// Columns of one net side by side, which share a bar and a pad in the pad row
struct Run {
    std::size_t first, last;
    bool tied = false;   // contacted at the VDD rail instead of in the pad row
};

// One placement of both strips with its gate columns and pad row
struct Arrangement {
    std::vector<Coord> pX, nX;
    Coord spanLeft = 0, span = 0, sites = 0, width = 0;
    std::vector<Column> columns;
    std::vector<Run> runs;
    std::vector<Coord> pads;
    Coord offset = 0, cost = 0, jogLength = 0;
    std::string problem;
};

Box box(Coord x0, Coord y0, Coord x1, Coord y1) { return Box{std::min(x0, x1), std::min(y0, y1), std::max(x0, x1), std::max(y0, y1)}; }

// Draw the template across the cell: every rail, the ties if asked, the wells and the implants
void drawTemplate(CellLayout& layout, const Template& tmpl, const std::string& power, const std::string& ground, bool ties) {
    auto add = [&](Layer layer, Box b, const std::string& net) { layout.shapes.push_back(Shape{layer, b, net}); };

    for (const Interval& rail : tmpl.railsVss) add(Layer::Metal1, box(0, rail.lo, layout.width, rail.hi), ground);
    for (const Interval& rail : tmpl.railsVdd) add(Layer::Metal1, box(0, rail.lo, layout.width, rail.hi), power);

    if (ties)
        for (const auto* list : {&tmpl.tiesVss, &tmpl.tiesVdd}) {
            const std::string& net = list == &tmpl.tiesVss ? ground : power;
            for (const Tie& tie : *list) {
                add(Layer::Activ, box(0, tie.activ.lo, layout.width, tie.activ.hi), net);
                for (Coord x = tie.contFirstX; x + half(tie.contSize) <= layout.width; x += tie.pitch)
                    add(Layer::Cont, box(x - half(tie.contSize), tie.cont.lo, x + half(tie.contSize), tie.cont.hi), net);
            }
        }

    for (const auto& [layerName, intervals] : tmpl.edge) {
        Layer layer;
        if (layerName == "NWell") layer = Layer::NWell;
        else if (layerName == "pSD") layer = Layer::pSD;
        else continue;
        Coord overhang = tmpl.overhang.count(layerName) ? tmpl.overhang.at(layerName) : 0;
        for (const auto& interval : intervals) add(layer, box(-overhang, interval.lo, layout.width + overhang, interval.hi), "");
    }
}

// List the pins, and the signal pins that must reach a track crossing
void listPins(const StickCell& cell, Expansion& out) {
    for (const auto& port : cell.ports) {
        Pin pin;
        pin.name = port.name;
        pin.direction = port.direction;
        pin.use = port.use;
        out.layout.pins.push_back(pin);
        if (port.use == PinUse::Signal) out.accessNets.push_back(port.name);
    }
}

}  // namespace

namespace {

// A single-height cell, or one half of a double-height cell
enum class Half { Whole, Lower, Upper };

// Expand one pair of strips between a VSS and a VDD rail. A half of a double-height cell leaves the template
// to the caller.
Expansion expandStrips(const StickCell& cell, const RuleTable& table, const Template& tmpl, const TrackGrid& tracks,
                       Half part) {
    const bool drawRows = part == Half::Whole;
    const Rules r(table);
    const std::string& file = cell.file;
    auto at = [&](int line) { return file + ":" + std::to_string(line) + ": "; };
    if (tracks.pitchX <= 0 || tracks.pitchY <= 0) throw Error(file + ": the routing track pitches are not set");
    if (!cell.site.empty() && cell.site != tmpl.siteName)
        throw Error(at(cell.siteLine) + "the source asks for site " + cell.site + ", but the template is of site " + tmpl.siteName);

    // Refuse devices narrower than the least Activ width
    for (const auto* strip : {&cell.pdiff, &cell.ndiff})
        for (const auto& item : *strip)
            if (item.kind == StickItem::Kind::Gate && item.width < r.Act_a)
                throw Error(at(item.line) + "device " + item.net + "/" + formatMicrons(item.width) +
                            " is narrower than Act_a, the least Activ width (" + formatMicrons(r.Act_a) + " um)");
    Expansion out;
    CellLayout& layout = out.layout;
    layout.name = cell.name;
    layout.site = tmpl.siteName;
    layout.height = tmpl.siteHeight;

    std::string power, ground;
    for (const auto& port : cell.ports) {
        if (port.use == PinUse::Power) power = port.name;
        if (port.use == PinUse::Ground) ground = port.name;
    }

    // Draw a cell without strips from the template alone, as a tap with ties or as a fill
    if (!cell.hasStrips()) {
        layout.width = cell.sites * tmpl.siteWidth;
        layout.macroClass = cell.ties ? "CORE WELLTAP" : "CORE SPACER";
        drawTemplate(layout, tmpl, power, ground, cell.ties);
        listPins(cell, out);
        return out;
    }

    // The strips are placed against one VSS and one VDD rail only
    if (tmpl.railsVss.size() != 1 || tmpl.railsVdd.size() != 1)
        throw Error(file + ": the template of site " + tmpl.siteName + " has " + std::to_string(tmpl.railsVss.size()) +
                    " VSS and " + std::to_string(tmpl.railsVdd.size()) +
                    " VDD rails, and one pair of diffusion strips is drawn between one of each only; give the upper half"
                    " with 'upper pdiff' and 'upper ndiff'");
    if (drawRows && cell.connectionsWaitForTemplate()) checkConnections(cell);

    // Place columns along each strip
    std::vector<Placed> pRow = placeStrip(cell.pdiff, r);
    std::vector<Placed> nRow = placeStrip(cell.ndiff, r);

    // Pair gates of one net between the strips in order, as many as can share straight columns
    std::vector<std::pair<std::size_t, std::size_t>> matched = pairGates(pRow, nRow);

    // Push items right until every pitch holds and, if asked, until the gates of each pair share a column
    auto settle = [&](bool align, std::vector<Coord>& pX, std::vector<Coord>& nX) {
        pX.assign(pRow.size(), 0);
        nX.assign(nRow.size(), 0);
        bool changed = true;
        int rounds = 0;
        while (changed) {
            changed = false;
            if (++rounds > 1000) throw Error(file + ": the gate order of pdiff and ndiff cannot be aligned");
            for (auto* row : {&pX, &nX}) {
                const auto& strip = row == &pX ? cell.pdiff : cell.ndiff;
                for (std::size_t i = 0; i + 1 < row->size(); ++i) {
                    Coord want = (*row)[i] + pitch(strip, i, r, file);
                    if ((*row)[i + 1] < want) { (*row)[i + 1] = want; changed = true; }
                }
            }
            if (!align) continue;
            for (auto [p, n] : matched) {
                Coord x = std::max(pX[p], nX[n]);
                if (pX[p] != x || nX[n] != x) { pX[p] = nX[n] = x; changed = true; }
            }
        }
    };

    // Keep diffusion far enough from the sides for Act.b between neighbours and pSD.c within the cell
    const Coord endExtension = half(r.Cnt_a) + r.Cnt_c;
    const Coord pImplantOverhang = tmpl.overhang.count("pSD") ? tmpl.overhang.at("pSD") : 0;
    const Coord margin = snapUp(std::max(half(r.Act_b + 1), r.pSD_c - pImplantOverhang));

    // Size the pads
    const Coord polyPadHalf = half(r.Cnt_a) + r.Cnt_d;
    Coord metalPad = std::max(r.Cnt_a + 2 * r.M1_c1, static_cast<Coord>(std::ceil(std::sqrt(r.M1_d) * 1000.0 - 1e-6)));
    metalPad = snapUp(metalPad);
    if (metalPad % 10 != 0) metalPad += kGrid;
    const Coord metalPadHalf = half(metalPad);
    const Coord reach = polyPadHalf + half(r.Gat_a);
    const Coord padPitch = 2 * std::max(polyPadHalf, metalPadHalf) + std::max(r.Gat_b, r.M1_b);
    const Coord keepOff = polyPadHalf + r.Gat_b + half(r.Gat_a);
    const Coord edgeKeepOut = (r.M1_b + 1) / 2;
    constexpr Coord kOffTrack = 1000000, kCollision = 100000000, kNoPad = std::numeric_limits<Coord>::min();
    const std::string gatB = "Gat_b (" + formatMicrons(r.Gat_b) + " um)";

    // Lay out the columns and the pad row of one arrangement, or say why it cannot be drawn
    auto arrange = [&](Arrangement& a) {
        a.spanLeft = std::min(a.pX.front(), a.nX.front()) - endExtension;
        a.span = std::max(a.pX.back(), a.nX.back()) + endExtension - a.spanLeft;
        a.sites = (a.span + 2 * margin + tmpl.siteWidth - 1) / tmpl.siteWidth;
        if (cell.sites > 0 && a.sites > cell.sites) {
            a.problem = at(cell.sitesLine) + "the devices need " + std::to_string(a.sites) + " sites, the source allows " +
                        std::to_string(cell.sites);
            return;
        }
        a.width = (cell.sites > 0 ? cell.sites : a.sites) * tmpl.siteWidth;

        // Collect gate columns, one in each strip where a pair jogs
        std::vector<bool> pDone(pRow.size(), false), nDone(nRow.size(), false);
        int pair = 0;
        for (auto [p, n] : matched) {
            const std::string& net = pRow[p].item->net;
            if (a.pX[p] == a.nX[n]) {
                a.columns.push_back({net, a.pX[p], true, true, pRow[p].item->line, -1});
            } else {
                a.columns.push_back({net, a.pX[p], true, false, pRow[p].item->line, pair});
                a.columns.push_back({net, a.nX[n], false, true, pRow[p].item->line, pair});
                a.jogLength += std::llabs(a.pX[p] - a.nX[n]);
            }
            pDone[p] = nDone[n] = true;
            ++pair;
        }
        for (std::size_t i = 0; i < pRow.size(); ++i)
            if (pRow[i].item->kind == StickItem::Kind::Gate && !pDone[i])
                a.columns.push_back({pRow[i].item->net, a.pX[i], true, false, pRow[i].item->line, -1});
        for (std::size_t i = 0; i < nRow.size(); ++i)
            if (nRow[i].item->kind == StickItem::Kind::Gate && !nDone[i])
                a.columns.push_back({nRow[i].item->net, a.nX[i], false, true, nRow[i].item->line, -1});
        std::stable_sort(a.columns.begin(), a.columns.end(), [](const Column& x, const Column& y) { return x.x < y.x; });
        auto& columns = a.columns;

        // Refuse a jog that would cross the poly of another gate
        for (std::size_t i = 0; i < columns.size(); ++i) {
            if (columns[i].pair < 0 || !columns[i].inP) continue;
            std::size_t j = 0;
            while (columns[j].pair != columns[i].pair || columns[j].inP) ++j;
            for (std::size_t k = std::min(i, j) + 1; k < std::max(i, j); ++k)
                if (columns[k].net != columns[i].net) {
                    a.problem = at(columns[i].line) + "the jog of gate " + columns[i].net + " would cross the poly of gate " +
                                columns[k].net;
                    return;
                }
        }

        // Keep Gat_b between columns that face each other outside the pad row
        for (std::size_t i = 1; i < columns.size(); ++i) {
            const Column& left = columns[i - 1];
            const Column& right = columns[i];
            bool facing = (left.inP && right.inP) || (left.inN && right.inN) || left.net != right.net;
            if (!facing || right.x - left.x >= r.Gat_a + r.Gat_b) continue;
            a.problem = a.jogLength == 0
                ? at(right.line) + "gates " + left.net + " and " + right.net +
                      " fall closer than the poly spacing; put a contacted node between them"
                : at(right.line) + "gates " + left.net + " and " + right.net + " fall closer than " + gatB + " after a jog";
            return;
        }

        // Give side-by-side gates of one net a shared poly bar and one pad, so that Metal1 can cross the pad row.
        // The bar also carries the jog of a gate whose columns differ between the strips.
        for (std::size_t i = 0; i < columns.size(); ++i) {
            if (!a.runs.empty() && columns[a.runs.back().last].net == columns[i].net) a.runs.back().last = i;
            else a.runs.push_back({i, i});
        }

        // Contact pdiff gates tied to VDD at the rail where no tie lies under it, which frees the pad row
        for (Run& run : a.runs) {
            run.tied = !drawRows && columns[run.first].net == power;
            for (std::size_t j = run.first; j <= run.last; ++j) run.tied = run.tied && columns[j].inP;
        }

        // Place every run's pad for one offset of the devices, on a vertical track where it can be
        std::size_t collided = 0;
        auto placePads = [&](Coord offset, std::vector<Coord>& pads) -> Coord {
            pads.clear();
            Coord cost = 0, lastPad = kNoPad;
            collided = a.runs.size();
            for (std::size_t k = 0; k < a.runs.size(); ++k) {
                const Run& run = a.runs[k];
                if (run.tied) {
                    pads.push_back(kNoPad);
                    continue;
                }
                Coord low = columns[run.first].x - a.spanLeft + offset, high = columns[run.last].x - a.spanLeft + offset;
                Coord centre = snapDown((low + high) / 2);
                auto usable = [&](Coord x) {
                    if (x < low - reach || x > high + reach) return false;
                    if (x - metalPadHalf < margin || x + metalPadHalf > a.width - margin) return false;
                    if (lastPad != kNoPad && x - lastPad < padPitch) return false;
                    std::size_t from = run.first >= 3 ? run.first - 3 : 0, to = std::min(columns.size(), run.last + 4);
                    for (std::size_t j = from; j < to; ++j)
                        if ((j < run.first || j > run.last) && std::llabs(columns[j].x - a.spanLeft + offset - x) < keepOff)
                            return false;
                    return true;
                };
                Coord best = centre, bestCost = std::numeric_limits<Coord>::max();
                auto consider = [&](Coord x, Coord extra) {
                    if (!usable(x)) return;
                    Coord c = extra + std::llabs(x - centre);
                    if (c < bestCost) { best = x; bestCost = c; }
                };
                Coord firstTrack = (low - reach + tracks.pitchX - 1) / tracks.pitchX * tracks.pitchX;
                for (Coord track = firstTrack; track <= high + reach; track += tracks.pitchX) consider(track, 0);
                if (bestCost == std::numeric_limits<Coord>::max()) {
                    std::vector<Coord> offTrack{centre, snapUp(low - reach), snapDown(high + reach)};
                    for (std::size_t j = run.first; j <= run.last; ++j) offTrack.push_back(columns[j].x - a.spanLeft + offset);
                    if (lastPad != kNoPad) offTrack.push_back(lastPad + padPitch);
                    // Also try the pad just clear of the neighbouring columns, which a jog can leave close by
                    if (run.first > 0) offTrack.push_back(snapUp(columns[run.first - 1].x - a.spanLeft + offset + keepOff));
                    if (run.last + 1 < columns.size())
                        offTrack.push_back(snapDown(columns[run.last + 1].x - a.spanLeft + offset - keepOff));
                    for (Coord x : offTrack) consider(x, kOffTrack);
                }
                if (bestCost == std::numeric_limits<Coord>::max()) {
                    cost += kCollision;
                    if (collided == a.runs.size()) collided = k;
                } else {
                    cost += bestCost;
                }
                pads.push_back(best);
                lastPad = best;
            }
            return cost;
        };
        // Leave Metal1 a way across the pad row wherever a jog has moved the pads
        auto window = [&](const std::vector<Coord>& pads) {
            Coord from = edgeKeepOut;
            for (Coord x : pads) {
                if (x == kNoPad) continue;
                if (x - metalPadHalf - r.M1_b - from >= r.M1_a) return true;
                from = x + metalPadHalf + r.M1_b;
            }
            return a.width - edgeKeepOut - from >= r.M1_a;
        };
        a.cost = std::numeric_limits<Coord>::max();
        bool crossable = false;
        for (Coord offset = margin; offset + a.span + margin <= a.width; offset += kGrid) {
            Coord cost = placePads(offset, a.pads);
            if (a.jogLength > 0 && cost < kCollision && !window(a.pads)) continue;
            crossable = true;
            if (cost < a.cost) { a.cost = cost; a.offset = offset; }
        }
        if (!crossable) {
            a.problem = at(columns.front().line) + "the pads leave Metal1 no way across the pad row, which needs a gap of M1_a and twice M1_b (" +
                        formatMicrons(r.M1_a + 2 * r.M1_b) + " um) between pads";
            return;
        }
        placePads(a.offset, a.pads);
        if (a.cost < kCollision) return;
        const Run& run = a.runs[collided];
        const Column& column = columns[run.first];
        bool jogs = false;
        for (std::size_t j = run.first; j <= run.last; ++j) jogs |= columns[j].pair >= 0;
        std::string before = run.first > 0 ? " and the gate before it, " + columns[run.first - 1].net : "";
        a.problem = jogs ? at(column.line) + "gate " + column.net + " cannot jog in the pad row and keep " + gatB +
                               " from the poly of the gates beside it"
                         : at(column.line) + "no room for the poly contact of gate " + column.net + before +
                               ", in the pad row: put a contacted node between them";
    };

    // Line up the gates of every pair on straight poly columns
    Arrangement straight;
    try {
        settle(true, straight.pX, straight.nX);
        arrange(straight);
    } catch (const Error& e) {
        straight.problem = e.what();
    }

    // Try jogs where they save a site: each strip packed on its own and slid against the other.
    // A fixed width that straight columns fill leaves nothing to save.
    Arrangement chosen = straight;
    std::string jogProblem;
    if (!matched.empty() && !(straight.problem.empty() && cell.sites > 0)) {
        std::vector<Coord> pPacked, nPacked;
        settle(false, pPacked, nPacked);
        const Coord pEnd = pPacked.back(), nEnd = nPacked.back();
        Coord fewest = straight.problem.empty() ? straight.sites - 1 : (cell.sites > 0 ? cell.sites : std::numeric_limits<Coord>::max());
        Coord bestJog = std::numeric_limits<Coord>::max();
        for (Coord slide = -nEnd; slide <= pEnd; slide += kGrid) {
            Arrangement jogged;
            jogged.pX = pPacked;
            jogged.nX = nPacked;
            for (Coord& x : jogged.nX) x += slide;
            Coord span = std::max(pEnd, nEnd + slide) - std::min<Coord>(0, slide) + 2 * endExtension;
            if ((span + 2 * margin + tmpl.siteWidth - 1) / tmpl.siteWidth > fewest) continue;
            arrange(jogged);
            if (!jogged.problem.empty()) {
                if (jogged.jogLength < bestJog) { bestJog = jogged.jogLength; jogProblem = jogged.problem; }
                continue;
            }
            bool better = !chosen.problem.empty() || jogged.sites < chosen.sites ||
                          (jogged.sites == chosen.sites && jogged.jogLength > 0 &&
                           std::pair(jogged.cost, jogged.jogLength) < std::pair(chosen.cost, chosen.jogLength));
            if (better) chosen = jogged;
        }
    }
    if (!chosen.problem.empty())
        throw Error(jogProblem.empty() ? chosen.problem : chosen.problem + "; with jogs, " + jogProblem);

    for (std::size_t i = 0; i < pRow.size(); ++i) pRow[i].x = chosen.pX[i];
    for (std::size_t i = 0; i < nRow.size(); ++i) nRow[i].x = chosen.nX[i];
    layout.width = chosen.width;
    const std::vector<Column>& columns = chosen.columns;
    const std::vector<Run>& runs = chosen.runs;
    const std::vector<Coord>& pads = chosen.pads;
    const Coord shift = chosen.offset - chosen.spanLeft;

    // Find the pad row between the wells' limits
    Interval nwell = tmpl.edge.at("NWell").front();
    Interval pImplant{0, 0}, tieImplant{0, 0};
    for (const auto& interval : tmpl.edge.at("pSD"))
        (interval.hi > nwell.lo && interval.lo < nwell.hi ? pImplant : tieImplant) = interval;
    if (pImplant.hi <= pImplant.lo) throw Error("template: no pSD interval over the NWell");
    if (tieImplant.hi <= tieImplant.lo) throw Error("template: no pSD interval over the substrate tie");
    Coord nTopLimit = std::min(nwell.lo - r.NW_d, pImplant.lo - r.pSD_j);
    Coord pBottomLimit = std::max(nwell.lo + r.NW_c, pImplant.lo + r.pSD_i);
    Coord padLow = nTopLimit + r.Cnt_e + half(r.Cnt_a);
    Coord padHigh = pBottomLimit - r.Cnt_e - half(r.Cnt_a);
    Coord middle = (padLow + padHigh) / 2;
    Coord padY = snapDown(middle);
    Coord bestDistance = std::numeric_limits<Coord>::max();
    for (Coord track = (padLow / tracks.pitchY) * tracks.pitchY; track <= padHigh + tracks.pitchY; track += tracks.pitchY)
        if (track >= padLow && track <= padHigh && std::llabs(track - middle) < bestDistance) {
            bestDistance = std::llabs(track - middle);
            padY = track;
        }

    // Anchor each strip at its outer limit, so that narrow devices leave the middle free for wiring.
    // Gates keep pSD_i or pSD_j from the implant edges and their end caps keep Gat_d from the ties.
    // In a half of a double-height cell the gate ends also keep Gat_b from the contacts under the VDD rail, of
    // this half and of the mirrored one
    const Coord railContactLow = (tmpl.railVdd.lo + tmpl.railVdd.hi) / 2 - polyPadHalf;
    const Coord pTop = std::min({pImplant.hi - r.pSD_i, tmpl.tieVdd.activ.lo - r.Gat_d - r.Gat_c,
                                 tmpl.tieVdd.activ.lo - r.Act_b, pImplant.hi - r.pSD_c,
                                 drawRows ? std::numeric_limits<Coord>::max() : railContactLow - r.Gat_b - r.Gat_c});
    const Coord nBottom = std::max({tieImplant.hi + r.pSD_j, tmpl.tieVss.activ.hi + r.Gat_d + r.Gat_c,
                                    tmpl.tieVss.activ.hi + r.Act_b, tieImplant.hi + r.pSD_d});
    const Coord nTop = std::min(nTopLimit, padY - polyPadHalf - r.Gat_d);
    const Coord pBottom = std::max(pBottomLimit, padY + polyPadHalf + r.Gat_d);
    // Contact straps keep M1_b from the pad metal
    const Coord nContactTop = padY - metalPadHalf - r.M1_b - r.M1_c1;
    const Coord pContactBottom = padY + metalPadHalf + r.M1_b + r.M1_c1;
    out.padY = padY;
    out.nTop = nTop;
    out.pBottom = pBottom;
    out.nBottom = nBottom;
    out.pTop = pTop;

    auto add = [&](Layer layer, Box b, const std::string& net) { layout.shapes.push_back(Shape{layer, b, net}); };

    // Draw the diffusion strips, contacts and their Metal1 straps
    for (bool isP : {true, false}) {
        const auto& row = isP ? pRow : nRow;
        const Coord room = isP ? pTop - pBottom : nTop - nBottom;
        std::vector<const Placed*> byKind;
        for (const auto& placed : row) if (placed.item->kind == StickItem::Kind::Gate) byKind.push_back(&placed);
        for (const auto& placed : row) if (placed.item->kind == StickItem::Kind::Node) byKind.push_back(&placed);
        for (const Placed* entry : byKind)
            if (entry->height > room) {
                const Placed& placed = *entry;
                const StickItem& item = *placed.item;
                std::string what = item.kind == StickItem::Kind::Gate ? "device " + item.net + "/" + formatMicrons(item.width)
                                                                      : "node " + item.net;
                // Name the rail in a double-height cell, which has no ties
                const std::string strip = std::string(part == Half::Upper ? "upper " : "") + (isP ? "pdiff" : "ndiff");
                throw Error(at(item.line) + what + " is too wide for the " + strip + " strip: at most " + formatMicrons(room) +
                            " um fits between the poly contact row and the " + (isP ? "VDD " : "VSS ") +
                            (drawRows ? "tie" : "rail"));
            }
        auto span = [&](Coord height) {
            return isP ? std::pair<Coord, Coord>{pTop - height, pTop} : std::pair<Coord, Coord>{nBottom, nBottom + height};
        };
        for (std::size_t i = 0; i < row.size(); ++i) {
            const Placed& placed = row[i];
            Coord x = placed.x + shift;
            auto [low, high] = span(placed.height);
            if (placed.item->kind == StickItem::Kind::Gate) {
                Coord left = row[i - 1].x + shift, right = row[i + 1].x + shift;
                add(Layer::Activ, box(left, low, right, high), "");
                continue;
            }
            bool atEnd = i == 0 || i + 1 == row.size();
            if (!placed.item->contacted && !atEnd) continue;
            add(Layer::Activ, box(x - endExtension, low, x + endExtension, high), placed.item->net);
            if (!placed.item->contacted) continue;
            Coord contactLow = low + r.Cnt_c, contactHigh = high - r.Cnt_c;
            if (isP) contactLow = std::max(contactLow, pContactBottom);
            else contactHigh = std::min(contactHigh, nContactTop);
            std::vector<Coord> rows = contactRows(contactLow, contactHigh, placed.item->contacts, !isP, r);
            if (rows.empty()) throw Error(at(placed.item->line) + "no contact fits node " + placed.item->net);
            for (Coord y : rows)
                add(Layer::Cont, box(x - half(r.Cnt_a), y - half(r.Cnt_a), x + half(r.Cnt_a), y + half(r.Cnt_a)), placed.item->net);
            Coord strapHalf = std::max(half(r.Cnt_a), half(r.M1_a));
            add(Layer::Metal1, box(x - strapHalf, rows.front() - half(r.Cnt_a) - r.M1_c1, x + strapHalf,
                                   rows.back() + half(r.Cnt_a) + r.M1_c1), placed.item->net);

            // Note the strap's end towards the pad row, where a via can reach a signal node
            const std::string& net = placed.item->net;
            if (net != power && net != ground && net.find('@') == std::string::npos) {
                const Box& strap = layout.shapes.back().box;
                const Coord end = isP ? strap.y0 : strap.y1;
                out.viaSpots.push_back(Shape{Layer::Metal1, box(x - strapHalf, end, x + strapHalf, end), net});
            }
        }
    }

    // Draw gate poly, the pad row bars and the poly contacts
    const Coord railY = (tmpl.railVdd.lo + tmpl.railVdd.hi) / 2;
    for (std::size_t k = 0; k < runs.size(); ++k) {
        const Run& run = runs[k];
        const std::string& net = columns[run.first].net;

        // Run a tied gate's poly from its diffusion up to a contact under the VDD rail
        if (run.tied) {
            const Coord left = columns[run.first].x + shift - half(r.Gat_a), right = columns[run.last].x + shift + half(r.Gat_a);
            const Coord centre = snapDown((left + right) / 2);
            for (std::size_t i = run.first; i <= run.last; ++i) {
                const Column& column = columns[i];
                Coord x = column.x + shift;
                Coord bottom = column.inN ? nBottom - r.Gat_c : pBottom - r.Gat_c;
                add(Layer::GatPoly, box(x - half(r.Gat_a), bottom, x + half(r.Gat_a), railY + polyPadHalf), net);
                out.gates.push_back(GateColumn{net, x, centre, column.inP, column.inN});
            }
            add(Layer::GatPoly, box(std::min(centre - polyPadHalf, left), railY - polyPadHalf, std::max(centre + polyPadHalf, right),
                                    railY + polyPadHalf), net);
            out.railPads.push_back(layout.shapes.back());
            add(Layer::Cont, box(centre - half(r.Cnt_a), railY - half(r.Cnt_a), centre + half(r.Cnt_a), railY + half(r.Cnt_a)), net);
            continue;
        }

        const Coord padX = pads[k];
        for (std::size_t i = run.first; i <= run.last; ++i) {
            const Column& column = columns[i];
            Coord x = column.x + shift;
            Coord top = column.inP ? pTop + r.Gat_c : padY + polyPadHalf;
            Coord bottom = column.inN ? nBottom - r.Gat_c : padY - polyPadHalf;
            add(Layer::GatPoly, box(x - half(r.Gat_a), bottom, x + half(r.Gat_a), top), net);
            out.gates.push_back(GateColumn{net, x, padX, column.inP, column.inN});
        }
        Coord left = columns[run.first].x + shift - half(r.Gat_a), right = columns[run.last].x + shift + half(r.Gat_a);
        add(Layer::GatPoly, box(std::min(padX - polyPadHalf, left), padY - polyPadHalf, std::max(padX + polyPadHalf, right),
                                padY + polyPadHalf), net);
        add(Layer::Cont, box(padX - half(r.Cnt_a), padY - half(r.Cnt_a), padX + half(r.Cnt_a), padY + half(r.Cnt_a)), net);
        add(Layer::Metal1, box(padX - metalPadHalf, padY - metalPadHalf, padX + metalPadHalf, padY + metalPadHalf), net);
        out.pads.push_back(layout.shapes.back());
    }

    if (drawRows) drawTemplate(layout, tmpl, power, ground, true);
    checkGatePoly(layout, table);
    listPins(cell, out);
    return out;
}

Interval mirrored(const Interval& interval, Coord middle) { return Interval{2 * middle - interval.hi, 2 * middle - interval.lo}; }

bool operator==(const Interval& a, const Interval& b) { return a.lo == b.lo && a.hi == b.hi; }

// The lower half of a double-height template as a template of its own, after checking that the upper half
// mirrors it about the VDD rail
Template lowerHalf(const Template& whole, const std::string& file) {
    std::string site = "the template of site " + whole.siteName;
    if (whole.railsVss.size() != 2 || whole.railsVdd.size() != 1 || whole.tiesVss.size() != 2 || whole.tiesVdd.size() != 1)
        throw Error(file + ": " + site + " is no double-height template: an upper half needs two VSS rails and ties "
                    "around one VDD rail and tie");
    const Coord middle = (whole.railsVdd[0].lo + whole.railsVdd[0].hi) / 2;
    if (whole.siteHeight != 2 * middle || !(mirrored(whole.railsVss[0], middle) == whole.railsVss[1]) ||
        !(mirrored(whole.tiesVss[0].activ, middle) == whole.tiesVss[1].activ))
        throw Error(file + ": " + site + " is not mirrored about the middle of its VDD rail at " + formatMicrons(middle) + " um");

    Template half = whole;
    half.siteHeight = middle;
    half.railsVss = {whole.railsVss[0]};
    half.tiesVss = {whole.tiesVss[0]};
    half.railVss = whole.railsVss[0];
    half.tieVss = whole.tiesVss[0];
    for (auto& [layerName, intervals] : half.edge) {
        const std::vector<Interval> all = intervals;
        intervals.clear();
        for (const Interval& interval : all)
            if (interval.lo < middle) intervals.push_back(interval);
    }
    return half;
}

// Draw both halves of a double-height cell with the same width, the upper one mirrored about the VDD rail, and add
// the template's rails, wells and implants without ties. The upper half's ground net takes another name for
// routing, so that the router never joins the two ground rails inside the cell.
Expansion expandDouble(const StickCell& cell, const RuleTable& table, const Template& tmpl, const TrackGrid& tracks) {
    const Template half = lowerHalf(tmpl, cell.file);
    const Coord middle = half.siteHeight;
    std::string power, ground;
    for (const auto& port : cell.ports) {
        if (port.use == PinUse::Power) power = port.name;
        if (port.use == PinUse::Ground) ground = port.name;
    }
    const std::string upperGround = ground + "@upper";

    StickCell lower = cell;
    lower.upperPdiff.clear();
    lower.upperNdiff.clear();
    StickCell upper = lower;
    upper.pdiff = cell.upperPdiff;
    upper.ndiff = cell.upperNdiff;
    upper.pdiffLine = upper.ndiffLine = cell.upperLine;
    for (auto* strip : {&upper.pdiff, &upper.ndiff})
        for (auto& item : *strip)
            if (item.net == ground) item.net = upperGround;

    // Expand each half, then both again at the wider one's width or at the width that the source fixes
    lower.sites = upper.sites = 0;
    Expansion low = expandStrips(lower, table, half, tracks, Half::Lower);
    Expansion high = expandStrips(upper, table, half, tracks, Half::Upper);
    const int needed = static_cast<int>(std::max(low.layout.width, high.layout.width) / half.siteWidth);
    if (cell.sites > 0 && cell.sites < needed)
        throw Error(cell.file + ":" + std::to_string(cell.sitesLine) + ": the devices need " + std::to_string(needed) +
                    " sites, the source allows " + std::to_string(cell.sites));
    const int sites = std::max(needed, cell.sites);
    lower.sites = upper.sites = sites;
    if (low.layout.width != sites * half.siteWidth || high.layout.width != sites * half.siteWidth) {
        low = expandStrips(lower, table, half, tracks, Half::Lower);
        high = expandStrips(upper, table, half, tracks, Half::Upper);
    }

    // Mirror the upper half's shapes and notes about the VDD rail and add them to the lower half's
    auto appendMirrored = [&](std::vector<Shape>& to, const std::vector<Shape>& from) {
        for (Shape shape : from) {
            Interval y = mirrored(Interval{shape.box.y0, shape.box.y1}, middle);
            shape.box.y0 = y.lo;
            shape.box.y1 = y.hi;
            to.push_back(shape);
        }
    };
    Expansion out = low;
    CellLayout& layout = out.layout;
    layout.height = tmpl.siteHeight;
    layout.shapes.clear();
    appendMirrored(layout.shapes, high.layout.shapes);
    layout.shapes.insert(layout.shapes.end(), low.layout.shapes.begin(), low.layout.shapes.end());
    out.gates.insert(out.gates.end(), high.gates.begin(), high.gates.end());
    appendMirrored(out.railPads, high.railPads);

    // Join rail contacts of the two halves that would stand closer than Gat_b
    const Coord gatB = table.nm("Gat_b");
    for (std::size_t i = 0; i < low.railPads.size(); ++i)
        for (std::size_t j = low.railPads.size(); j < out.railPads.size(); ++j) {
            const Box& a = out.railPads[i].box;
            const Box& b = out.railPads[j].box;
            double gap = boxDistance(a, b);
            if (gap > 0 && gap < static_cast<double>(gatB))
                layout.shapes.push_back(Shape{Layer::GatPoly, box(std::min(a.x0, b.x0), std::min(a.y0, b.y0),
                                                                  std::max(a.x1, b.x1), std::max(a.y1, b.y1)), power});
        }
    appendMirrored(out.viaSpots, high.viaSpots);
    appendMirrored(out.pads, high.pads);

    drawTemplate(layout, tmpl, power, ground, false);
    for (auto& shape : layout.shapes)
        if (shape.net == ground && shape.box.y0 > middle) shape.net = upperGround;
    out.aliases[upperGround] = ground;
    checkGatePoly(layout, table);
    return out;
}

}  // namespace

Expansion expand(const StickCell& cell, const RuleTable& table, const Template& tmpl, const TrackGrid& tracks) {
    Expansion expansion = cell.hasUpperHalf() ? expandDouble(cell, table, tmpl, tracks) : expandStrips(cell, table, tmpl, tracks, Half::Whole);
    expansion.layout.tracks = tracks;
    return expansion;
}

void restoreNets(Expansion& expansion) {
    for (auto& shape : expansion.layout.shapes) {
        auto found = expansion.aliases.find(shape.net);
        if (found != expansion.aliases.end()) shape.net = found->second;
    }
    expansion.aliases.clear();
}

void checkGatePoly(const CellLayout& layout, const RuleTable& table) {
    const Coord gatA = table.nm("Gat_a"), gatB = table.nm("Gat_b"), gatC = table.nm("Gat_c"), gatD = table.nm("Gat_d");
    std::vector<const Shape*> poly, activ;
    for (const auto& shape : layout.shapes) {
        if (shape.layer == Layer::GatPoly) poly.push_back(&shape);
        if (shape.layer == Layer::Activ) activ.push_back(&shape);
    }
    auto fail = [&](const std::string& net, const Box& b, const std::string& what, const std::string& rule, Coord value) {
        throw Error("cell " + layout.name + ": gate " + net + ": poly at (" + formatMicrons(b.x0) + ", " + formatMicrons(b.y0) +
                    ") " + what + ", less than " + rule + " (" + formatMicrons(value) + " um)");
    };
    auto overlaps = [](const Box& a, const Box& b) { return a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1; };
    auto covered = [&](const std::string& net, const Box& region) {
        for (const Shape* s : poly)
            if (s->net == net && s->box.x0 <= region.x0 && s->box.x1 >= region.x1 && s->box.y0 <= region.y0 &&
                s->box.y1 >= region.y1)
                return true;
        return false;
    };

    // Check width and end caps
    for (const Shape* s : poly) {
        if (std::min(s->box.width(), s->box.height()) < gatA)
            fail(s->net, s->box, "is " + formatMicrons(std::min(s->box.width(), s->box.height())) + " um wide", "Gat_a", gatA);
        for (const Shape* a : activ) {
            if (!a->net.empty() || !overlaps(s->box, a->box)) continue;
            Coord cap = std::min(a->box.y0 - s->box.y0, s->box.y1 - a->box.y1);
            if (s->box.x0 > a->box.x0 && s->box.x1 < a->box.x1 && cap < gatC)
                fail(s->net, s->box, "ends " + formatMicrons(cap) + " um past its diffusion", "Gat_c", gatC);
        }
    }

    // Check poly off the diffusion against Activ
    for (const Shape* s : poly) {
        bool onActiv = false;
        for (const Shape* a : activ) onActiv |= overlaps(s->box, a->box);
        if (onActiv) continue;
        for (const Shape* a : activ) {
            double gap = boxDistance(s->box, a->box);
            if (gap < static_cast<double>(gatD))
                fail(s->net, s->box, "lies " + formatMicrons(static_cast<Coord>(std::lround(gap))) + " um from Activ", "Gat_d", gatD);
        }
    }

    // Check spacing between gates and notches within one gate
    for (std::size_t i = 0; i < poly.size(); ++i)
        for (std::size_t j = i + 1; j < poly.size(); ++j) {
            const Box& a = poly[i]->box;
            const Box& b = poly[j]->box;
            double gap = boxDistance(a, b);
            if (gap >= static_cast<double>(gatB)) continue;
            std::string distance = formatMicrons(static_cast<Coord>(std::lround(gap)));
            if (poly[i]->net != poly[j]->net)
                fail(poly[i]->net, a, "lies " + distance + " um from the poly of gate " + poly[j]->net, "Gat_b", gatB);
            bool overlapX = a.x0 < b.x1 && b.x0 < a.x1, overlapY = a.y0 < b.y1 && b.y0 < a.y1;
            bool facing = (overlapX && (a.y1 < b.y0 || b.y1 < a.y0)) || (overlapY && (a.x1 < b.x0 || b.x1 < a.x0));
            if (gap > 0 && facing && !covered(poly[i]->net, between(a, b)))
                fail(poly[i]->net, a, "leaves a notch of " + distance + " um", "Gat_b", gatB);
        }
}

}  // namespace avdyn
