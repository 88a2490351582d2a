// ============================================================================
// files.cpp : output files written whole or not at all
// ============================================================================
#include "files.hpp"

#include "error.hpp"

#include <cerrno>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include <fcntl.h>
#include <stdlib.h>
#include <sys/stat.h>
#include <unistd.h>

namespace edtree {

namespace {

std::string failure(const std::string& path, const char* step, int error)
{
    return path + ": " + step + ": " + std::strerror(error);
}

// mkstemps creates the file 0600; outputs get the usual 0666 less umask.
mode_t output_mode()
{
    mode_t mask = ::umask(0);
    ::umask(mask);
    return 0666 & ~mask;
}

}  // namespace

void write_atomic(const std::string& path, const std::string& text)
{
    namespace fs = std::filesystem;
    fs::path target(path);
    if (target.has_parent_path())
        fs::create_directories(target.parent_path());

    // Each run gets its own temporary file beside the target, created
    // exclusively, so concurrent writers of one output never share it.
    std::string temporary = path + ".XXXXXX" + kPartialSuffix;
    int descriptor = ::mkstemps(temporary.data(), static_cast<int>(std::strlen(kPartialSuffix)));
    if (descriptor < 0)
        throw std::runtime_error(failure(path, "cannot create a temporary file", errno));

    auto give_up = [&](const char* step, int error) {
        ::close(descriptor);
        ::unlink(temporary.c_str());
        throw std::runtime_error(failure(path, step, error));
    };

    const char* data = text.data();
    size_t      left = text.size();
    while (left > 0) {
        ssize_t written = ::write(descriptor, data, left);
        if (written < 0 && errno == EINTR)
            continue;
        if (written <= 0)
            give_up("write failed", written < 0 ? errno : EIO);
        data += written;
        left -= static_cast<size_t>(written);
    }
    if (::fchmod(descriptor, output_mode()) != 0)
        give_up("cannot set the mode", errno);
    if (::fsync(descriptor) != 0)
        give_up("cannot flush", errno);
    if (::close(descriptor) != 0) {
        int error = errno;
        ::unlink(temporary.c_str());
        throw std::runtime_error(failure(path, "cannot close", error));
    }
    if (::rename(temporary.c_str(), path.c_str()) != 0) {
        int error = errno;
        ::unlink(temporary.c_str());
        throw std::runtime_error(failure(path, "cannot rename into place", error));
    }
}

std::string read_whole(const std::string& path, const std::string& message)
{
    std::ifstream input(path, std::ios::binary);
    if (!input)
        throw InputError(path, 0, "", message);
    std::stringstream buffer;
    buffer << input.rdbuf();
    return buffer.str();
}

}  // namespace edtree
