// Key-and-numbers files: the model's parameter file and its loop file.
#pragma once

#include <cstddef>
#include <map>
#include <string>
#include <vector>

namespace mikal {

constexpr std::size_t any_count = static_cast<std::size_t>(-1);

struct KeySpec {
    std::string name;
    std::size_t count;  // numbers a line, 0 for one word, any_count for one or more
    bool repeated;      // more than one line allowed
};

class KeyFile {
public:
    std::string path;
    std::map<std::string, std::vector<std::vector<double>>> lines;
    std::map<std::string, std::string> words;

    double number(const std::string& key) const;
    const std::vector<double>& numbers(const std::string& key) const;
    const std::vector<std::vector<double>>& all(const std::string& key) const;
    std::string word(const std::string& key) const;
};

// Reads one key a line, then its numbers, "#" to the end of a line being a
// comment. Every key of specs must be present, no other key may appear, and
// only a repeated key may appear twice. Throws naming the file, line and key.
KeyFile read_key_file(const std::string& path, const std::vector<KeySpec>& specs);

// The parameter file of the model bench, checked for its own rules.
KeyFile read_parameters(const std::string& path);

// The loop file that the model writes for the jitter budget.
KeyFile read_loop(const std::string& path);

// (offset, value) pairs of a repeated two-number key
std::vector<std::pair<double, double>> profile(const KeyFile& file, const std::string& key);

}  // namespace mikal
