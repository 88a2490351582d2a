// ============================================================================
// spice_run.cpp : write, run and read ngspice decks
// ============================================================================
#include "spice_run.hpp"

#include "files.hpp"
#include "text.hpp"

#include <fcntl.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <thread>

extern char** environ;

namespace edtree {

namespace fs = std::filesystem;

namespace {

constexpr const char* kOsdiFiles[] = {"psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"};

std::string read_text(const std::string& path)
{
    std::ifstream input(path);
    std::ostringstream text;
    text << input.rdbuf();
    return text.str();
}

// Lines by which ngspice reports a failed command or analysis; it goes on
// with the next command and still exits with 0.
std::string first_error_line(const std::string& log)
{
    std::istringstream lines(log);
    for (std::string line; std::getline(lines, line);) {
        std::string text = lower_text(line);
        size_t start = text.find_first_not_of(" \t");
        if (start == std::string::npos)
            continue;
        text = text.substr(start);
        if (text.rfind("error", 0) == 0 || text.find("too small") != std::string::npos
            || text.find("aborted") != std::string::npos || text.find("fatal") != std::string::npos
            || text.find("not found") != std::string::npos || text.find("no such") != std::string::npos)
            return line.substr(start);
    }
    return "";
}

// Full path of a program on PATH, found before any fork.
std::string find_program(const std::string& name)
{
    const char* path = std::getenv("PATH");
    std::istringstream folders(path ? path : "");
    for (std::string folder; std::getline(folders, folder, ':');) {
        fs::path candidate = fs::path(folder.empty() ? "." : folder) / name;
        if (::access(candidate.c_str(), X_OK) == 0 && fs::is_regular_file(candidate))
            return fs::absolute(candidate).string();
    }
    throw RunError(name + " is not on PATH");
}

// Runs ngspice on one deck in folder with one OpenMP thread, and returns
// its exit status (-1 when it could not start or was killed) and its CPU time.
int run_ngspice(const std::string& program, const std::string& folder, const std::string& deck,
                const std::string& log, double& cpu)
{
    std::vector<std::string> environment;
    for (char** entry = environ; *entry; ++entry)
        if (std::strncmp(*entry, "OMP_NUM_THREADS=", 16) != 0)
            environment.emplace_back(*entry);
    environment.emplace_back("OMP_NUM_THREADS=1");
    std::vector<char*> envp;
    for (std::string& entry : environment)
        envp.push_back(entry.data());
    envp.push_back(nullptr);

    std::string path = program, batch = "-b", name = deck;
    char* argv[] = {path.data(), batch.data(), name.data(), nullptr};

    int output = ::open(log.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0644);
    if (output < 0)
        throw RunError(log + ": cannot write the log: " + std::strerror(errno));
    int input = ::open("/dev/null", O_RDONLY | O_CLOEXEC);

    // Only async-signal-safe calls between fork and exec, as other
    // threads may hold locks.
    pid_t child = ::fork();
    if (child == 0) {
        if (::chdir(folder.c_str()) != 0 || ::dup2(output, 1) < 0 || ::dup2(output, 2) < 0
            || (input >= 0 && ::dup2(input, 0) < 0))
            ::_exit(126);
        ::execve(argv[0], argv, envp.data());
        ::_exit(127);
    }
    ::close(output);
    if (input >= 0)
        ::close(input);
    if (child < 0)
        throw RunError(std::string("cannot start ngspice: ") + std::strerror(errno));

    int           status = 0;
    struct rusage usage {};
    while (::wait4(child, &status, 0, &usage) < 0)
        if (errno != EINTR)
            return -1;
    cpu = static_cast<double>(usage.ru_utime.tv_sec + usage.ru_stime.tv_sec)
          + 1e-6 * static_cast<double>(usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
    if (!WIFEXITED(status))
        return -1;
    return WEXITSTATUS(status);
}

}  // namespace

std::string Deck::where(size_t trial) const
{
    std::string text = cell + " at " + corner + ", deck " + name;
    if (trial < trials.size())
        text += ", trial " + std::to_string(trial) + " (" + trials[trial].label + ")";
    return text;
}

// ----------------------------------------------------------------------------
// Deck text
// ----------------------------------------------------------------------------

std::string deck_text(const Deck& deck)
{
    std::string vectors;
    for (const std::string& vector : deck.vectors)
        vectors += " " + vector;

    std::ostringstream text;
    text << deck.circuit;
    text << ".control\n"
         << "set wr_singlescale\n"
         << "set wr_vecnames\n"
         << "save" << vectors << "\n";
    for (size_t k = 0; k < deck.trials.size(); ++k) {
        const Trial& trial = deck.trials[k];
        text << "* trial " << k << ": " << trial.label << "\n"
             << trial.commands
             << "tran " << number_text(deck.step) << " " << number_text(trial.tstop) << " " << number_text(trial.tstart)
             << " " << number_text(deck.max_step) << "\n"
             << "wrdata " << deck.stem() << "." << k << ".txt" << vectors << "\n"
             << "destroy all\n";
    }
    text << "quit\n"
         << ".endc\n"
         << ".end\n";
    return text.str();
}

DeckResult read_results(const Deck& deck, const std::string& folder, const std::string& log, int status)
{
    std::string error = first_error_line(log);
    if (status != 0)
        throw RunError(deck.where(deck.trials.size()) + ": ngspice exited with status " + std::to_string(status)
                       + (error.empty() ? "" : ": " + error));
    if (!error.empty())
        throw RunError(deck.where(deck.trials.size()) + ": ngspice reported: " + error);

    DeckResult result;
    for (size_t k = 0; k < deck.trials.size(); ++k) {
        std::string path = (fs::path(folder) / (deck.stem() + "." + std::to_string(k) + ".txt")).string();
        try {
            Waveform wave = Waveform::read_wrdata(path, deck.vectors);
            const Trial& trial = deck.trials[k];
            if (wave.end() < trial.tstop * (1 - 1e-9) || wave.start() > trial.tstart + deck.max_step)
                throw WaveformError(path + ": holds " + number_text(wave.start()) + " s to " + number_text(wave.end())
                                    + " s of a run from " + number_text(trial.tstart) + " s to "
                                    + number_text(trial.tstop) + " s");
            result.waves.push_back(std::move(wave));
        } catch (const WaveformError& failure) {
            throw RunError(deck.where(k) + ": " + failure.what());
        }
    }
    return result;
}

std::string spiceinit_text(const std::string& pdk_root)
{
    fs::path osdi = fs::path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi";
    std::string text = "* .spiceinit of an edtree char run folder\n"
                       "* ngspice ignores OMP_NUM_THREADS alone, so its thread count is set here too\n"
                       "set num_threads=1\n"
                       "set ng_nomodcheck\n"
                       "set numdgt=10\n";
    for (const char* name : kOsdiFiles) {
        fs::path file = osdi / name;
        if (!fs::is_regular_file(file))
            throw RunError(file.string() + ": kit model library missing");
        text += "osdi '" + file.string() + "'\n";
    }
    return text;
}

// ----------------------------------------------------------------------------
// Pool
// ----------------------------------------------------------------------------

SpicePool::SpicePool(std::string folder, int jobs, std::string spiceinit)
    : folder_(std::move(folder)), jobs_(std::max(1, jobs)), spiceinit_(std::move(spiceinit)),
      ngspice_(find_program("ngspice"))
{
}

DeckResult SpicePool::run_deck(const Deck& deck, int worker)
{
    fs::path folder = fs::path(folder_) / deck.corner / ("worker_" + std::to_string(worker));
    fs::create_directories(folder);
    if (!fs::exists(folder / ".spiceinit"))
        write_atomic((folder / ".spiceinit").string(), spiceinit_);
    for (size_t k = 0; k < deck.trials.size(); ++k)
        fs::remove(folder / (deck.stem() + "." + std::to_string(k) + ".txt"));

    std::string deck_name = deck.stem() + ".sp";
    std::string log_path  = (folder / (deck.stem() + ".log")).string();
    write_atomic((folder / deck_name).string(), deck_text(deck));
    double cpu    = 0;
    int    status = run_ngspice(ngspice_, folder.string(), deck_name, log_path, cpu);
    {
        std::lock_guard<std::mutex> lock(mutex_);
        RunCount& count = counts_[deck.corner];
        count.simulations += static_cast<long>(deck.trials.size());
        count.decks += 1;
        count.cpu += cpu;
        count.deck_cpu.emplace_back(deck.stem(), cpu);
    }
    return read_results(deck, folder.string(), read_text(log_path), status);
}

std::map<std::string, RunCount> SpicePool::counts() const
{
    std::lock_guard<std::mutex> lock(mutex_);
    return counts_;
}

std::vector<DeckResult> SpicePool::run(const std::vector<Deck>& decks)
{
    std::vector<DeckResult>  results(decks.size());
    std::vector<std::string> errors(decks.size());
    std::atomic<size_t>      next{0};
    std::atomic<bool>        failed{false};

    auto work = [&](int worker) {
        for (;;) {
            size_t index = next++;
            if (index >= decks.size() || failed)
                return;
            try {
                results[index] = run_deck(decks[index], worker);
            } catch (const std::exception& error) {
                errors[index] = error.what();
                failed = true;
            }
        }
    };
    int count = std::min<int>(jobs_, static_cast<int>(decks.size()));
    std::vector<std::thread> threads;
    for (int worker = 0; worker < count; ++worker)
        threads.emplace_back(work, worker);
    for (std::thread& thread : threads)
        thread.join();

    for (const std::string& error : errors)
        if (!error.empty())
            throw RunError(error);
    return results;
}

}  // namespace edtree
