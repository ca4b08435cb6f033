// Model table reader
#pragma once

#include <array>
#include <stdexcept>
#include <string>
#include <vector>

struct ModelTable {
    std::string corner;
    std::string rate;
    double ui_ps = 0;
    double noise_mv = 0;
    int cursor_first = 0;
    int cursor_count = 0;
    std::vector<std::vector<double>> cursors;   // [b1 code][cursor], h[cursor_first] first
    std::array<double, 5> trip{};
    std::array<double, 5> trim_lsb{};
    std::array<double, 5> cal_trip{};
    double threshold_lsb = 0;

    double cursor(int b1, int k) const;
    int b1_null() const;
};

struct TableError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

ModelTable read_table(const std::string &path);
ModelTable parse_table(const std::string &text, const std::string &name);
