// Parallel ngspice runs
#pragma once

#include <functional>
#include <string>
#include <vector>

namespace avdyn::characterise {

struct Job {
    std::string folder;     // holds deck.sp, .spiceinit and ngspice.log
    std::string label;      // for progress lines
};

// Runs ngspice in batch mode in each job's folder, as many at once as jobs allows.
// Every job runs to its end; the first failure is then thrown with its log named.
void runAll(const std::vector<Job>& jobs, const std::string& ngspice, unsigned parallel,
            const std::function<void(const std::string&)>& progress);

}  // namespace avdyn::characterise
