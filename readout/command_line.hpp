// Options of the form --name value, and input files.
#pragma once

#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace mikal {

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

class CommandLine {
public:
    // Throws UsageError on an option not in known or given twice.
    CommandLine(int argc, char** argv, const std::set<std::string>& known);

    bool has(const std::string& name) const;
    bool help() const { return help_; }
    std::string text(const std::string& name) const;
    std::string text(const std::string& name, const std::string& fallback) const;
    double number(const std::string& name) const;
    double number(const std::string& name, double fallback) const;
    const std::vector<std::string>& files() const { return files_; }

private:
    std::map<std::string, std::string> values_;
    std::vector<std::string> files_;
    bool help_ = false;
};

}  // namespace mikal
