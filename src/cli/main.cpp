// ======================================================================
// main.cpp
// The cilt command line
// ======================================================================
#include <sched.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <optional>
#include <sstream>
#include <string>
#include <thread>
#include <vector>

#include <CLI/CLI.hpp>
#include <fmt/core.h>

#include "cells/library.hpp"
#include "char/characterise.hpp"
#include "char/liberty.hpp"
#include "char/specify.hpp"
#include "gds/gds_writer.hpp"
#include "geometry/error.hpp"
#include "lef/lef_writer.hpp"
#include "pipe/pipe.hpp"
#include "tech/kit.hpp"
#include "tech/row_template.hpp"

namespace fs = std::filesystem;
using namespace cilt;

namespace {

const char* siteName = "cilt_hv";

// Outputs are staged beside their targets and renamed only when every one is ready,
// so a failure leaves no partial file behind.
class OutputSet {
public:
    void add(const std::string& path, const std::string& bytes) { files_.push_back({path, bytes}); }

    void commit()
    {
        std::vector<std::string> staged;
        try {
            for (const auto& [path, bytes] : files_) {
                fs::path target(path);
                if (target.has_parent_path()) fs::create_directories(target.parent_path());
                std::string temporary = path + ".partial";
                std::ofstream stream(temporary, std::ios::binary);
                if (!stream) throw Error("cannot write " + path);
                stream.write(bytes.data(), static_cast<std::streamsize>(bytes.size()));
                stream.close();
                if (!stream) throw Error("cannot write " + path);
                staged.push_back(temporary);
            }
        } catch (...) {
            for (const std::string& temporary : staged) fs::remove(temporary);
            throw;
        }
        for (const auto& [path, bytes] : files_) fs::rename(path + ".partial", path);
    }

private:
    std::vector<std::pair<std::string, std::string>> files_;
};

std::string shapeListing(const Cell& cell, const LayerTable& layers)
{
    std::string text;
    for (const Shape& shape : cell.shapes()) {
        LayerKey key = layers.lookup(shape.layer);
        text += fmt::format("BOUNDARY {} {} {} {} {} {}\n", key.layer, key.datatype, shape.rect.x0, shape.rect.y0,
                            shape.rect.x1, shape.rect.y1);
    }
    for (const Label& label : cell.labels()) {
        LayerKey key = layers.lookup(label.layer);
        text += fmt::format("TEXT {} {} {} {} {}\n", key.layer, key.datatype, label.x, label.y, label.text);
    }
    return text;
}

struct Setup {
    Kit kit;
    RowTemplate rows;
};

Setup openKit(const std::string& kitName, const std::string& pdkRoot)
{
    Setup setup{Kit::open(kitName, pdkRoot), {}};
    setup.rows = RowTemplate::derive(setup.kit.rules(), setup.kit.pitches());
    refuse(setup.rows.check(setup.kit.rules()), "row template");
    return setup;
}

std::string readText(const std::string& path)
{
    std::ifstream in(path);
    if (!in) throw Error("cannot read " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// the processors this process may run on, as taskset or a container sets them
int processorsAvailable()
{
    cpu_set_t set;
    CPU_ZERO(&set);
    if (sched_getaffinity(0, sizeof(set), &set) == 0 && CPU_COUNT(&set) > 0) return CPU_COUNT(&set);
    return static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
}

// every corner's library, with the given cells characterised again
void characteriseCells(const std::string& kitName, const std::string& pdkRoot, bool all,
                       std::vector<std::string> cells, const std::string& cornerText, const std::string& netlists,
                       const std::string& libDirectory, const std::string& runDirectory, int workers,
                       double fixedStep)
{
    if (all == !cells.empty()) throw Error("char needs exactly one of --cell and --all");
    if (workers < 1) throw Error("--jobs must be at least 1");
    if (all)
        for (const CellPlan& plan : cellPlans()) cells.push_back(plan.name);

    std::vector<const Corner*> chosen = findCorners(cornerText);

    Setup setup = openKit(kitName, pdkRoot);
    CellContext context{setup.kit.rules(), setup.rows};

    // every input is checked before the first run
    std::vector<const CellPlan*> plans;
    for (const std::string& cell : cells) {
        plans.push_back(&findPlan(cell));
        if (!fs::exists(netlists + "/" + cell + ".spice"))
            throw Error("no netlist " + netlists + "/" + cell + ".spice (run signoff extract signoff/cilt.toml " + cell +
                        ")");
    }
    std::map<std::string, LibraryText> existing;
    for (const Corner* corner : chosen) {
        std::string path = libDirectory + "/" + libraryName(*corner) + ".lib";
        existing[corner->name] = fs::exists(path) ? readLibrary(readText(path), path) : LibraryText{};
    }

    // Every cell at every corner shares one pool, the largest cells first,
    // so no corner waits for the last runs of another. The routes' states
    // are saved first, and every other run starts from one of them.
    struct Job {
        const CellPlan* plan;
        const Corner* corner;
        double area;
        CharacteriseSetup setup;
        std::size_t firstState;
        std::size_t stateCount;
        std::size_t first;
        std::size_t count;
    };
    std::vector<const CellPlan*> order = plans;
    std::stable_sort(order.begin(), order.end(), [](const CellPlan* a, const CellPlan* b) {
        return a->groups.size() + a->checks.size() > b->groups.size() + b->checks.size();
    });
    std::vector<Job> jobs;
    std::vector<StateRequest> states;
    for (const CellPlan* plan : order) {
        Cell drawn = drawCell(context, plan->name);
        double area = toUm(drawn.width()) * toUm(drawn.height());
        const std::string netlist = netlists + "/" + plan->name + ".spice";
        const std::vector<std::string> nodes = cellNodes(readText(netlist), *plan, netlist);
        for (const Corner* corner : chosen) {
            CharacteriseSetup run;
            run.netlist = fs::absolute(netlist).string();
            run.runFolder = fs::absolute(runDirectory).string();
            run.deviceModels = setup.kit.files().deviceModels;
            run.fixedStep = fixedStep;
            std::vector<StateRequest> planned = planStates(*plan, *corner, run, nodes);
            jobs.push_back({plan, corner, area, run, states.size(), planned.size(), 0, 0});
            states.insert(states.end(), planned.begin(), planned.end());
        }
    }
    SimulatorSetup simulator;
    simulator.modelCode = setup.kit.files().modelCode;
    auto progress = [](const char* what) {
        return [what](std::size_t done, std::size_t planned) {
            if (done % 20 == 0 || done == planned)
                std::cerr << "cilt char: " << done << " of " << planned << " " << what << "\n";
        };
    };
    std::vector<RunRequest> stateRuns;
    for (const StateRequest& state : states) stateRuns.push_back(state.run);
    std::vector<RunResult> saved = runAll(stateRuns, simulator, workers, progress("saved states"));

    std::vector<RunRequest> requests;
    for (Job& job : jobs) {
        StateBank bank;
        for (std::size_t k = job.firstState; k < job.firstState + job.stateCount; ++k)
            bank[states[k].key] = restoreLines(*job.plan, *job.corner, states[k], saved[k]);
        std::vector<RunRequest> planned = planRuns(*job.plan, *job.corner, job.setup, bank);
        job.first = requests.size();
        job.count = planned.size();
        requests.insert(requests.end(), planned.begin(), planned.end());
    }
    std::vector<RunResult> results = runAll(requests, simulator, workers, progress("runs"));

    // each run's wall and processor time, the longest first
    {
        std::vector<RunRequest> all = stateRuns;
        all.insert(all.end(), requests.begin(), requests.end());
        std::vector<RunResult> found = saved;
        found.insert(found.end(), results.begin(), results.end());
        std::ofstream times(fs::path(runDirectory) / "runs.tsv");
        times << runTimes(all, found);
        if (!times) throw Error("cannot write " + runDirectory + "/runs.tsv");
    }

    OutputSet outputs;
    for (const Corner* corner : chosen) {
        std::map<std::string, std::string> groups;
        for (const Job& job : jobs) {
            if (job.corner != corner) continue;
            auto begin = static_cast<std::ptrdiff_t>(job.first), end = static_cast<std::ptrdiff_t>(job.first + job.count);
            std::vector<RunRequest> runs(requests.begin() + begin, requests.begin() + end);
            std::vector<RunResult> found(results.begin() + begin, results.begin() + end);
            groups[job.plan->name] = cellGroup(*job.plan, assemble(*job.plan, *corner, job.area, runs, found));
        }
        outputs.add(libDirectory + "/" + libraryName(*corner) + ".lib",
                    composeLibrary(*corner, groups, existing[corner->name]));
    }

    outputs.commit();
}

// specify blocks of every cell of a library that has a model in the folder
void writeSpecify(const std::string& libraryPath, const std::string& modelDirectory)
{
    LibraryText library = readLibrary(readText(libraryPath), libraryPath);
    OutputSet outputs;
    for (const auto& [cell, group] : library.cells) {
        std::string path = modelDirectory + "/" + cell + "/" + cell + ".v";
        if (group.find("timing ()") == std::string::npos) continue;
        outputs.add(path, withSpecify(readText(path), group, fs::path(libraryPath).filename().string(), path));
    }
    outputs.commit();
}

// The bench deck, the runs at every corner and their table; a ring's
// when `steps` is given.
void pipeline(const std::string& kitName, const std::string& pdkRoot, int stages, const std::string& structure,
              const std::optional<int>& steps, bool measure, const std::string& benchPath,
              const std::string& cornerText, const std::string& netlists, const std::string& runDirectory, int workers)
{
    if (!measure && benchPath.empty()) throw Error("pipe needs --measure, --bench FILE or both");

    // every input is checked before anything is written or run
    checkStructure(structure);
    std::string bench = steps ? ringBench(stages, *steps) : pipeBench(stages, structure);
    std::vector<const Corner*> chosen;
    PipeSetup setup;
    SimulatorSetup simulator;
    if (measure) {
        chosen = findCorners(cornerText);
        if (workers < 1) throw Error("--jobs must be at least 1");
        checkPipeNetlists(netlists);
        Kit kit = Kit::open(kitName, pdkRoot);
        setup.deviceModels = kit.files().deviceModels;
        setup.netlists = netlists;
        setup.runFolder = runDirectory;
        simulator.modelCode = kit.files().modelCode;
    }

    if (!benchPath.empty()) {
        OutputSet outputs;
        outputs.add(benchPath, bench);
        outputs.commit();
    }

    if (measure) {
        auto progress = [](std::size_t done, std::size_t planned) {
            std::cerr << "cilt pipe: " << done << " of " << planned << " runs\n";
        };
        if (steps)
            std::cout << ringTable(measureRing(stages, *steps, chosen, setup, simulator, workers, progress));
        else
            std::cout << pipeTable(measurePipe(stages, structure, chosen, setup, simulator, workers, progress));
    }
}

}  // namespace

int main(int argc, char** argv)
{
    CLI::App app{"cilt: clockless interface library for IHP SG13G2"};
    app.require_subcommand(1);

    const char* environmentRoot = std::getenv("PDK_ROOT");
    std::string pdkRoot = environmentRoot ? environmentRoot : "";
    std::string kitName = "ihp-sg13g2";
    app.add_option("--pdk-root", pdkRoot, "kit root (default: $PDK_ROOT)");
    app.add_option("--kit", kitName, "kit name")->capture_default_str();

    // gen
    CLI::App* gen = app.add_subcommand("gen", "draw cells: GDS, LEF and a shape listing");
    std::string cellName;
    std::string sizeText;
    std::string gdsPath;
    std::string lefPath;
    std::string listingPath;
    bool all = false;
    std::string gdsDirectory;
    std::string lefDirectory;
    gen->add_option("--cell", cellName, "cell to draw");
    gen->add_option("--size", sizeText, "device sizes in um, such as wn=1.2,wp=2.4");
    gen->add_option("-o,--output", gdsPath, "GDS file of the cell");
    gen->add_option("--lef", lefPath, "LEF file of the cell");
    gen->add_option("--shapes", listingPath, "listing of every shape and label written");
    gen->add_flag("--all", all, "every cell at its default size, and the site LEF");
    gen->add_option("--gds-dir", gdsDirectory, "folder for --all GDS files");
    gen->add_option("--lef-dir", lefDirectory, "folder for --all LEF files");

    // template
    CLI::App* tmpl = app.add_subcommand("template", "print the row template with its rules");

    // char
    CLI::App* chr = app.add_subcommand("char", "characterise cells into Liberty");
    std::vector<std::string> charCells;
    bool charAll = false;
    std::string cornerText = "typ,slow";
    std::string netlistDirectory = "build/extracted";
    std::string libDirectory = "lib";
    std::string runDirectory = "build/char";
    int workers = processorsAvailable();
    chr->add_option("--cell", charCells, "cell to characterise (repeat, or a comma list)")->delimiter(',');
    chr->add_flag("--all", charAll, "every cell with a characterisation plan");
    chr->add_option("--corners", cornerText, "corners, such as typ,slow")->capture_default_str();
    chr->add_option("--netlists", netlistDirectory, "folder of the extracted CELL.spice")->capture_default_str();
    chr->add_option("--lib-dir", libDirectory, "folder of the Liberty files")->capture_default_str();
    chr->add_option("--runs", runDirectory, "folder of the ngspice run folders")->capture_default_str();
    chr->add_option("-j,--jobs", workers, "ngspice runs at once (default: the processors it may use)");
    double fixedStep = 0;
    chr->add_option("--fixed-step", fixedStep,
                    "a fixed largest step in s for delay and pin runs, such as 2e-12, to make a reference library")
        ->check(CLI::PositiveNumber);

    // specify
    CLI::App* spec = app.add_subcommand("specify", "write Verilog specify blocks from a Liberty file");
    std::string specifyLibrary = "lib/cilt_typ.lib";
    std::string modelDirectory = "cells";
    spec->add_option("--lib", specifyLibrary, "Liberty file")->capture_default_str();
    spec->add_option("--models", modelDirectory, "folder of CELL/CELL.v")->capture_default_str();

    // pipe
    CLI::App* pipe = app.add_subcommand("pipe", "write an open pipeline's or a ring's bench, and measure its cycle");
    int pipeStages = 0;
    int pipeSteps = 0;
    std::string pipeStructure = "ptdr1";
    bool pipeMeasure = false;
    std::string pipeBenchPath;
    std::string pipeCornerText = "typ,slow";
    std::string pipeNetlists = "build/extracted";
    std::string pipeRuns = "build/pipe";
    int pipeWorkers = processorsAvailable();
    pipe->add_option("--stages", pipeStages, "stage count: at least 4, and even for an open pipeline")->required();
    pipe->add_option("--structure", pipeStructure, "pipeline structure")->capture_default_str();
    CLI::Option* pipeRing =
        pipe->add_option("--ring", pipeSteps, "a closed ring of this many phase steps, such as 3 with --stages 8");
    pipe->add_flag("--measure", pipeMeasure,
                   "run the pipeline at each corner, print the table, and write each corner's figures to "
                   "RUNS/pipeN_CORNER.figures (ringNkK_CORNER.figures for a ring), a 'name value' line each, "
                   "sorted by name");
    pipe->add_option("--bench", pipeBenchPath, "bench deck to write, such as benches/pipe8.sp");
    pipe->add_option("--corners", pipeCornerText, "corners, such as typ,slow")->capture_default_str();
    pipe->add_option("--netlists", pipeNetlists, "folder of the extracted CELL.spice")->capture_default_str();
    pipe->add_option("--runs", pipeRuns, "folder of the ngspice run folders")->capture_default_str();
    pipe->add_option("-j,--jobs", pipeWorkers, "ngspice runs at once (default: the processors it may use)");

    CLI11_PARSE(app, argc, argv);

    try {
        if (gen->parsed()) {
            if (all == !cellName.empty()) throw Error("gen needs exactly one of --cell and --all");
            Setup setup = openKit(kitName, pdkRoot);
            CellContext context{setup.kit.rules(), setup.rows};
            OutputSet outputs;

            if (all) {
                if (gdsDirectory.empty() || lefDirectory.empty())
                    throw Error("gen --all needs --gds-dir and --lef-dir");
                if (!sizeText.empty() || !gdsPath.empty() || !lefPath.empty() || !listingPath.empty())
                    throw Error("gen --all takes no --size, --output, --lef or --shapes");
                outputs.add(lefDirectory + "/" + siteName + ".lef", writeSiteLef(setup.rows, siteName));
                for (const CellGenerator& generator : cellGenerators()) {
                    Cell cell = drawCell(context, generator.name);
                    outputs.add(gdsDirectory + "/" + cell.name() + ".gds",
                                writeGds({&cell}, setup.kit.layers(), cell.name()));
                    outputs.add(lefDirectory + "/" + cell.name() + ".lef", writeCellLef(cell, siteName));
                }
            } else {
                if (gdsPath.empty()) throw Error("gen --cell needs -o FILE.gds");
                Cell cell = drawCell(context, cellName, parseSizes(sizeText));
                outputs.add(gdsPath, writeGds({&cell}, setup.kit.layers(), cell.name()));
                if (!lefPath.empty()) outputs.add(lefPath, writeCellLef(cell, siteName));
                if (!listingPath.empty()) outputs.add(listingPath, shapeListing(cell, setup.kit.layers()));
            }
            outputs.commit();
        } else if (tmpl->parsed()) {
            Setup setup = openKit(kitName, pdkRoot);
            std::cout << setup.rows.table(setup.kit.rules());
        } else if (chr->parsed()) {
            characteriseCells(kitName, pdkRoot, charAll, charCells, cornerText, netlistDirectory, libDirectory,
                              runDirectory, workers, fixedStep);
        } else if (spec->parsed()) {
            writeSpecify(specifyLibrary, modelDirectory);
        } else if (pipe->parsed()) {
            std::optional<int> steps;
            if (pipeRing->count() > 0) steps = pipeSteps;
            pipeline(kitName, pdkRoot, pipeStages, pipeStructure, steps, pipeMeasure, pipeBenchPath, pipeCornerText,
                     pipeNetlists, pipeRuns, pipeWorkers);
        }
    } catch (const Error& failure) {
        std::cerr << "cilt: error: " << failure.what() << "\n";
        return 1;
    } catch (const std::exception& failure) {
        std::cerr << "cilt: error: " << failure.what() << "\n";
        return 1;
    }
    return 0;
}
