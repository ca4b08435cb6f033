// Lane model from a table, one word at a time

#include "lane_model.h"

#include <cmath>

namespace {

uint64_t split_mix(uint64_t &x) {
    uint64_t z = (x += 0x9e3779b97f4a7c15ULL);
    z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ULL;
    z = (z ^ (z >> 27)) * 0x94d049bb133111ebULL;
    return z ^ (z >> 31);
}

uint64_t rotate(uint64_t x, int k) { return (x << k) | (x >> (64 - k)); }

}  // namespace

Noise::Noise(uint64_t seed) {
    for (auto &word : state_)
        word = split_mix(seed);
}

// xoshiro256**
uint64_t Noise::next() {
    uint64_t result = rotate(state_[1] * 5, 7) * 9;
    uint64_t t = state_[1] << 17;
    state_[2] ^= state_[0];
    state_[3] ^= state_[1];
    state_[1] ^= state_[2];
    state_[0] ^= state_[3];
    state_[2] ^= t;
    state_[3] = rotate(state_[3], 45);
    return result;
}

double Noise::uniform() { return (next() >> 11) * 0x1.0p-53; }

// Marsaglia's polar method
double Noise::gaussian() {
    if (has_spare_) {
        has_spare_ = false;
        return spare_;
    }
    double u, v, s;
    do {
        u = 2 * uniform() - 1;
        v = 2 * uniform() - 1;
        s = u * u + v * v;
    } while (s >= 1 || s == 0);
    double scale = std::sqrt(-2 * std::log(s) / s);
    spare_ = v * scale;
    has_spare_ = true;
    return u * scale;
}

int Prbs7::next() {
    unsigned bit = ((state_ >> 6) ^ (state_ >> 5)) & 1;
    state_ = ((state_ << 1) | bit) & 0x7f;
    return static_cast<int>(bit);
}

LaneModel::LaneModel(const ModelTable &full, const ModelTable &half, uint64_t seed)
    : full_(full), half_(half), noise_(seed) {
    // the transmitter has been running for a while
    for (int i = 0; i < 64; i++)
        bits_.push_back(transmitter_.next());
    first_ = -32;
}

int LaneModel::bit(long n) {
    while (first_ + static_cast<long>(bits_.size()) <= n)
        bits_.push_back(transmitter_.next());
    while (n - first_ > 256) {
        bits_.pop_front();
        first_++;
    }
    return bits_.at(n - first_);
}

// received value of bit n, v[n] = sum of h[k](b1) d[n-k] with d = +-1
double LaneModel::level(const ModelTable &table, int b1, long n) {
    double value = 0;
    for (int index = 0; index < table.cursor_count; index++) {
        int k = table.cursor_first + index;
        value += table.cursors[b1][index] * (2 * bit(n - k) - 1);
    }
    return value;
}

Word LaneModel::word(const Codes &codes) {
    const ModelTable &active = table(codes.half_rate);
    Word result;

    // the tails need a while after wake, and in idle the data registers give zeros
    if (!codes.en) {
        was_enabled_ = false;
        now_ += 40;
        return result;
    }
    if (!was_enabled_) {
        was_enabled_ = true;
        waking_ = wake_words_;
    }

    for (int position = 0; position < 40; position++, now_++) {
        result.sent[position] = bit(now_);
        if (waking_ > 0) {
            if (noise_.next() & 1)
                result.q |= 1ULL << position;
            continue;
        }

        // data sampler p takes every fourth bit; the error sampler shares phase 0
        int p = position % 4;
        double v = codes.cal ? 0.0 : level(active, codes.b1, now_);
        double trip = (codes.cal ? active.cal_trip[p] : active.trip[p]) + codes.trim[p] * active.trim_lsb[p];
        if (v + active.noise_mv * noise_.gaussian() > trip)
            result.q |= 1ULL << position;
        if (p == 0) {
            double error_trip = (codes.cal ? active.cal_trip[4] : active.trip[4]) +
                                codes.trim[4] * active.trim_lsb[4] + codes.thr * active.threshold_lsb;
            if (v + active.noise_mv * noise_.gaussian() > error_trip)
                result.qe |= 1u << (position / 4);
        }
    }
    if (waking_ > 0)
        waking_--;
    return result;
}
