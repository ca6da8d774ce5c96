// ======================================================================
// geometry.hpp
// Integer-nanometre rectangles, labels, pins and cells
// ======================================================================
#pragma once

#include <cstdint>
#include <string>
#include <vector>

namespace cilt {

using Coord = std::int64_t;  // nanometres

// conversions
Coord toNm(double micrometres);
double toUm(Coord nanometres);
std::string formatUm(Coord nanometres);

Coord roundUp(Coord value, Coord step);
Coord roundDown(Coord value, Coord step);

// ----------------------------------------------------------------------
// Rectangles
// ----------------------------------------------------------------------

struct Rect {
    Coord x0 = 0;
    Coord y0 = 0;
    Coord x1 = 0;
    Coord y1 = 0;

    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    bool empty() const { return x1 <= x0 || y1 <= y0; }
    bool contains(Coord x, Coord y) const { return x >= x0 && x <= x1 && y >= y0 && y <= y1; }
    bool overlaps(const Rect& other) const;
    Rect grown(Coord dx, Coord dy) const { return {x0 - dx, y0 - dy, x1 + dx, y1 + dy}; }
    Rect unite(const Rect& other) const;
    bool operator==(const Rect& other) const;
};

Rect centredRect(Coord cx, Coord cy, Coord width, Coord height);

// ----------------------------------------------------------------------
// Cell contents
// ----------------------------------------------------------------------

struct Shape {
    std::string layer;  // kit layer name, such as Activ.drawing
    Rect rect;
};

struct Label {
    std::string layer;
    std::string text;
    Coord x = 0;
    Coord y = 0;
};

enum class PinDirection { Input, Output, Inout };
enum class PinUse { Signal, Power, Ground };

struct Pin {
    std::string name;
    PinDirection direction = PinDirection::Input;
    PinUse use = PinUse::Signal;
    std::vector<Rect> access;  // Metal1 shapes offered to the router
};

enum class CellClass { Core, WellTap, Spacer };

class Cell {
public:
    Cell(std::string name, Coord width, Coord height, Coord grid);

    const std::string& name() const { return name_; }
    Coord width() const { return width_; }
    Coord height() const { return height_; }
    Coord grid() const { return grid_; }
    CellClass cellClass() const { return class_; }
    void setCellClass(CellClass value) { class_ = value; }

    void add(const std::string& layer, const Rect& rect);
    void addMetal1(const Rect& rect, const std::string& net);
    void addPin(const std::string& name, PinDirection direction, PinUse use,
                const std::vector<Rect>& access);
    void addLabel(const std::string& layer, const std::string& text, Coord x, Coord y);

    const std::vector<Shape>& shapes() const { return shapes_; }
    const std::vector<Label>& labels() const { return labels_; }
    const std::vector<Pin>& pins() const { return pins_; }

    // Metal1 drawn for a net ("" for cell-internal wiring)
    std::vector<Rect> metal1Of(const std::string& net) const;
    std::vector<std::string> metal1Nets() const;

private:
    void checkGrid(const Rect& rect, const std::string& what) const;

    std::string name_;
    Coord width_;
    Coord height_;
    Coord grid_;
    CellClass class_ = CellClass::Core;
    std::vector<Shape> shapes_;
    std::vector<Label> labels_;
    std::vector<Pin> pins_;
    std::vector<std::pair<std::string, Rect>> metal1_;
};

}  // namespace cilt
