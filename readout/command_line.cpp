#include "command_line.hpp"

#include <cmath>
#include <cstdlib>

namespace mikal {

CommandLine::CommandLine(int argc, char** argv, const std::set<std::string>& known) {
    for (int i = 1; i < argc; ++i) {
        const std::string argument = argv[i];
        if (argument == "--help" || argument == "-h") {
            help_ = true;
            continue;
        }
        if (argument.rfind("--", 0) != 0) {
            files_.push_back(argument);
            continue;
        }
        const std::string name = argument.substr(2);
        if (known.count(name) == 0) {
            throw UsageError("unknown option " + argument);
        }
        if (values_.count(name) != 0) {
            throw UsageError(argument + " given twice");
        }
        if (i + 1 >= argc) {
            throw UsageError(argument + ": missing value");
        }
        values_[name] = argv[++i];
    }
}

bool CommandLine::has(const std::string& name) const {
    return values_.count(name) != 0;
}

std::string CommandLine::text(const std::string& name) const {
    const auto found = values_.find(name);
    if (found == values_.end()) {
        throw UsageError("--" + name + " is required");
    }
    return found->second;
}

std::string CommandLine::text(const std::string& name, const std::string& fallback) const {
    return has(name) ? text(name) : fallback;
}

double CommandLine::number(const std::string& name) const {
    const std::string value = text(name);
    char* end = nullptr;
    const double result = std::strtod(value.c_str(), &end);
    if (end == value.c_str() || *end != '\0' || !std::isfinite(result)) {
        throw UsageError("--" + name + ": not a number: " + value);
    }
    return result;
}

double CommandLine::number(const std::string& name, double fallback) const {
    return has(name) ? number(name) : fallback;
}

}  // namespace mikal
