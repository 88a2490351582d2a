// ============================================================================
// files.hpp : output files written whole or not at all
// ============================================================================
#pragma once

#include <string>

namespace edtree {

// Ending of the temporary files beside an output while it is written.
constexpr const char* kPartialSuffix = ".partial";

// Writes through a temporary file, so a failed run leaves the old output.
void write_atomic(const std::string& path, const std::string& text);

// The whole file as bytes; a file that cannot be opened is an InputError
// with the given message.
std::string read_whole(const std::string& path, const std::string& message);

}  // namespace edtree
