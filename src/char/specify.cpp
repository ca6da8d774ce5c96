// ======================================================================
// specify.cpp
// Verilog specify blocks from the characterised tables
// ======================================================================
#include "char/specify.hpp"

#include <cstdio>
#include <sstream>

#include "char/characterise.hpp"
#include "char/liberty.hpp"
#include "geometry/error.hpp"

namespace cilt {

namespace {

std::string delay(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.4f", value);
    return text;
}

}  // namespace

std::string withSpecify(const std::string& model, const std::string& cellGroup, const std::string& libraryName,
                        const std::string& origin)
{
    std::size_t end = model.find("endmodule");
    if (end == std::string::npos || model.find("endmodule", end + 1) != std::string::npos)
        throw Error(origin + ": expected exactly one endmodule");

    // an earlier block goes
    std::string body = model.substr(0, end);
    std::size_t begin = body.find("    specify\n");
    if (begin != std::string::npos) {
        std::size_t close = body.find("endspecify\n", begin);
        if (close == std::string::npos) throw Error(origin + ": specify without endspecify");
        std::size_t comment = body.rfind("\n\n", begin);
        body.erase(comment == std::string::npos ? begin : comment + 1, close + 11 - (comment == std::string::npos ? begin : comment + 1));
    }
    while (body.size() >= 2 && body.substr(body.size() - 2) == "\n\n") body.pop_back();

    const Grid& points = grid();
    std::ostringstream block;
    block << "\n    // written by cilt specify from " << libraryName << ": input transition "
          << points.slews[specifySlew] << " ns, load " << points.loads[specifyLoad] << " pF\n";
    block << "    specify\n";
    for (const TimingValues& values : readTimings(cellGroup, specifySlew, specifyLoad, origin)) {
        const char* polarity = values.sense == "positive_unate" ? "+=>" : values.sense == "negative_unate" ? "-=>" : "=>";
        block << "        ";
        if (!values.condition.empty()) block << "if " << values.condition << " ";
        block << "(" << values.related << " " << polarity << " " << values.output << ") = (";
        if (values.rise >= 0 && values.fall >= 0) block << delay(values.rise) << ", " << delay(values.fall);
        else block << delay(values.rise >= 0 ? values.rise : values.fall);
        block << ");\n";
    }
    block << "    endspecify\n";
    return body + block.str() + model.substr(end);
}

}  // namespace cilt
