// ============================================================================
// test_layers.cpp : kit layer properties reader
// ============================================================================
#include <boost/test/unit_test.hpp>

#include "error.hpp"
#include "layers.hpp"
#include "scratch.hpp"

#include <string>

using namespace edtree;

namespace {

const std::string kProperties =
    "<layer-properties>\n"
    " <properties>\n"
    "  <name>Activ.drawing</name>\n"
    "  <source>1/0</source>\n"
    " </properties>\n"
    " <properties>\n"
    "  <name>Metal1.pin</name>\n"
    "  <source>8/2@1</source>\n"
    " </properties>\n"
    " <custom-dither-pattern>\n"
    "  <name>stipple40</name>\n"
    " </custom-dither-pattern>\n"
    "</layer-properties>\n";

}  // namespace

BOOST_AUTO_TEST_SUITE(layers)

BOOST_AUTO_TEST_CASE(drawing_purpose_drops_its_suffix)
{
    ScratchFile file("test.lyp", kProperties);
    LayerMap map = LayerMap::load(file.path.string());
    BOOST_TEST(map.lookup("Activ").layer == 1);
    BOOST_TEST(map.lookup("Activ").datatype == 0);
    BOOST_TEST(map.lookup("Metal1.pin").layer == 8);
    BOOST_TEST(map.lookup("Metal1.pin").datatype == 2);
    BOOST_TEST(!map.has("Activ.drawing"));
    BOOST_TEST(!map.has("stipple40"));
}

BOOST_AUTO_TEST_CASE(garbled_source_names_its_line)
{
    std::string text = kProperties;
    text.replace(text.find("8/2@1"), 5, "8-2");
    ScratchFile file("test.lyp", text);
    try {
        LayerMap::load(file.path.string());
        BOOST_FAIL("a garbled source was accepted");
    } catch (const InputError& error) {
        BOOST_TEST(error.line() == 8);
        BOOST_TEST(error.item() == "Metal1.pin");
    }
}

BOOST_AUTO_TEST_CASE(file_without_layers_is_refused)
{
    ScratchFile file("test.lyp", "<layer-properties>\n</layer-properties>\n");
    BOOST_CHECK_THROW(LayerMap::load(file.path.string()), InputError);
}

BOOST_AUTO_TEST_CASE(missing_file_is_refused)
{
    BOOST_CHECK_THROW(LayerMap::load("no_such_folder/test.lyp"), InputError);
}

BOOST_AUTO_TEST_SUITE_END()
