// ============================================================================
// files.cpp : output files written whole or not at all
// ============================================================================
#include "files.hpp"

#include <filesystem>
#include <fstream>
#include <stdexcept>

namespace edtree {

void write_atomic(const std::string& path, const std::string& text)
{
    namespace fs = std::filesystem;
    fs::path target(path);
    if (target.has_parent_path())
        fs::create_directories(target.parent_path());
    std::string partial = path + ".partial";
    {
        std::ofstream out(partial, std::ios::binary);
        if (!out)
            throw std::runtime_error(path + ": cannot write");
        out.write(text.data(), static_cast<std::streamsize>(text.size()));
        if (!out)
            throw std::runtime_error(path + ": write failed");
    }
    fs::rename(partial, target);
}

}  // namespace edtree
