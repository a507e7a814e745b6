// Parallel ngspice runs
#pragma once

#include <functional>
#include <string>
#include <vector>

namespace avdyn::characterise {

struct Job {
    std::string folder;     // holds deck.sp, .spiceinit, ngspice.log and ngspice.err
    std::string label;      // for progress lines
};

struct Failure {
    std::size_t job = 0;
    std::string problem;    // how the process ended
};

// Runs ngspice in batch mode in each job's folder, as many at once as parallel allows.
// Every job runs to its end; the jobs whose process failed are returned in the order they ended.
std::vector<Failure> runAll(const std::vector<Job>& jobs, const std::string& ngspice, unsigned parallel,
                            const std::function<void(const std::string&)>& progress);

}  // namespace avdyn::characterise
