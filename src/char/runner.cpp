// Parallel ngspice runs
#include "char/runner.hpp"

#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cstring>
#include <map>

#include "geom/error.hpp"

namespace avdyn::characterise {

namespace {

pid_t start(const Job& job, const std::string& ngspice) {
    pid_t pid = ::fork();
    if (pid < 0) throw Error(std::string("cannot start ngspice: ") + std::strerror(errno));
    if (pid == 0) {
        // Child: run in the job's folder with stdout and stderr in files
        if (::chdir(job.folder.c_str()) != 0) ::_exit(126);
        // Keep stderr apart, as its notes can land inside a buffered result line
        int log = ::open("ngspice.log", O_WRONLY | O_CREAT | O_TRUNC, 0644);
        int err = ::open("ngspice.err", O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (log < 0 || err < 0) ::_exit(126);
        ::dup2(log, 1);
        ::dup2(err, 2);
        int none = ::open("/dev/null", O_RDONLY);
        if (none >= 0) ::dup2(none, 0);
        ::execlp(ngspice.c_str(), ngspice.c_str(), "-b", "deck.sp", static_cast<char*>(nullptr));
        ::_exit(127);
    }
    return pid;
}

}  // namespace

std::vector<Failure> runAll(const std::vector<Job>& jobs, const std::string& ngspice, unsigned parallel,
                            const std::function<void(const std::string&)>& progress) {
    if (parallel == 0) parallel = 1;
    std::map<pid_t, std::size_t> running;
    std::vector<Failure> failures;
    std::size_t next = 0, done = 0;
    while (next < jobs.size() || !running.empty()) {
        while (next < jobs.size() && running.size() < parallel) {
            running[start(jobs[next], ngspice)] = next;
            ++next;
        }
        int status = 0;
        pid_t pid = ::waitpid(-1, &status, 0);
        if (pid < 0) throw Error(std::string("waiting for ngspice failed: ") + std::strerror(errno));
        auto found = running.find(pid);
        if (found == running.end()) continue;
        const std::size_t index = found->second;
        const Job& job = jobs[index];
        running.erase(found);
        ++done;
        std::string problem;
        if (WIFEXITED(status) && WEXITSTATUS(status) == 127) problem = "cannot run " + ngspice;
        else if (WIFEXITED(status) && WEXITSTATUS(status) == 126) problem = "cannot enter " + job.folder;
        else if (WIFSIGNALED(status)) problem = "ngspice was killed by signal " + std::to_string(WTERMSIG(status));
        else if (WEXITSTATUS(status) != 0) problem = "ngspice exited with status " + std::to_string(WEXITSTATUS(status));
        if (!problem.empty()) failures.push_back({index, problem});
        if (progress)
            progress(job.label + (problem.empty() ? " done" : " FAILED") + " (" + std::to_string(done) + " of " +
                     std::to_string(jobs.size()) + ")");
    }
    return failures;
}

}  // namespace avdyn::characterise
