// ======================================================================
// matrix.hpp
// Gate-matrix placement and channel wiring of a cell
// ======================================================================
#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "cells/library.hpp"
#include "geometry/geometry.hpp"

namespace cilt {

// One diffusion run in each band, written left to right as alternating nodes
// and gates: "VSS B . A n". A node is a net (contacted), "." (a series node
// inside a stack, uncontacted) or "|" (no diffusion). A gate is a net or "-"
// (no device in this band). Gate k of the NMOS string shares its column with
// gate k of the PMOS string.
struct MatrixRun {
    std::string nmos;
    std::string pmos;
    Coord widthN = 0;
    Coord widthP = 0;
    Coord lengthN = 0;  // 0 takes the template's length
    Coord lengthP = 0;
};

struct MatrixPin {
    std::string net;
    PinDirection direction = PinDirection::Input;
};

struct MatrixCell {
    std::string name;
    std::vector<MatrixRun> runs;
    std::vector<MatrixPin> pins;
};

// Sizes of a kept-node cell: term stacks, input complements, outputs and
// the keeper's widths and lengths, read from the cell's size list
struct KeptSizes {
    Coord wn, wp, wni, wpi, wno, wpo;
    Coord kwn, kwp, kln, klp;
};

KeptSizes keptSizes(const Sizes& sizes);

// A set of indices below a fixed size, one bit each, as the channel search
// keeps its options. An index outside the set is refused, and so is a pair
// of sets of different sizes.
class IndexSet {
public:
    IndexSet() = default;
    explicit IndexSet(std::size_t size) : size_(size), words_((size + 63) / 64, 0) {}

    void insert(int index)
    {
        if (outside(index)) refuseIndex(index);
        words_[index / 64] |= bit(index);
    }
    void erase(int index)
    {
        if (outside(index)) refuseIndex(index);
        words_[index / 64] &= ~bit(index);
    }
    bool contains(int index) const { return !outside(index) && (words_[index / 64] & bit(index)) != 0; }
    void unite(const IndexSet& other)
    {
        if (other.size_ != size_) refuseSizes(other);
        for (std::size_t w = 0; w < words_.size(); ++w) words_[w] |= other.words_[w];
    }
    bool meets(const IndexSet& other) const
    {
        if (other.size_ != size_) refuseSizes(other);
        for (std::size_t w = 0; w < words_.size(); ++w)
            if (words_[w] & other.words_[w]) return true;
        return false;
    }

private:
    bool outside(int index) const { return index < 0 || static_cast<std::size_t>(index) >= size_; }
    static std::uint64_t bit(int index) { return std::uint64_t{1} << (index % 64); }
    [[noreturn]] void refuseIndex(int index) const;
    [[noreturn]] void refuseSizes(const IndexSet& other) const;

    std::size_t size_ = 0;
    std::vector<std::uint64_t> words_;
};

// Places the runs side by side, then wires every net on a Metal1 trunk in the
// channel between the bands. A diffusion contact reaches its trunk straight up
// or down in Metal1 where no other trunk is in the way, and over a Metal2 jump
// where one is. Refuses, with the rule or the shortage named, what it cannot draw.
Cell drawMatrix(const CellContext& context, const MatrixCell& spec);

}  // namespace cilt
