// ============================================================================
// text.cpp : number and name spellings shared by the writers
// ============================================================================
#include "text.hpp"

#include <cctype>
#include <cstdio>

namespace edtree {

std::string number_text(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.10g", value);
    return text;
}

std::string lower_text(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

}  // namespace edtree
