// ======================================================================
// ngspice.hpp
// ngspice runs in their own folders, and their results
// ======================================================================
#pragma once

#include <functional>
#include <map>
#include <string>
#include <vector>

namespace cilt {

// Every figure that a deck reports is echoed on a line of its own as
// "cilt NAME VALUE". A name may be reported several times, once for each
// point of a table, and keeps the order of the run.
struct RunResult {
    std::map<std::string, std::vector<double>> values;
    double wallSeconds = 0;
    double processorSeconds = 0;  // user plus system of the run's processes

    const std::vector<double>& at(const std::string& name) const;
};

struct RunRequest {
    std::string folder;                        // the run's own folder, made fresh
    std::string deck;                          // whole deck text
    std::map<std::string, std::size_t> expect;  // each name and how often it must appear
};

struct SimulatorSetup {
    std::string program = "ngspice";
    std::vector<std::string> modelCode;  // OSDI files loaded in .spiceinit
};

// Reads the output of a run. Refuses an unparsed "cilt" line, a value that
// is no finite number, an ngspice error line, a name reported a different
// number of times than expected, and a name not asked for.
RunResult readRunOutput(const std::string& text, const std::map<std::string, std::size_t>& expect,
                        const std::string& folder);

// Runs the requests on a pool of `workers` ngspice processes, one thread
// each. The first failure stops the pool and is thrown with its run folder
// named. `progress` is called with runs done and runs planned.
std::vector<RunResult> runAll(const std::vector<RunRequest>& requests, const SimulatorSetup& setup, int workers,
                              const std::function<void(std::size_t, std::size_t)>& progress = {});

// One line a run: folder, wall and processor seconds, the longest first
std::string runTimes(const std::vector<RunRequest>& requests, const std::vector<RunResult>& results);

}  // namespace cilt
