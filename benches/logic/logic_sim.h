// Logic under test around the lane model
#pragma once

#include <cstdint>
#include <deque>
#include <functional>
#include <memory>
#include <string>

#include "lane_model.h"

class VerilatedContext;
class Vlane_logic;

// register addresses
enum Register : int {
    CONTROL = 0x0, G0 = 0x1, B1 = 0x2, DLY = 0x3, TRIM0 = 0x4, THRESHOLD = 0x9,
    SETTLE = 0xa, TRAIN_LIMIT = 0xb, CAL_LIMIT = 0xc, STATUS = 0xd, ERRORS = 0xe,
};

// sequencer states in the status register
enum State : int { SETTLING = 0, CAL1 = 1, TRAIN = 2, CAL2 = 3, DATA = 4, RATE = 5 };

struct Status {
    bool lock, cal_fail, cal_timeout, train_timeout;
    int failed, state;
};

class LogicSim {
public:
    // Codes reach the lane's samplers this many words after the logic drives them.
    static constexpr int LATENCY = 3;

    LogicSim(const ModelTable &full, const ModelTable &half, uint64_t seed);
    ~LogicSim();

    void reset();
    void assert_reset();
    void cycle();
    void run(long words);
    bool run_until(const std::function<bool()> &done, long limit);
    void write(int address, int value);
    int read(int address);
    Status status();

    Codes ports() const;
    bool lock() const;
    long words() const { return words_; }
    LaneModel &model() { return model_; }
    uint64_t last_q() const { return last_q_; }

    // bit flips added to the next words, one mask a word
    std::deque<uint64_t> inject;
    // called after every word with the codes at the logic's ports
    std::function<void(const LogicSim &)> on_word;

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vlane_logic> top_;
    LaneModel model_;
    std::deque<Codes> pipeline_;
    long words_ = 0;
    uint64_t last_q_ = 0;
};

int signed_code(int sign, int magnitude);
