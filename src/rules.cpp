// ============================================================================
// rules.cpp : design rule table read from the kit
// ============================================================================
#include "rules.hpp"

#include "error.hpp"
#include "files.hpp"

#include <boost/json.hpp>

#include <cmath>
#include <cstdio>
#include <fstream>
#include <regex>
#include <sstream>

namespace edtree {

namespace {

const char* kDrcFolder   = "/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/";
const char* kValuesFile  = "sg13g2_tech_default.json";
const char* kMaximalDeck = "sg13g2_maximal.drc";

std::string read_file(const std::string& path)
{
    return read_whole(path, "cannot read kit file");
}

// Values kept only in the deck's message, such as "... = 0.05".
double deck_value(const std::string& deck, const std::string& deck_path, const std::string& rule)
{
    std::regex pattern("output\\(\"" + std::regex_replace(rule, std::regex(R"(\.)"), R"(\.)")
                       + "\",\\s*\"[^\"]*=\\s*([0-9.]+)[^\"]*\"\\)");
    std::smatch match;
    if (!std::regex_search(deck, match, pattern))
        throw InputError(deck_path, 0, rule, "rule not found in kit deck");
    return std::stod(match[1]);
}

}  // namespace

// ----------------------------------------------------------------------------
// Rules the generator uses
// ----------------------------------------------------------------------------

const std::vector<RuleSpec>& rule_specs()
{
    using K = RuleKind;
    static const std::vector<RuleSpec> specs = {
        {"Act.a",  "Act_a",  K::Width,      "Activ",   "",        "Activ width"},
        {"Act.b",  "Act_b",  K::Space,      "Activ",   "",        "Activ space"},
        {"Act.c",  "Act_c",  K::Extension,  "Activ",   "GatPoly", "Activ extension beyond gate"},
        {"Gat.a",  "Gat_a",  K::Width,      "GatPoly", "",        "GatPoly width"},
        {"Gat.b",  "Gat_b",  K::Space,      "GatPoly", "",        "GatPoly space"},
        {"Gat.c",  "Gat_c",  K::Extension,  "GatPoly", "Activ",   "GatPoly end cap beyond Activ"},
        {"Gat.d",  "Gat_d",  K::Separation, "GatPoly", "Activ",   "GatPoly space to Activ"},
        {"Cnt.a",  "Cnt_a",  K::Width,      "Cont",    "",        "Cont size"},
        {"Cnt.b",  "Cnt_b",  K::Space,      "Cont",    "",        "Cont space"},
        {"Cnt.c",  "Cnt_c",  K::Enclosure,  "Cont",    "Activ",   "Activ enclosure of Cont"},
        {"Cnt.d",  "Cnt_d",  K::Enclosure,  "Cont",    "GatPoly", "GatPoly enclosure of Cont"},
        {"Cnt.e",  "Cnt_e",  K::Separation, "Cont",    "Activ",   "Cont on GatPoly space to Activ"},
        {"Cnt.f",  "Cnt_f",  K::Separation, "Cont",    "GatPoly", "Cont on Activ space to GatPoly"},
        {"M1.a",   "M1_a",   K::Width,      "Metal1",  "",        "Metal1 width"},
        {"M1.b",   "M1_b",   K::Space,      "Metal1",  "",        "Metal1 space"},
        {"M1.c1",  "M1_c1",  K::Endcap,     "Cont",    "Metal1",  "Metal1 end cap around Cont"},
        {"M1.d",   "M1_d",   K::Area,       "Metal1",  "",        "Metal1 area"},
        {"V1.a",   "V1_a",   K::Width,      "Via1",    "",        "Via1 size"},
        {"V1.b",   "V1_b",   K::Space,      "Via1",    "",        "Via1 space"},
        {"V1.c",   "V1_c",   K::Enclosure,  "Via1",    "Metal1",  "Metal1 enclosure of Via1"},
        {"V1.c1",  "V1_c1",  K::Endcap,     "Via1",    "Metal1",  "Metal1 end cap around Via1"},
        {"M2.a",   "Mn_a",   K::Width,      "Metal2",  "",        "Metal2 width"},
        {"M2.b",   "Mn_b",   K::Space,      "Metal2",  "",        "Metal2 space"},
        {"M2.c",   "Mn_c",   K::Enclosure,  "Via1",    "Metal2",  "Metal2 enclosure of Via1"},
        {"M2.c1",  std::string(kMaximalDeck) + ":M2.c1",
                             K::Endcap,     "Via1",    "Metal2",  "Metal2 end cap around Via1"},
        {"M2.d",   "Mn_d",   K::Area,       "Metal2",  "",        "Metal2 area"},
        {"NW.c",   "NW_c",   K::Enclosure,  "Activ",   "NWell",   "NWell enclosure of P+ Activ"},
        {"NW.d",   "NW_d",   K::Separation, "NWell",   "Activ",   "NWell space to N+ Activ"},
        {"pSD.c",  "pSD_c",  K::Enclosure,  "Activ",   "pSD",     "pSD enclosure of P+ Activ in NWell"},
        {"pSD.i",  "pSD_i",  K::Enclosure,  "GatPoly", "pSD",     "pSD enclosure of PFET gate"},
        {"pSD.j",  "pSD_j",  K::Separation, "pSD",     "GatPoly", "pSD space to NFET gate"},
        {"LU.a",   "LU_a",   K::Distance,   "Activ",   "NWell",   "P+ Activ in NWell to NWell tie"},
        {"LU.b",   "LU_b",   K::Distance,   "Activ",   "pSD",     "N+ Activ in PWell to substrate tie"},
    };
    return specs;
}

const RuleSpec& rule_spec(const std::string& name)
{
    for (const RuleSpec& spec : rule_specs())
        if (spec.name == name)
            return spec;
    throw std::out_of_range("no rule spec " + name);
}

// ----------------------------------------------------------------------------
// Table file
// ----------------------------------------------------------------------------

std::string default_rule_table_path()
{
    return "rules/sg13g2.rules";
}

std::string generate_rule_table(const std::string& pdk_root)
{
    std::string folder      = pdk_root + kDrcFolder;
    std::string values_path = folder + kValuesFile;
    std::string deck_path   = folder + kMaximalDeck;

    boost::json::value values;
    try {
        values = boost::json::parse(read_file(values_path));
    } catch (const InputError&) {
        throw;
    } catch (const std::exception& error) {
        throw InputError(values_path, 0, "", std::string("cannot parse: ") + error.what());
    }
    const boost::json::object* rules = nullptr;
    if (values.is_object() && values.as_object().contains("drc_rules")
        && values.as_object().at("drc_rules").is_object())
        rules = &values.as_object().at("drc_rules").as_object();
    if (!rules)
        throw InputError(values_path, 0, "drc_rules", "object missing");
    std::string deck;

    std::ostringstream out;
    out << "# Generated by `edtree rules` from the kit's DRC values; do not edit.\n"
        << "# ============================================================================\n"
        << "# sg13g2.rules : design rules the edtree generator draws with\n"
        << "# ============================================================================\n"
        << "# values: $PDK_ROOT" << kDrcFolder << kValuesFile << "\n"
        << "# deck:   $PDK_ROOT" << kDrcFolder << kMaximalDeck << "\n"
        << "#\n"
        << "# rule     key                          value\n";
    for (const RuleSpec& spec : rule_specs()) {
        double value = 0.0;
        auto colon = spec.key.find(':');
        if (colon != std::string::npos) {
            if (deck.empty())
                deck = read_file(deck_path);
            value = deck_value(deck, deck_path, spec.key.substr(colon + 1));
        } else {
            if (!rules->contains(spec.key))
                throw InputError(values_path, 0, spec.key, "key missing for rule " + spec.name);
            const boost::json::value& entry = rules->at(spec.key);
            if (!entry.is_number())
                throw InputError(values_path, 0, spec.key, "value is not a number");
            value = entry.to_number<double>();
        }
        char line[160];
        std::snprintf(line, sizeof line, "%-8s %-28s %.4g\n",
                      spec.name.c_str(), spec.key.c_str(), value);
        out << line;
    }
    return out.str();
}

RuleTable RuleTable::load(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw InputError(path, 0, "", "cannot read rule table");

    RuleTable table;
    table.path_ = path;
    std::string line;
    long number = 0;
    while (std::getline(in, line)) {
        ++number;
        auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream fields(line);
        std::string name, key, value, extra;
        if (!(fields >> name))
            continue;
        if (!(fields >> key >> value) || (fields >> extra))
            throw InputError(path, number, name, "expected: rule key value");
        size_t used = 0;
        double number_value = 0.0;
        try {
            number_value = std::stod(value, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != value.size() || !std::isfinite(number_value) || number_value < 0)
            throw InputError(path, number, name, "value '" + value + "' is not a number");
        if (table.values_.count(name))
            throw InputError(path, number, name, "rule given twice");
        table.values_[name] = number_value;
    }
    return table;
}

double RuleTable::um(const std::string& rule) const
{
    auto found = values_.find(rule);
    if (found == values_.end())
        throw InputError(path_, 0, rule, "rule missing from rule table");
    return found->second;
}

Coord RuleTable::dbu(const std::string& rule) const
{
    double value = um(rule);
    try {
        return to_dbu(value, rule);
    } catch (const std::invalid_argument& error) {
        throw InputError(path_, 0, rule, error.what());
    }
}

double RuleTable::area_um2(const std::string& rule) const
{
    return um(rule);
}

std::vector<std::string> RuleTable::names() const
{
    std::vector<std::string> result;
    for (const auto& entry : values_)
        result.push_back(entry.first);
    return result;
}

}  // namespace edtree
