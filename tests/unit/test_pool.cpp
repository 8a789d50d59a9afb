#define BOOST_TEST_MODULE test_pool
#include <boost/test/unit_test.hpp>

#include "support.hpp"

#include <filesystem>
#include <set>
#include <string>
#include <vector>

#include <unistd.h>

#include "characterize/pool.hpp"

using namespace culvert;
using namespace culvert::testing;

namespace fs = std::filesystem;

namespace {

fs::path scratch(const std::string& name) {
    const fs::path path = fs::temp_directory_path() / ("culvert_pool_" + std::to_string(getpid()) + "_" + name);
    fs::remove_all(path);
    return path;
}

// A divider whose middle node is ratio of 1 V.
Job divider(const fs::path& folder, int upper, int lower) {
    Job job;
    job.folder = folder.string();
    job.label = "divider " + std::to_string(upper) + "/" + std::to_string(lower);
    job.deck = "* divider\nv1 a 0 1\nr1 a b " + std::to_string(upper) + "k\nr2 b 0 " + std::to_string(lower) +
               "k\n.control\nset num_threads=1\nop\nlet middle = v(b)\necho \"middle $&middle\"\n.endc\n.end\n";
    return job;
}

}  // namespace

BOOST_AUTO_TEST_CASE(jobs_return_their_logs_in_order) {
    const fs::path root = scratch("order");
    const std::vector<Job> jobs = {divider(root / "a", 1, 1), divider(root / "b", 3, 1), divider(root / "c", 1, 3)};
    std::set<std::string> finished;
    const std::vector<std::string> logs =
        run_jobs(jobs, 2, [&](const Job& job, double) { finished.insert(job.label); });
    BOOST_REQUIRE_EQUAL(logs.size(), 3u);
    BOOST_TEST(holds(logs[0], "middle 0.5"));
    BOOST_TEST(holds(logs[1], "middle 0.25"));
    BOOST_TEST(holds(logs[2], "middle 0.75"));
    BOOST_TEST(finished.size() == 3u);
    BOOST_TEST(fs::exists(root / "b" / "deck.sp"));
    BOOST_TEST(fs::exists(root / "b" / "run.log"));
    fs::remove_all(root);
}

BOOST_AUTO_TEST_CASE(failed_run_stops_the_pool) {
    const fs::path root = scratch("failed");
    Job broken = divider(root / "broken", 1, 1);
    broken.label = "broken divider";
    broken.deck = "* broken\nv1 a 0 1\nxmissing a 0 nosuch\n.control\nop\n.endc\n.end\n";
    const std::string message = error_of([&] { run_jobs({broken}, 1, [](const Job&, double) {}); });
    BOOST_TEST(holds(message, "broken divider: ngspice exited with"));
    BOOST_TEST(holds(message, "run.log"));
    BOOST_TEST(holds(error_of([] { run_jobs({}, 0, [](const Job&, double) {}); }), "at least one worker"));
    fs::remove_all(root);
}
