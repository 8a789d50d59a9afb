#include "characterize/pool.hpp"

#include <atomic>
#include <chrono>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <mutex>
#include <sstream>
#include <thread>

#include <fcntl.h>
#include <spawn.h>
#include <sys/wait.h>

#include "geometry/base.hpp"

extern char** environ;

namespace culvert {

namespace {

namespace fs = std::filesystem;

void write_file(const fs::path& path, const std::string& text) {
    std::ofstream out(path);
    if (!out || !(out << text))
        throw Error("cannot write " + path.string());
}

// ngspice in the job's folder, its output in run.log there.
std::string run_one(const Job& job) {
    const fs::path folder(job.folder);
    fs::create_directories(folder);
    write_file(folder / "deck.sp", job.deck);
    write_file(folder / ".spiceinit", job.spiceinit);

    posix_spawn_file_actions_t actions;
    posix_spawn_file_actions_init(&actions);
    posix_spawn_file_actions_addchdir_np(&actions, folder.c_str());
    posix_spawn_file_actions_addopen(&actions, 1, "run.log", O_WRONLY | O_CREAT | O_TRUNC, 0644);
    posix_spawn_file_actions_adddup2(&actions, 1, 2);
    posix_spawn_file_actions_addopen(&actions, 0, "/dev/null", O_RDONLY, 0);
    char program[] = "ngspice";
    char batch[] = "-b";
    char deck[] = "deck.sp";
    char* arguments[] = {program, batch, deck, nullptr};
    pid_t child = 0;
    const int started = posix_spawnp(&child, program, &actions, nullptr, arguments, environ);
    posix_spawn_file_actions_destroy(&actions);
    if (started != 0)
        throw Error(job.label + ": cannot start ngspice (" + std::string(std::strerror(started)) + ")");

    int status = 0;
    if (waitpid(child, &status, 0) != child)
        throw Error(job.label + ": lost the ngspice process");
    const std::string log = read_text((folder / "run.log").string(), "the ngspice log");
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw Error(job.label + ": ngspice " +
                    (WIFEXITED(status) ? "exited with " + std::to_string(WEXITSTATUS(status))
                                       : "was killed by signal " + std::to_string(WTERMSIG(status))) +
                    "; see " + (folder / "run.log").string());
    return log;
}

}  // namespace

std::vector<std::string> run_jobs(const std::vector<Job>& jobs, int workers,
                                  const std::function<void(const Job&, double seconds)>& done) {
    if (workers < 1)
        throw Error("the pool needs at least one worker, not " + std::to_string(workers));
    std::vector<std::string> logs(jobs.size());
    std::atomic<std::size_t> next{0};
    std::atomic<bool> stopped{false};
    std::mutex lock;
    std::string first_error;

    auto work = [&]() {
        for (std::size_t k; !stopped && (k = next++) < jobs.size();) {
            const auto start = std::chrono::steady_clock::now();
            try {
                logs[k] = run_one(jobs[k]);
            } catch (const Error& error) {
                std::lock_guard<std::mutex> guard(lock);
                if (first_error.empty())
                    first_error = error.what();
                stopped = true;
                return;
            }
            const std::chrono::duration<double> took = std::chrono::steady_clock::now() - start;
            std::lock_guard<std::mutex> guard(lock);
            done(jobs[k], took.count());
        }
    };

    std::vector<std::thread> threads;
    const int count = static_cast<int>(std::min<std::size_t>(workers, jobs.size()));
    for (int k = 0; k < count; ++k)
        threads.emplace_back(work);
    for (std::thread& thread : threads)
        thread.join();
    if (!first_error.empty())
        throw Error(first_error);
    return logs;
}

}  // namespace culvert
