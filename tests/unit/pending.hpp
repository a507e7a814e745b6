// Listed misses of the pending list
#pragma once

#include <fstream>
#include <set>
#include <sstream>
#include <string>

#include "check.hpp"

namespace pending {

// Keys of signoff/pending that start with the prefix, with the prefix taken off
inline std::set<std::string> keys(const std::string& prefix) {
    std::ifstream in("signoff/pending");
    if (!in) check::fail("signoff/pending cannot be read");
    std::set<std::string> found;
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string key;
        words >> key;
        if (key.rfind(prefix, 0) == 0) found.insert(key.substr(prefix.size()));
    }
    return found;
}

}  // namespace pending
