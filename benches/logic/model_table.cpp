// Model table reader

#include "model_table.h"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace {

[[noreturn]] void fail(const std::string &name, int line, const std::string &what) {
    throw TableError(name + ":" + std::to_string(line) + ": " + what);
}

double number(const std::string &word, const std::string &name, int line) {
    char *end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (word.empty() || *end != '\0' || !std::isfinite(value))
        fail(name, line, "not a number: '" + word + "'");
    return value;
}

int integer(const std::string &word, const std::string &name, int line) {
    double value = number(word, name, line);
    if (value != std::floor(value) || std::fabs(value) > 1e6)
        fail(name, line, "not an integer: '" + word + "'");
    return static_cast<int>(value);
}

void count(const std::vector<std::string> &words, size_t wanted, const std::string &name, int line) {
    if (words.size() != wanted)
        fail(name, line, "'" + words[0] + "' takes " + std::to_string(wanted - 1) + " values, not " +
                             std::to_string(words.size() - 1));
}

int sampler(const std::string &word, const std::string &name, int line) {
    int index = integer(word, name, line);
    if (index < 0 || index > 4)
        fail(name, line, "sampler " + word + " outside 0 to 4");
    return index;
}

}  // namespace

double ModelTable::cursor(int b1, int k) const {
    int index = k - cursor_first;
    if (index < 0 || index >= cursor_count)
        return 0.0;
    return cursors.at(b1).at(index);
}

int ModelTable::b1_null() const {
    int best = 0;
    for (int code = 1; code < 64; code++)
        if (std::fabs(cursor(code, 1)) < std::fabs(cursor(best, 1)))
            best = code;
    return best;
}

ModelTable parse_table(const std::string &text, const std::string &name) {
    ModelTable table;
    std::set<std::string> seen;
    std::map<int, std::vector<std::string>> b1_lines;
    std::map<int, int> b1_line_numbers;
    std::set<int> trips;
    std::set<int> cal_trips;
    std::istringstream input(text);
    std::string raw;
    int line = 0;

    // read each line into its key
    while (std::getline(input, raw)) {
        line++;
        raw = raw.substr(0, raw.find('#'));
        std::istringstream fields(raw);
        std::vector<std::string> words;
        for (std::string word; fields >> word;)
            words.push_back(word);
        if (words.empty())
            continue;
        const std::string &key = words[0];

        if (key == "b1") {
            if (words.size() < 2)
                fail(name, line, "b1 line without a code");
            int code = integer(words[1], name, line);
            if (code < 0 || code > 63)
                fail(name, line, "b1 code " + words[1] + " outside 0 to 63");
            if (b1_lines.count(code))
                fail(name, line, "b1 code " + words[1] + " given twice");
            b1_lines[code] = words;
            b1_line_numbers[code] = line;
            continue;
        }
        if (key == "trip") {
            count(words, 4, name, line);
            int index = sampler(words[1], name, line);
            if (!trips.insert(index).second)
                fail(name, line, "trip " + words[1] + " given twice");
            table.trip[index] = number(words[2], name, line);
            table.trim_lsb[index] = number(words[3], name, line);
            if (table.trim_lsb[index] <= 0)
                fail(name, line, "trim LSB must be positive");
            continue;
        }
        if (key == "cal_trip") {
            count(words, 3, name, line);
            int index = sampler(words[1], name, line);
            if (!cal_trips.insert(index).second)
                fail(name, line, "cal_trip " + words[1] + " given twice");
            table.cal_trip[index] = number(words[2], name, line);
            continue;
        }

        if (!seen.insert(key).second)
            fail(name, line, "'" + key + "' given twice");
        if (key == "corner") {
            count(words, 2, name, line);
            table.corner = words[1];
        } else if (key == "rate") {
            count(words, 2, name, line);
            if (words[1] != "full" && words[1] != "half")
                fail(name, line, "rate must be full or half");
            table.rate = words[1];
        } else if (key == "ui_ps") {
            count(words, 2, name, line);
            table.ui_ps = number(words[1], name, line);
        } else if (key == "noise_mv") {
            count(words, 2, name, line);
            table.noise_mv = number(words[1], name, line);
            if (table.noise_mv < 0)
                fail(name, line, "noise must not be negative");
        } else if (key == "cursor_first") {
            count(words, 2, name, line);
            table.cursor_first = integer(words[1], name, line);
        } else if (key == "cursors") {
            count(words, 2, name, line);
            table.cursor_count = integer(words[1], name, line);
            if (table.cursor_count < 1 || table.cursor_count > 64)
                fail(name, line, "cursors must be 1 to 64");
        } else if (key == "threshold_lsb") {
            count(words, 2, name, line);
            table.threshold_lsb = number(words[1], name, line);
            if (table.threshold_lsb <= 0)
                fail(name, line, "threshold LSB must be positive");
        } else {
            fail(name, line, "unknown key '" + key + "'");
        }
    }

    // every key present, and the rate and UI agreeing
    for (const char *key : {"corner", "rate", "ui_ps", "noise_mv", "cursor_first", "cursors", "threshold_lsb"})
        if (!seen.count(key))
            fail(name, line, std::string("missing key '") + key + "'");
    if ((table.rate == "full" && table.ui_ps != 100) || (table.rate == "half" && table.ui_ps != 200))
        fail(name, line, "ui_ps does not match rate " + table.rate);
    if (table.cursor_first > 0 || table.cursor_first + table.cursor_count <= 1)
        fail(name, line, "cursors must include h0 and h1");
    for (int index = 0; index < 5; index++)
        if (!trips.count(index))
            fail(name, line, "missing trip " + std::to_string(index));

    // cursor lines, one for every code
    table.cursors.assign(64, {});
    for (int code = 0; code < 64; code++) {
        if (!b1_lines.count(code))
            fail(name, line, "missing b1 code " + std::to_string(code));
        const auto &words = b1_lines[code];
        count(words, table.cursor_count + 2, name, b1_line_numbers[code]);
        for (int k = 0; k < table.cursor_count; k++)
            table.cursors[code].push_back(number(words[k + 2], name, b1_line_numbers[code]));
    }

    for (int index = 0; index < 5; index++)
        if (!cal_trips.count(index))
            table.cal_trip[index] = table.trip[index];
    return table;
}

ModelTable read_table(const std::string &path) {
    std::ifstream file(path);
    if (!file)
        throw TableError(path + ": cannot be read");
    std::stringstream text;
    text << file.rdbuf();
    return parse_table(text.str(), path);
}
