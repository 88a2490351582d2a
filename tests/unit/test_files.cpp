// ============================================================================
// test_files.cpp : atomic output writer
// ============================================================================
#include <boost/test/unit_test.hpp>

#include "files.hpp"
#include "scratch.hpp"

#include <filesystem>
#include <fstream>
#include <iterator>
#include <set>
#include <stdexcept>
#include <string>

#include <sys/stat.h>

using namespace edtree;
namespace fs = std::filesystem;

namespace {

std::string contents(const fs::path& path)
{
    std::ifstream in(path, std::ios::binary);
    return std::string(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
}

std::set<std::string> names_in(const fs::path& folder)
{
    std::set<std::string> names;
    for (const auto& entry : fs::directory_iterator(folder))
        names.insert(entry.path().filename().string());
    return names;
}

// Sets the umask for one test and restores it.
struct Umask {
    explicit Umask(mode_t mask) : saved(::umask(mask)) {}
    ~Umask() { ::umask(saved); }
    mode_t saved;
};

}  // namespace

BOOST_AUTO_TEST_SUITE(files)

BOOST_AUTO_TEST_CASE(new_file_is_written_with_the_usual_mode)
{
    Umask mask(022);
    ScratchFile scratch("old.txt", "old\n");
    fs::path target = scratch.folder / "out" / "cell.cdl";

    write_atomic(target.string(), "line\n");

    BOOST_TEST(contents(target) == "line\n");
    BOOST_TEST((names_in(target.parent_path()) == std::set<std::string>{"cell.cdl"}));
    BOOST_TEST(static_cast<int>(fs::status(target).permissions() & fs::perms::all) == 0644);
}

BOOST_AUTO_TEST_CASE(existing_file_is_replaced)
{
    ScratchFile scratch("cell.lef", std::string(10000, 'x'));

    write_atomic(scratch.path.string(), "short\n");

    BOOST_TEST(contents(scratch.path) == "short\n");
    BOOST_TEST((names_in(scratch.folder) == std::set<std::string>{"cell.lef"}));
}

BOOST_AUTO_TEST_CASE(failed_rename_leaves_no_temporary_file)
{
    ScratchFile scratch("keep.txt", "keep\n");
    fs::path target = scratch.folder / "cell.gds";
    fs::create_directory(target);
    std::ofstream(target / "inside.txt") << "inside\n";

    BOOST_CHECK_THROW(write_atomic(target.string(), "bytes"), std::runtime_error);

    BOOST_TEST((names_in(scratch.folder) == std::set<std::string>{"cell.gds", "keep.txt"}));
    BOOST_TEST(fs::is_directory(target));
    BOOST_TEST(contents(target / "inside.txt") == "inside\n");
}

BOOST_AUTO_TEST_CASE(error_names_the_target)
{
    ScratchFile scratch("keep.txt", "keep\n");
    fs::path target = scratch.folder / "cell.gds";
    fs::create_directory(target);
    std::ofstream(target / "inside.txt") << "inside\n";
    try {
        write_atomic(target.string(), "bytes");
        BOOST_FAIL("a directory was replaced");
    } catch (const std::runtime_error& error) {
        BOOST_TEST(std::string(error.what()).find(target.string()) == 0u);
    }
}

BOOST_AUTO_TEST_SUITE_END()
