// ============================================================================
// spice_run.hpp : ngspice decks run on a pool of workers
// ============================================================================
#pragma once

#include "waveform.hpp"

#include <atomic>
#include <map>
#include <mutex>
#include <stdexcept>
#include <string>
#include <vector>

namespace edtree {

// A run that cannot give its figures: the message names cell, corner, deck
// and the point of the failing trial.
class RunError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// One transient. Its commands set the sources and loads before the run.
struct Trial {
    std::string label;
    std::string commands;
    double      tstart = 0;
    double      tstop  = 0;
};

// Every trial of a deck runs in one ngspice process and saves the same
// vectors, which must be written in ngspice's lower case.
struct Deck {
    std::string              cell;
    std::string              corner;
    std::string              name;
    std::string              circuit;  // title line, models, netlist, sources and options
    std::vector<std::string> vectors;
    std::vector<Trial>       trials;
    double                   step     = 10e-12;
    double                   max_step = 100e-12;

    std::string stem() const { return cell + "." + name; }
    std::string where(size_t trial) const;
};

struct DeckResult {
    std::vector<Waveform> waves;  // one per trial
};

// The text of a deck, whose trial k writes STEM.k.txt.
std::string deck_text(const Deck& deck);

// Reads every trial's result of a deck that has run in folder; log is the
// text ngspice printed and status its exit status.
DeckResult read_results(const Deck& deck, const std::string& folder, const std::string& log, int status);

// .spiceinit of every run folder: one thread per run, and the kit's OSDI
// device models.
std::string spiceinit_text(const std::string& pdk_root);

struct RunCount {
    long   simulations = 0;
    long   decks       = 0;
    double cpu         = 0;  // s, user and system time of the ngspice runs
    std::vector<std::pair<std::string, double>> deck_cpu;  // stem and its CPU time, in run order
};

class SpicePool {
public:
    // Worker k of corner c runs in FOLDER/c/worker_k. Throws when ngspice
    // is not on PATH.
    SpicePool(std::string folder, int jobs, std::string spiceinit);

    // Runs the decks and returns their results in order, or throws the
    // first failure in deck order.
    std::vector<DeckResult> run(const std::vector<Deck>& decks);

    // Runs by corner.
    std::map<std::string, RunCount> counts() const;

private:
    DeckResult run_deck(const Deck& deck, int worker);

    std::string                     folder_;
    int                             jobs_;
    std::string                     spiceinit_;
    std::string                     ngspice_;
    mutable std::mutex              mutex_;
    std::map<std::string, RunCount> counts_;
};

}  // namespace edtree
