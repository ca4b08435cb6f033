// Lane model from a table, one word at a time
#pragma once

#include <array>
#include <cstdint>
#include <deque>

#include "model_table.h"

// Seeded noise, the same on every host
class Noise {
public:
    explicit Noise(uint64_t seed);
    uint64_t next();
    double uniform();
    double gaussian();

private:
    std::array<uint64_t, 4> state_{};
    bool has_spare_ = false;
    double spare_ = 0;
};

// Bench transmitter, PRBS7 from state 0x7f as benches/measure.py
class Prbs7 {
public:
    int next();

private:
    unsigned state_ = 0x7f;
};

struct Codes {
    bool en = true;
    bool cal = false;
    bool half_rate = false;
    int g0 = 0;
    int b1 = 0;
    int dly = 0;
    std::array<int, 5> trim{};
    int thr = 0;
};

struct Word {
    uint64_t q = 0;      // bit 4c + p from data sampler p in cycle c
    uint16_t qe = 0;     // bit c from the error sampler, on the bit of q[4c]
    std::array<int, 40> sent{};
};

class LaneModel {
public:
    LaneModel(const ModelTable &full, const ModelTable &half, uint64_t seed);
    Word word(const Codes &codes);
    const ModelTable &table(bool half_rate) const { return half_rate ? half_ : full_; }
    void set_wake_words(int words) { wake_words_ = words; }

private:
    int bit(long n);
    double level(const ModelTable &table, int b1, long n);

    ModelTable full_;
    ModelTable half_;
    Noise noise_;
    Prbs7 transmitter_;
    std::deque<int> bits_;
    long first_ = 0;
    long now_ = 0;
    int wake_words_ = 25;
    int waking_ = 0;
    bool was_enabled_ = true;
};
