// ======================================================================
// geometry.cpp
// Integer-nanometre rectangles, labels, pins and cells
// ======================================================================
#include "geometry/geometry.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "geometry/error.hpp"

namespace cilt {

Coord toNm(double micrometres) { return static_cast<Coord>(std::llround(micrometres * 1000.0)); }

double toUm(Coord nanometres) { return static_cast<double>(nanometres) / 1000.0; }

std::string formatUm(Coord nanometres)
{
    // three decimals, trailing zeros kept to two places
    char text[64];
    const char* sign = nanometres < 0 ? "-" : "";
    Coord magnitude = nanometres < 0 ? -nanometres : nanometres;
    std::snprintf(text, sizeof text, "%s%lld.%03lld", sign, static_cast<long long>(magnitude / 1000),
                  static_cast<long long>(magnitude % 1000));
    std::string result = text;
    if (result.back() == '0') result.pop_back();
    return result;
}

Coord roundUp(Coord value, Coord step)
{
    Coord quotient = value / step;
    if (quotient * step < value) ++quotient;
    return quotient * step;
}

Coord roundDown(Coord value, Coord step)
{
    Coord quotient = value / step;
    if (quotient * step > value) --quotient;
    return quotient * step;
}

// ----------------------------------------------------------------------
// Rectangles
// ----------------------------------------------------------------------

bool Rect::overlaps(const Rect& other) const
{
    return x0 < other.x1 && other.x0 < x1 && y0 < other.y1 && other.y0 < y1;
}

Rect Rect::unite(const Rect& other) const
{
    return {std::min(x0, other.x0), std::min(y0, other.y0), std::max(x1, other.x1),
            std::max(y1, other.y1)};
}

bool Rect::operator==(const Rect& other) const
{
    return x0 == other.x0 && y0 == other.y0 && x1 == other.x1 && y1 == other.y1;
}

Rect centredRect(Coord cx, Coord cy, Coord width, Coord height)
{
    return {cx - width / 2, cy - height / 2, cx - width / 2 + width, cy - height / 2 + height};
}

// ----------------------------------------------------------------------
// Cells
// ----------------------------------------------------------------------

Cell::Cell(std::string name, Coord width, Coord height, Coord grid)
    : name_(std::move(name)), width_(width), height_(height), grid_(grid)
{
    if (grid_ <= 0) throw Error("cell " + name_ + ": grid must be positive");
    if (width_ <= 0 || height_ <= 0)
        throw Error("cell " + name_ + ": outline " + formatUm(width_) + " by " + formatUm(height_) +
                    " um is empty");
    checkGrid({0, 0, width_, height_}, "outline");
}

void Cell::checkGrid(const Rect& rect, const std::string& what) const
{
    for (Coord value : {rect.x0, rect.y0, rect.x1, rect.y1}) {
        if (value % grid_ != 0)
            throw Error("cell " + name_ + ": " + what + " edge at " + formatUm(value) +
                        " um is off the " + formatUm(grid_) + " um grid");
    }
}

void Cell::add(const std::string& layer, const Rect& rect)
{
    if (rect.empty()) throw Error("cell " + name_ + ": empty shape on " + layer);
    checkGrid(rect, layer);
    shapes_.push_back({layer, rect});
}

void Cell::addMetal1(const Rect& rect, const std::string& net)
{
    add("Metal1.drawing", rect);
    metal1_.emplace_back(net, rect);
}

void Cell::addPin(const std::string& name, PinDirection direction, PinUse use,
                  const std::vector<Rect>& access)
{
    for (const Pin& pin : pins_)
        if (pin.name == name) throw Error("cell " + name_ + ": pin " + name + " given twice");
    if (access.empty()) throw Error("cell " + name_ + ": pin " + name + " has no shape");

    // every access shape must sit on the pin's own Metal1
    for (const Rect& rect : access) {
        bool covered = false;
        for (const auto& [net, metal] : metal1_)
            if (net == name && metal.x0 <= rect.x0 && metal.y0 <= rect.y0 && metal.x1 >= rect.x1 &&
                metal.y1 >= rect.y1)
                covered = true;
        if (!covered)
            throw Error("cell " + name_ + ": pin " + name + " shape is not on its own Metal1");
        add("Metal1.pin", rect);
    }
    pins_.push_back({name, direction, use, access});
}

void Cell::addLabel(const std::string& layer, const std::string& text, Coord x, Coord y)
{
    checkGrid({x, y, x, y}, "label " + text);
    labels_.push_back({layer, text, x, y});
}

std::vector<Rect> Cell::metal1Of(const std::string& net) const
{
    std::vector<Rect> result;
    for (const auto& [owner, rect] : metal1_)
        if (owner == net) result.push_back(rect);
    return result;
}

std::vector<std::string> Cell::metal1Nets() const
{
    std::vector<std::string> nets;
    for (const auto& entry : metal1_)
        if (std::find(nets.begin(), nets.end(), entry.first) == nets.end())
            nets.push_back(entry.first);
    return nets;
}

}  // namespace cilt
