// A worker's session
#include "spice/worker_session.h"

#include <ngspice/sharedspice.h>

namespace spare {

WorkerSession::WorkerSession(const std::string& logPath) : log_(logPath), session_(logPath) {}

Session& WorkerSession::with(const std::string& deck) {
    if (loads_ > 0 && deck == deck_) return session_;

    // Drop the circuit loaded before, then load this one
    if (loads_ > 0) ngSpice_Command(const_cast<char*>("remcirc"));
    deck_.clear();
    session_.load(deck);
    deck_ = deck;
    ++loads_;
    return session_;
}

}  // namespace spare
