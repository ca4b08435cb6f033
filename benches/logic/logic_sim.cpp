// Logic under test around the lane model

#include "logic_sim.h"

#include <stdexcept>

#include "Vlane_logic.h"
#include "verilated.h"

int signed_code(int sign, int magnitude) { return sign ? magnitude : -magnitude; }

LogicSim::LogicSim(const ModelTable &full, const ModelTable &half, uint64_t seed)
    : context_(new VerilatedContext), model_(full, half, seed) {
    top_.reset(new Vlane_logic(context_.get()));
}

LogicSim::~LogicSim() { top_->final(); }

// sign bit for positive codes, magnitude on the other bits
Codes LogicSim::ports() const {
    const Vlane_logic &t = *top_;
    Codes codes;
    codes.en = t.en;
    codes.cal = t.cal;
    codes.half_rate = t.rate;
    codes.g0 = t.g0_0 | t.g0_1 << 1 | t.g0_2 << 2 | t.g0_3 << 3 | t.g0_4 << 4 | t.g0_5 << 5;
    codes.b1 = t.b1_0 | t.b1_1 << 1 | t.b1_2 << 2 | t.b1_3 << 3 | t.b1_4 << 4 | t.b1_5 << 5;
    codes.dly = t.dly_0 | t.dly_1 << 1 | t.dly_2 << 2 | t.dly_3 << 3;
#define TRIM(n) signed_code(t.t##n##_s, t.t##n##_0 | t.t##n##_1 << 1 | t.t##n##_2 << 2 | t.t##n##_3 << 3 | \
                                            t.t##n##_4 << 4 | t.t##n##_5 << 5)
    codes.trim = {TRIM(0), TRIM(1), TRIM(2), TRIM(3), TRIM(4)};
#undef TRIM
    codes.thr = signed_code(t.th_s, t.th_0 | t.th_1 << 1 | t.th_2 << 2 | t.th_3 << 3 | t.th_4 << 4);
    return codes;
}

bool LogicSim::lock() const { return top_->lock; }

// reset with no clock edge
void LogicSim::assert_reset() {
    top_->rst_n = 0;
    top_->eval();
}

void LogicSim::reset() {
    top_->rst_n = 0;
    top_->reg_write = 0;
    top_->reg_address = 0;
    top_->reg_write_data = 0;
    top_->q = 0;
    top_->qe = 0;
    top_->wclk = 0;
    top_->eval();
    for (int i = 0; i < 2; i++) {
        top_->wclk = 1;
        top_->eval();
        top_->wclk = 0;
        top_->eval();
    }
    top_->rst_n = 1;
    top_->eval();
    pipeline_.assign(LATENCY, ports());
    words_ = 0;

    // the reset synchroniser lets go on the second edge
    run(2);
}

// one word: the lane sees the codes of LATENCY words ago
void LogicSim::cycle() {
    Word word = model_.word(pipeline_.front());
    pipeline_.pop_front();
    if (!inject.empty()) {
        word.q ^= inject.front();
        inject.pop_front();
    }
    last_q_ = word.q;
    top_->q = word.q;
    top_->qe = word.qe;
    top_->wclk = 1;
    top_->eval();
    top_->wclk = 0;
    top_->eval();
    top_->reg_write = 0;
    words_++;
    pipeline_.push_back(ports());
    if (on_word)
        on_word(*this);
}

void LogicSim::run(long words) {
    for (long i = 0; i < words; i++)
        cycle();
}

bool LogicSim::run_until(const std::function<bool()> &done, long limit) {
    for (long i = 0; i < limit; i++) {
        if (done())
            return true;
        cycle();
    }
    return done();
}

void LogicSim::write(int address, int value) {
    top_->reg_address = address;
    top_->reg_write_data = value & 0xffff;
    top_->reg_write = 1;
    cycle();
}

int LogicSim::read(int address) {
    top_->reg_address = address;
    top_->reg_write = 0;
    cycle();
    int value = top_->reg_read_data;
    return value >= 0x8000 && (address == THRESHOLD || (address >= TRIM0 && address < TRIM0 + 5)) ? value - 0x10000
                                                                                                   : value;
}

Status LogicSim::status() {
    int value = read(STATUS);
    return {bool(value & 1), bool(value & 2), bool(value & 4), bool(value & 8), (value >> 4) & 0x1f,
            (value >> 9) & 7};
}
