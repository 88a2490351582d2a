// ============================================================================
// scratch.hpp : one input file in a private tmp folder
// ============================================================================
#pragma once

#include <stdlib.h>

#include <filesystem>
#include <fstream>
#include <stdexcept>
#include <string>

struct ScratchFile {
    std::filesystem::path folder;
    std::filesystem::path path;

    ScratchFile(const std::string& name, const std::string& text)
    {
        std::string pattern = (std::filesystem::temp_directory_path() / "edtree_unit_XXXXXX").string();
        if (!mkdtemp(pattern.data()))
            throw std::runtime_error("cannot make a tmp folder");
        folder = pattern;
        path   = folder / name;
        std::ofstream(path) << text;
    }
    ~ScratchFile() { std::filesystem::remove_all(folder); }
};
