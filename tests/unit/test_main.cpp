// ============================================================================
// test_main.cpp : Boost.Test runner for the generator core
// ============================================================================
#define BOOST_TEST_MODULE edtree
#include <boost/test/unit_test.hpp>
