// A worker's session
#pragma once

#include <string>

#include "spice/session.h"

namespace spare {

// The one ngspice session of a worker process, kept from job to job. A deck is loaded at the first run
// that needs it, and a different deck is loaded in its place: libngspice takes longer for each further
// circuit of a session (6.0, 15.4, 23.2 and 30.4 s for four loads of one process), so the pool gives a
// worker the jobs of one deck only.
class WorkerSession {
public:
    explicit WorkerSession(const std::string& logPath);

    std::string version() { return session_.version(); }

    // The session with deck loaded
    Session& with(const std::string& deck);

    int loads() const { return loads_; }
    const std::string& log() const { return log_; }

private:
    std::string log_;
    Session session_;
    std::string deck_;
    int loads_ = 0;
};

}  // namespace spare
