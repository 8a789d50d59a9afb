#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <thread>

#include "characterize/characterize.hpp"
#include "geometry/base.hpp"
#include "main/commands.hpp"
#include "views/liberty.hpp"

namespace culvert {

namespace fs = std::filesystem;

void characterize_command(const std::vector<std::string>& words) {
    CharacterizeOptions options;
    options.workers = static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
    options.progress = &std::cout;
    for (std::size_t i = 0; i < words.size(); ++i) {
        const std::string& word = words[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= words.size())
                throw Error(word + " needs a value");
            return words[++i];
        };
        if (word == "-j") {
            const std::string count = value();
            try {
                std::size_t used = 0;
                options.workers = std::stoi(count, &used);
                if (used != count.size() || options.workers < 1)
                    throw std::invalid_argument(count);
            } catch (const std::exception&) {
                throw Error("-j needs a whole number of at least 1, not " + count);
            }
        } else if (word == "--cells") {
            options.cells = value();
        } else if (word == "--out") {
            options.build = value();
        } else if (word == "--only") {
            options.only.push_back(value());
        } else if (!word.empty() && word[0] == '-') {
            throw Error("unknown option " + word);
        } else if (options.config.empty()) {
            options.config = word;
        } else {
            throw Error("culvert characterize takes one configuration, not also " + word);
        }
    }
    if (options.config.empty())
        throw Error("culvert characterize needs a signoff configuration");
    const char* root = std::getenv("PDK_ROOT");
    options.pdk_root = root ? root : "";

    // Stale libraries go first, so that a failed run leaves none behind.
    const fs::path folder = fs::path(options.build) / "lib";
    fs::create_directories(folder);
    for (const auto& entry : fs::directory_iterator(folder))
        if (entry.path().extension() == ".lib")
            fs::remove(entry.path());

    const auto start = std::chrono::steady_clock::now();
    const std::vector<LibraryModel> libraries = characterize(options);
    for (const LibraryModel& library : libraries) {
        const fs::path path = folder / (library.name + ".lib");
        std::ofstream out(path);
        if (!out || !(out << liberty_text(library, "the netlists of signoff extract and " + options.config)))
            throw Error("cannot write " + path.string());
        std::cout << "wrote " << path.string() << "\n";
    }
    const std::chrono::duration<double> took = std::chrono::steady_clock::now() - start;
    std::cout << "characterize: " << libraries.size() << " corners with " << options.workers << " workers in "
              << std::fixed << std::setprecision(1) << took.count() << " s\n";
}

}  // namespace culvert
