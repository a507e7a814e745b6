// The kit's rule table and the committed templates for tests
#pragma once

#include <cstdlib>

#include "expand/expand.hpp"
#include "rules/rules.hpp"
#include "template/template.hpp"

namespace kit {

inline const avdyn::RuleTable& rules() {
    static avdyn::RuleTable table = avdyn::RuleTable::load(
        avdyn::RuleTable::kitPath(std::getenv("PDK_ROOT") ? std::getenv("PDK_ROOT") : "", "ihp-sg13g2"));
    return table;
}

inline const avdyn::Template& tmpl() {
    static avdyn::Template t = avdyn::Template::load("tech/sg13g2_template.json");
    return t;
}

inline const avdyn::Template& doubleTmpl() {
    static avdyn::Template t = avdyn::Template::load("tech/sg13g2_template_dh.json");
    return t;
}

inline avdyn::TrackGrid tracks() { return avdyn::TrackGrid{tmpl().trackPitchX, tmpl().trackPitchY}; }

}  // namespace kit
