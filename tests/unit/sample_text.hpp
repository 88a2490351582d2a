// ============================================================================
// sample_text.hpp : edits and searches of sample texts
// ============================================================================
#pragma once

#include <stdexcept>
#include <string>

// The sample with its first `from` replaced; a sample without it is a test bug.
inline std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    auto at = text.find(from);
    if (at == std::string::npos)
        throw std::logic_error("sample lacks " + from);
    return text.replace(at, from.size(), to);
}

inline bool has(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}
