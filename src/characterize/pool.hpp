#pragma once

#include <functional>
#include <string>
#include <vector>

namespace culvert {

// One ngspice run in a folder of its own.
struct Job {
    std::string folder;
    std::string deck;       // written as deck.sp
    std::string spiceinit;  // written as .spiceinit
    std::string label;      // cell, arc and corner, for messages
};

// Runs `ngspice -b deck.sp` in every job's folder, at most workers at a time, and returns each run's
// output (run.log) in the order of the jobs. A run that cannot start or exits non-zero stops the
// pool: no further job starts, and an Error names the first failed job. done is called once for
// every finished job, from one thread at a time.
std::vector<std::string> run_jobs(const std::vector<Job>& jobs, int workers,
                                  const std::function<void(const Job&, double seconds)>& done);

}  // namespace culvert
