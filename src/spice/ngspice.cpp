// ======================================================================
// ngspice.cpp
// ngspice runs in their own folders, and their results
// ======================================================================
#include "spice/ngspice.hpp"

#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <atomic>
#include <chrono>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <mutex>
#include <sstream>
#include <thread>

#include "geometry/error.hpp"

namespace fs = std::filesystem;

namespace cilt {

const std::vector<double>& RunResult::at(const std::string& name) const
{
    auto found = values.find(name);
    if (found == values.end()) throw Error("no figure " + name + " in the run's results");
    return found->second;
}

// ----------------------------------------------------------------------
// Output
// ----------------------------------------------------------------------

RunResult readRunOutput(const std::string& text, const std::map<std::string, std::size_t>& expect,
                        const std::string& folder)
{
    RunResult result;
    std::vector<std::string> all;
    {
        std::istringstream lines(text);
        std::string line;
        while (std::getline(lines, line)) all.push_back(line);
    }

    // A failed dynamic gmin stepping is followed by true gmin stepping, and
    // a failed true one by source stepping. Only where a later one
    // completes, before anything else is printed, is the warning passed.
    auto recovered = [&](std::size_t index) {
        if (all[index].find("gmin stepping failed") == std::string::npos) return false;
        for (std::size_t k = index + 1; k < all.size(); ++k) {
            const std::string& next = all[k];
            if (next.find("Source stepping completed") != std::string::npos) return true;
            if (next.find("True gmin stepping completed") != std::string::npos &&
                all[index].find("Dynamic gmin stepping failed") != std::string::npos)
                return true;
            bool gmin = next.find("gmin stepping failed") != std::string::npos;
            bool starting = next.find("Note: Starting") != std::string::npos;
            if (!gmin && !starting) return false;
        }
        return false;
    };

    int number = 0;
    for (std::size_t index = 0; index < all.size(); ++index) {
        const std::string& line = all[index];
        ++number;
        const std::string where = folder + ": output line " + std::to_string(number);

        // ngspice reports errors and failed measurements this way, yet exits 0
        if (line.find("Error") != std::string::npos || line.find("error:") != std::string::npos ||
            (line.find("failed") != std::string::npos && !recovered(index)))
            throw Error(where + " reports a failure: " + line);
        if (line.rfind("cilt", 0) != 0) continue;

        std::istringstream fields(line);
        std::string tag, name, value, extra;
        fields >> tag >> name >> value;
        if (tag != "cilt" || name.empty() || value.empty() || (fields >> extra))
            throw Error(where + " is not 'cilt NAME VALUE': " + line);
        char* end = nullptr;
        errno = 0;
        double number = std::strtod(value.c_str(), &end);
        if (end == value.c_str() || *end != '\0' || errno != 0 || !std::isfinite(number))
            throw Error(where + ": " + name + " = '" + value + "' is not a finite number");
        if (expect.count(name) == 0) throw Error(where + ": figure " + name + " was not asked for");
        result.values[name].push_back(number);
    }

    for (const auto& [name, count] : expect) {
        std::size_t seen = result.values.count(name) ? result.values.at(name).size() : 0;
        if (seen != count)
            throw Error(folder + ": figure " + name + " reported " + std::to_string(seen) + " times, expected " +
                        std::to_string(count));
    }
    return result;
}

// ----------------------------------------------------------------------
// One run
// ----------------------------------------------------------------------

namespace {

std::string readWhole(const fs::path& path)
{
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void writeFile(const fs::path& path, const std::string& text)
{
    std::ofstream out(path);
    out << text;
    if (!out) throw Error("cannot write " + path.string());
}

RunResult runOne(const RunRequest& request, const SimulatorSetup& setup)
{
    const fs::path folder = request.folder;
    std::error_code ignored;
    fs::remove_all(folder, ignored);
    fs::create_directories(folder);

    // one thread a run, and the device models' compiled code
    std::string init = "set num_threads=1\n";
    for (const std::string& code : setup.modelCode) init += "osdi '" + code + "'\n";
    writeFile(folder / ".spiceinit", init);
    writeFile(folder / "deck.sp", request.deck);

    // wait4 gives the processor time of this run's shell and ngspice alone
    std::string command = "cd '" + folder.string() + "' && " + setup.program + " -b deck.sp > run.log 2>&1";
    const auto started = std::chrono::steady_clock::now();
    pid_t child = fork();
    if (child == -1) throw Error(folder.string() + ": cannot start ngspice");
    if (child == 0) {
        execl("/bin/sh", "sh", "-c", command.c_str(), static_cast<char*>(nullptr));
        _exit(127);
    }
    int status = 0;
    struct rusage usage {};
    pid_t waited;
    do {
        waited = wait4(child, &status, 0, &usage);
    } while (waited == -1 && errno == EINTR);
    const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    if (waited == -1 || !WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw Error(folder.string() + ": ngspice did not finish cleanly (see run.log)");

    RunResult result = readRunOutput(readWhole(folder / "run.log"), request.expect, folder.string());
    result.wallSeconds = wall;
    result.processorSeconds = static_cast<double>(usage.ru_utime.tv_sec + usage.ru_stime.tv_sec) +
                              static_cast<double>(usage.ru_utime.tv_usec + usage.ru_stime.tv_usec) * 1e-6;
    return result;
}

}  // namespace

// ----------------------------------------------------------------------
// Pool
// ----------------------------------------------------------------------

std::vector<RunResult> runAll(const std::vector<RunRequest>& requests, const SimulatorSetup& setup, int workers,
                              const std::function<void(std::size_t, std::size_t)>& progress)
{
    if (workers < 1) throw Error("the worker count must be at least 1");
    std::vector<RunResult> results(requests.size());
    std::atomic<std::size_t> next{0};
    std::atomic<std::size_t> done{0};
    std::atomic<bool> stop{false};
    std::mutex guard;
    std::string failure;

    auto work = [&]() {
        while (!stop) {
            std::size_t index = next++;
            if (index >= requests.size()) return;
            try {
                results[index] = runOne(requests[index], setup);
            } catch (const std::exception& error) {
                std::lock_guard<std::mutex> lock(guard);
                if (failure.empty()) failure = error.what();
                stop = true;
                return;
            }
            std::size_t finished = ++done;
            if (progress) {
                std::lock_guard<std::mutex> lock(guard);
                progress(finished, requests.size());
            }
        }
    };

    std::vector<std::thread> threads;
    int count = std::min<int>(workers, static_cast<int>(std::max<std::size_t>(requests.size(), 1)));
    for (int i = 0; i < count; ++i) threads.emplace_back(work);
    for (std::thread& thread : threads) thread.join();
    if (!failure.empty()) throw Error(failure);
    return results;
}

std::string runTimes(const std::vector<RunRequest>& requests, const std::vector<RunResult>& results)
{
    if (requests.size() != results.size()) throw Error("run times: results do not match the runs");
    std::vector<std::size_t> order(requests.size());
    for (std::size_t k = 0; k < order.size(); ++k) order[k] = k;
    std::stable_sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) {
        return results[a].processorSeconds > results[b].processorSeconds;
    });
    std::ostringstream text;
    text.setf(std::ios::fixed);
    text.precision(2);
    for (std::size_t k : order)
        text << requests[k].folder << "\t" << results[k].wallSeconds << "\t" << results[k].processorSeconds << "\n";
    return text.str();
}

}  // namespace cilt
