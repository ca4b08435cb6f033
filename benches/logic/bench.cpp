// Logic bench: the training loops closed around the model tables

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "logic_sim.h"

namespace {

// reset codes and settings of the logic
constexpr int B1_RESET = 32;
constexpr int THR_RESET = 0;
constexpr int SETTLE_DEFAULT = 16384;
constexpr long LOCK_LIMIT = 120000;
// cal reaches its port two synchroniser edges and one output register after the settle count
constexpr long SETTLE_TO_PORT = 3;

int checks = 0;
int failures = 0;

void check(bool ok, const std::string &what) {
    checks++;
    if (!ok) {
        failures++;
        std::printf("  FAIL %s\n", what.c_str());
    }
}

std::string format(const char *pattern, ...) __attribute__((format(printf, 1, 2)));
std::string format(const char *pattern, ...) {
    char text[512];
    va_list arguments;
    va_start(arguments, pattern);
    std::vsnprintf(text, sizeof text, pattern, arguments);
    va_end(arguments);
    return text;
}

struct Tables {
    std::string folder;
    ModelTable load(const std::string &corner, const std::string &rate) const {
        return read_table(folder + "/" + corner + "_" + rate + ".txt");
    }
};

// ideal codes from the table
int ideal_trim(const ModelTable &table, int sampler) {
    return static_cast<int>(std::lround(-table.cal_trip[sampler] / table.trim_lsb[sampler]));
}

// Where the error threshold can settle: between the lowest and highest received level of the
// ones over one PRBS7 period, as a threshold code with the error sampler's trip and trim.
std::pair<double, double> ideal_threshold(const ModelTable &table, int b1, int trim4) {
    Prbs7 pattern;
    std::vector<int> bits(127);
    for (int &bit : bits)
        bit = pattern.next();
    double low = 1e9, high = -1e9;
    for (int n = 0; n < 127; n++) {
        if (!bits[n])
            continue;
        double v = 0;
        for (int index = 0; index < table.cursor_count; index++) {
            int k = table.cursor_first + index;
            v += table.cursors[b1][index] * (2 * bits[((n - k) % 127 + 127) % 127] - 1);
        }
        low = std::min(low, v);
        high = std::max(high, v);
    }
    double origin = table.trip[4] + trim4 * table.trim_lsb[4];
    return {(low - origin) / table.threshold_lsb, (high - origin) / table.threshold_lsb};
}

// record the codes whenever one moves
struct Trace {
    std::FILE *file = nullptr;
    Codes last;
    bool started = false;
    void word(const LogicSim &sim) {
        Codes codes = sim.ports();
        bool moved = !started || codes.b1 != last.b1 || codes.thr != last.thr || codes.trim != last.trim ||
                     codes.cal != last.cal;
        if (!moved)
            return;
        started = true;
        last = codes;
        std::fprintf(file, "%ld,%d,%d,%d,%d,%d,%d,%d,%d\n", sim.words(), codes.cal, codes.b1, codes.thr,
                     codes.trim[0], codes.trim[1], codes.trim[2], codes.trim[3], codes.trim[4]);
    }
};

// Watch every word, because the threshold port must read code 0 whenever cal is high.
struct Watch {
    long cal_rise = -1;
    long threshold_in_cal = 0;
    void word(const LogicSim &sim) {
        Codes codes = sim.ports();
        if (codes.cal && cal_rise < 0)
            cal_rise = sim.words();
        if (codes.cal && codes.thr != 0)
            threshold_in_cal++;
    }
};

void check_codes(LogicSim &sim, const ModelTable &table, const std::string &label, int b1_tolerance) {
    Codes codes = sim.ports();
    int b1_null = table.b1_null();
    std::printf("  %s: b1 %d (h1 null at %d), threshold %d, trims %d %d %d %d %d\n", label.c_str(), codes.b1,
                b1_null, codes.thr, codes.trim[0], codes.trim[1], codes.trim[2], codes.trim[3], codes.trim[4]);
    check(std::abs(codes.b1 - b1_null) <= b1_tolerance,
          format("%s b1 %d within %d of %d", label.c_str(), codes.b1, b1_tolerance, b1_null));
    for (int sampler = 0; sampler < 5; sampler++) {
        int ideal = ideal_trim(table, sampler);
        check(std::abs(codes.trim[sampler] - ideal) <= 1,
              format("%s trim%d %d within 1 of %d", label.c_str(), sampler, codes.trim[sampler], ideal));
    }
    auto [low, high] = ideal_threshold(table, codes.b1, codes.trim[4]);
    check(codes.thr > low && codes.thr < high,
          format("%s threshold %d inside the ones' levels, codes %.1f to %.1f", label.c_str(), codes.thr, low, high));
}

// error-free data for a stretch after lock
void check_data(LogicSim &sim, const std::string &label, long words) {
    int before = sim.read(ERRORS);
    bool held = true;
    for (long i = 0; i < words; i++) {
        sim.cycle();
        held = held && sim.lock();
    }
    int errors = sim.read(ERRORS) - before;
    std::printf("  %s: %d errors in %ld bits after lock\n", label.c_str(), errors, 40 * words);
    check(held, label + " lock held");
    check(errors == 0, format("%s no errors, %d counted", label.c_str(), errors));
}

// one case for each corner
void corner_case(const Tables &tables, const std::string &corner, const std::string &trace_path) {
    std::printf("corner %s, full rate\n", corner.c_str());
    ModelTable full = tables.load(corner, "full");
    ModelTable half = tables.load(corner, "half");
    LogicSim sim(full, half, 11);
    Watch watch;
    Trace trace;
    if (!trace_path.empty()) {
        trace.file = std::fopen(trace_path.c_str(), "w");
        if (!trace.file)
            throw std::runtime_error("cannot write " + trace_path);
        std::ifstream table_file(tables.folder + "/" + corner + "_full.txt");
        std::string first_line;
        std::getline(table_file, first_line);
        std::fprintf(trace.file, "# make logic, corner %s, full rate, table %s_full.txt, noise seed 11\n",
                     corner.c_str(), corner.c_str());
        std::fprintf(trace.file, "%s\n", first_line.c_str());
        std::fprintf(trace.file, "word,cal,b1,threshold,trim0,trim1,trim2,trim3,trim4\n");
    }
    sim.on_word = [&](const LogicSim &s) {
        watch.word(s);
        if (trace.file)
            trace.word(s);
    };
    sim.reset();

    // register defaults
    check(sim.read(SETTLE) == SETTLE_DEFAULT, corner + " settle count defaults to 16384");
    bool locked = sim.run_until([&] { return sim.lock(); }, SETTLE_DEFAULT + LOCK_LIMIT);
    std::printf("  lock after %ld words, cal first high at word %ld\n", sim.words(), watch.cal_rise);
    check(locked, corner + " locks");

    // the settle count, then cal
    check(watch.cal_rise == SETTLE_DEFAULT + SETTLE_TO_PORT,
          format("%s cal rises %ld words after reset, settle count %d", corner.c_str(), watch.cal_rise,
                 SETTLE_DEFAULT));
    check(watch.threshold_in_cal == 0, format("%s threshold code 0 while cal is high (%ld words not)", corner.c_str(),
                                              watch.threshold_in_cal));

    Status status = sim.status();
    check(!status.cal_fail && status.failed == 0, corner + " no cal_fail");
    check(!status.train_timeout, corner + " no training time-out");
    check(status.state == DATA, corner + " sequencer in data mode");
    check_codes(sim, full, corner, 3);
    if (trace.file) {
        trace.started = false;
        trace.word(sim);
    }
    check_data(sim, corner, 2000);
    if (trace.file)
        std::fclose(trace.file);
}

// trained at tt full rate, locked, with a few words of data behind it
struct Trained {
    ModelTable full, half;
    LogicSim sim;
    Watch watch;
    Trained(const Tables &tables, uint64_t seed)
        : full(tables.load("tt", "full")), half(tables.load("tt", "half")), sim(full, half, seed) {
        sim.on_word = [this](const LogicSim &s) { watch.word(s); };
        sim.reset();
        bool locked = sim.run_until([&] { return sim.lock(); }, SETTLE_DEFAULT + LOCK_LIMIT);
        check(locked, "tt locks before the case");
        sim.run(100);
    }
};

bool same_codes(const Codes &a, const Codes &b) {
    return a.g0 == b.g0 && a.b1 == b.b1 && a.dly == b.dly && a.trim == b.trim && a.thr == b.thr;
}

// the transmitter's pattern is measure.prbs7 from state 0x7f
void prbs_case() {
    std::printf("PRBS7 of the bench transmitter\n");
    const std::string expected = "0000001000001100001010001111001000101100";
    Prbs7 pattern;
    std::string bits;
    for (size_t i = 0; i < expected.size(); i++)
        bits += char('0' + pattern.next());
    check(bits == expected, "first 40 bits " + bits);
}

// garbled tables must fail
void table_case(const Tables &tables) {
    std::printf("model table reader\n");
    std::ifstream file(tables.folder + "/tt_full.txt");
    std::stringstream text;
    text << file.rdbuf();
    std::vector<std::string> lines;
    for (std::string line; std::getline(text, line);)
        lines.push_back(line);
    auto join = [](const std::vector<std::string> &parts) {
        std::string result;
        for (const auto &part : parts)
            result += part + "\n";
        return result;
    };
    auto edited = [&](const std::string &prefix, const std::string &replacement) {
        std::vector<std::string> result;
        bool found = false;
        for (const auto &line : lines) {
            if (!found && line.rfind(prefix, 0) == 0) {
                found = true;
                if (!replacement.empty())
                    result.push_back(replacement);
            } else {
                result.push_back(line);
            }
        }
        if (!found)
            throw std::runtime_error("table case: no line starts with " + prefix);
        return join(result);
    };
    auto fails = [](const std::string &body, const std::string &what) {
        bool thrown = false;
        try {
            parse_table(body, what);
        } catch (const TableError &error) {
            thrown = true;
            std::printf("  refused %s: %s\n", what.c_str(), error.what());
        }
        check(thrown, "reader refuses " + what);
    };

    // reordered keys and comments read the same
    std::vector<std::string> reversed(lines.rbegin(), lines.rend());
    reversed.push_back("# trailing comment");
    ModelTable original = parse_table(join(lines), "tt_full");
    ModelTable shuffled = parse_table(join(reversed), "reversed");
    check(original.cursors == shuffled.cursors && original.trip == shuffled.trip &&
              original.cal_trip == shuffled.cal_trip && original.threshold_lsb == shuffled.threshold_lsb,
          "reader takes keys in any order");

    // cursors land where their own line puts them
    auto values_of = [&](const std::string &prefix) {
        for (const auto &line : lines) {
            if (line.rfind(prefix, 0) == 0) {
                std::istringstream fields(line.substr(prefix.size()));
                std::vector<double> values;
                for (double value; fields >> value;)
                    values.push_back(value);
                return values;
            }
        }
        throw std::runtime_error("table case: no line starts with " + prefix);
    };
    std::vector<double> line49 = values_of("b1 49 ");
    int first = original.cursor_first;
    check(original.cursor(49, first) == line49.at(0) && original.cursor(49, 0) == line49.at(-first) &&
              original.cursor(49, 1) == line49.at(1 - first),
          "reader places h-1, h0 and h1 of the line b1 49");

    // cal_trip where given, trip elsewhere
    std::vector<std::string> without_cal;
    for (const auto &line : lines)
        if (line.rfind("cal_trip", 0) != 0)
            without_cal.push_back(line);
    ModelTable with_cal = parse_table(join(without_cal) + "cal_trip 1 -1.6\n", "cal_trip");
    check(with_cal.cal_trip[1] == -1.6 && with_cal.cal_trip[0] == with_cal.trip[0] &&
              with_cal.cal_trip[4] == with_cal.trip[4],
          "cal_trip falls back to trip where absent");

    fails(edited("threshold_lsb", ""), "a missing key");
    fails(edited("b1 17 ", ""), "a missing b1 code");
    fails(edited("b1 5 ", "b1 5 16.684 135.2 55.4 25.5"), "a b1 line with too few values");
    fails(edited("trip 3 ", "trip 3 -0.40 1.490 2"), "a trip line with too many values");
    fails(edited("noise_mv", "noise_mv 1.0x"), "an unparsable number");
    fails(edited("noise_mv", "noise_mv nan"), "a number that is not finite");
    fails(edited("ui_ps", "ui_ps 200"), "a UI that does not match the rate");
    fails(edited("corner", "corner tt\nbandwidth 5"), "an unknown key");
    fails(edited("trip 2 ", "trip 4 2.60 1.490"), "a sampler given twice");
    fails(edited("cursors", "cursors six"), "a cursor count that is not a number");
    bool unreadable = false;
    try {
        read_table(tables.folder + "/nokit_full.txt");
    } catch (const TableError &) {
        unreadable = true;
    }
    check(unreadable, "reader refuses a file that does not exist");
}

// codes written by the bus reach the ports, sign bit set for positive codes
void register_case(const Tables &tables) {
    std::printf("registers and lane ports\n");
    ModelTable full = tables.load("tt", "full");
    LogicSim sim(full, full, 3);
    sim.reset();
    sim.run(1);
    Codes reset = sim.ports();
    check(reset.en && !reset.cal && reset.b1 == B1_RESET && reset.thr == THR_RESET && reset.g0 == 32 &&
              reset.dly == 8 && reset.trim == std::array<int, 5>{},
          "reset codes at the ports");
    check(sim.read(TRAIN_LIMIT) == 32768 && sim.read(CAL_LIMIT) == 160, "limit registers at their defaults");

    const std::array<int, 5> trims = {5, -5, 63, -64, 0};
    for (int sampler = 0; sampler < 5; sampler++)
        sim.write(TRIM0 + sampler, trims[sampler]);
    sim.write(THRESHOLD, -32);
    sim.write(G0, 17);
    sim.write(DLY, 11);
    sim.write(B1, 40);
    sim.run(2);
    Codes codes = sim.ports();
    const std::array<int, 5> stored = {5, -5, 63, -63, 0};
    check(codes.trim == stored, "trims +5 -5 +63 -64 0 reach the ports as +5 -5 +63 -63 0");
    check(codes.thr == -31 && codes.g0 == 17 && codes.dly == 11 && codes.b1 == 40,
          "threshold -32 stored as -31, g0, dly and b1 at the ports");
    for (int sampler = 0; sampler < 5; sampler++)
        check(sim.read(TRIM0 + sampler) == stored[sampler], format("trim%d reads back", sampler));
    check(sim.read(THRESHOLD) == -31 && sim.read(G0) == 17 && sim.read(DLY) == 11 && sim.read(B1) == 40,
          "threshold, g0, dly and b1 read back");
    sim.write(THRESHOLD, 31);
    sim.run(2);
    check(sim.ports().thr == 31, "threshold +31 sets the sign bit");

    // an asynchronous reset with no clock edge
    sim.assert_reset();
    codes = sim.ports();
    check(codes.b1 == B1_RESET && codes.thr == THR_RESET && codes.trim == std::array<int, 5>{} && codes.g0 == 32,
          "reset takes the ports to their reset codes at once");
}

// the settle register sets the wait before calibration
void settle_case(const Tables &tables) {
    std::printf("settle count from the register\n");
    ModelTable full = tables.load("tt", "full");
    LogicSim sim(full, full, 5);
    Watch watch;
    sim.on_word = [&](const LogicSim &s) { watch.word(s); };
    sim.reset();
    sim.write(SETTLE, 1000);
    sim.run(2000);
    std::printf("  cal first high at word %ld\n", watch.cal_rise);
    check(watch.cal_rise == 1000 + SETTLE_TO_PORT, format("cal rises at word %ld", watch.cal_rise));
}

// poll the sequencer until it reaches a state
bool wait_state(LogicSim &sim, int state, long limit) {
    long start = sim.words();
    while (sim.words() - start < limit) {
        if (sim.status().state == state)
            return true;
        sim.run(15);
    }
    return false;
}

// a sampler whose offset is beyond the trim range
int cal_fail_case(const Tables &tables) {
    std::printf("calibration that can't succeed: sampler 2 trips at +120 mV\n");
    ModelTable full = tables.load("tt", "full");
    full.trip[2] = full.cal_trip[2] = 120.0;
    LogicSim sim(full, full, 7);
    sim.reset();
    bool reached = wait_state(sim, DATA, SETTLE_DEFAULT + LOCK_LIMIT);
    Status status = sim.status();
    Codes codes = sim.ports();
    std::printf("  status cal_fail %d, failed samplers 0x%02x, trim2 %d, state %d\n", status.cal_fail, status.failed,
                codes.trim[2], status.state);
    check(reached, "sequencer goes on to data mode");
    check(status.cal_fail, "cal_fail flagged");
    check(status.failed == 1 << 2, "only sampler 2 failed");
    check(codes.trim[2] == -63, "trim2 left at the end of its range");
    for (int sampler : {0, 1, 3, 4})
        check(std::abs(codes.trim[sampler] - ideal_trim(full, sampler)) <= 1,
              format("trim%d still calibrated", sampler));
    check(std::abs(codes.b1 - full.b1_null()) <= 3, "training still ran");
    return status.cal_fail && status.failed == 1 << 2 && codes.trim[2] == -63 ? 1 : 0;
}

// a calibration cut short by its step limit
void cal_timeout_case(const Tables &tables) {
    std::printf("calibration time-out: three steps, sampler 1 trips at +30 mV\n");
    ModelTable full = tables.load("tt", "full");
    full.trip[1] = full.cal_trip[1] = 30.0;
    LogicSim sim(full, full, 9);
    sim.reset();
    sim.write(CAL_LIMIT, 3);
    bool trained = wait_state(sim, TRAIN, SETTLE_DEFAULT + LOCK_LIMIT);
    Status status = sim.status();
    Codes codes = sim.ports();
    std::printf("  after the first calibration: cal time-out %d, failed 0x%02x, trim1 %d\n", status.cal_timeout,
                status.failed, codes.trim[1]);
    check(trained, "training follows the time-out");
    check(status.cal_timeout && status.cal_fail && (status.failed & 2), "time-out flags cal_fail for sampler 1");
    check(codes.trim[1] == -3, "trim1 kept where the time-out left it");
    check(wait_state(sim, DATA, LOCK_LIMIT), "sequencer goes on to data mode");
}

// a training cut short by its word limit
void train_timeout_case(const Tables &tables) {
    std::printf("training time-out after 400 words\n");
    ModelTable full = tables.load("tt", "full");
    LogicSim sim(full, full, 13);
    sim.reset();
    sim.write(TRAIN_LIMIT, 400);
    bool reached = wait_state(sim, DATA, SETTLE_DEFAULT + LOCK_LIMIT);
    Status status = sim.status();
    int b1 = sim.ports().b1;
    std::printf("  train time-out %d, b1 %d on its way from %d to %d\n", status.train_timeout, b1, B1_RESET,
                full.b1_null());
    check(reached, "sequencer goes on to data mode");
    check(status.train_timeout, "training time-out flagged");
    check(b1 > B1_RESET && b1 < full.b1_null() - 2, "b1 kept at its last code");
}

// idle keeps every code and wake retrains nothing
void idle_case(const Tables &tables) {
    std::printf("idle and wake\n");
    Trained run(tables, 17);
    LogicSim &sim = run.sim;
    Codes before = sim.ports();
    int errors = sim.read(ERRORS);
    long changed = 0, enabled = 0, cal = 0;
    sim.on_word = [&](const LogicSim &s) {
        Codes codes = s.ports();
        changed += !same_codes(codes, before);
        cal += codes.cal;
    };
    sim.write(CONTROL, 0);
    sim.run(4);
    sim.on_word = [&](const LogicSim &s) {
        Codes codes = s.ports();
        changed += !same_codes(codes, before);
        enabled += codes.en;
        cal += codes.cal;
    };
    sim.run(2000);
    check(enabled == 0, "en low through idle");
    check(!sim.lock(), "lock not reported in idle");
    sim.on_word = [&](const LogicSim &s) {
        Codes codes = s.ports();
        changed += !same_codes(codes, before);
        cal += codes.cal;
    };
    sim.write(CONTROL, 1);
    long wake = sim.words();
    bool locked = sim.run_until([&] { return sim.lock(); }, 5000);
    std::printf("  lock %ld words after wake\n", sim.words() - wake);
    check(locked, "lock again after wake");
    sim.run(3000);
    check(changed == 0, format("codes kept through idle and wake (%ld words differ)", changed));
    check(cal == 0, "no calibration on wake");
    check(sim.status().state == DATA, "sequencer stays in data mode");
    check(sim.read(ERRORS) == errors, "no errors counted over idle and wake");
    sim.on_word = nullptr;
}

// idle in the middle of training holds the codes, and training finishes after wake
void idle_training_case(const Tables &tables) {
    std::printf("idle during training\n");
    ModelTable full = tables.load("tt", "full");
    LogicSim sim(full, full, 19);
    sim.reset();
    check(wait_state(sim, TRAIN, SETTLE_DEFAULT + LOCK_LIMIT), "training starts");
    sim.run(300);
    sim.write(CONTROL, 0);
    sim.run(4);
    Codes before = sim.ports();
    long changed = 0;
    sim.on_word = [&](const LogicSim &s) { changed += !same_codes(s.ports(), before); };
    sim.run(1500);
    sim.on_word = nullptr;
    check(changed == 0, format("codes held in idle (%ld words differ)", changed));
    sim.write(CONTROL, 1);
    bool locked = sim.run_until([&] { return sim.lock(); }, LOCK_LIMIT);
    check(locked, "training completes and locks after wake");
    check_codes(sim, full, "after wake", 3);
}

// a rate change keeps the trims, retrains b1 and the threshold, then recalibrates
void rate_case(const Tables &tables) {
    Trained run(tables, 23);
    LogicSim &sim = run.sim;
    for (int half : {1, 0}) {
        const ModelTable &table = half ? run.half : run.full;
        std::printf("rate change to %s rate\n", half ? "half" : "full");
        std::array<int, 5> trims = sim.ports().trim;
        long trims_moved = 0, cal_rises = 0, reloaded = 0;
        bool was_cal = false;
        bool trained = false;
        sim.on_word = [&](const LogicSim &s) {
            Codes codes = s.ports();
            if (!trained && codes.b1 == B1_RESET && codes.thr == THR_RESET)
                reloaded = 1;
            if (codes.cal && !was_cal)
                cal_rises++;
            if (codes.cal)
                trained = true;
            if (!trained && codes.trim != trims)
                trims_moved++;
            was_cal = codes.cal;
        };
        sim.write(CONTROL, 1 | half << 1);
        sim.run(20);
        check(sim.status().state == RATE || sim.status().state == TRAIN, "sequencer retrains");
        bool locked = sim.run_until([&] { return sim.lock(); }, LOCK_LIMIT);
        sim.on_word = nullptr;
        std::string label = half ? "half rate" : "full rate again";
        check(locked, label + " locks");
        check(reloaded == 1, label + ": b1 and threshold restart from their reset codes");
        check(trims_moved == 0, label + ": trims kept until the calibration after training");
        check(cal_rises == 1, format("%s: one calibration, after training (%ld)", label.c_str(), cal_rises));
        check(!sim.status().train_timeout, label + ": no training time-out");
        check_codes(sim, table, label, 3);
        check_data(sim, label, 2000);
    }
}

// the checker counts every error that the bench puts in
void checker_case(const Tables &tables) {
    std::printf("PRBS checker with injected errors\n");
    Trained run(tables, 29);
    LogicSim &sim = run.sim;
    sim.write(ERRORS, 0);
    check(sim.read(ERRORS) == 0, "error count clears");

    // single flips at both ends of a word, in both halves of the 80-bit word and two in one word
    sim.inject = {1ULL << 0, 0, 0, 1ULL << 39, 0, 0, 0, (1ULL << 17) | (1ULL << 33), 0, 0, 1ULL << 20};
    sim.run(40);
    int counted = sim.read(ERRORS);
    std::printf("  5 errors injected, %d counted\n", counted);
    check(counted == 5, format("checker counts 5 injected errors (%d)", counted));
    check(sim.lock(), "lock held through single errors");

    // a burst of garbled words loses lock, which returns
    for (int word = 0; word < 12; word++)
        sim.inject.push_back(0x5555555555ULL ^ (word & 1 ? 0xffffffffffULL : 0));
    bool lost = sim.run_until([&] { return !sim.lock(); }, 40);
    check(lost, "a burst of garbled words drops lock");
    bool regained = sim.run_until([&] { return sim.lock(); }, 200);
    check(regained, "lock returns after the burst");
    sim.write(ERRORS, 0);
    sim.run(1000);
    check(sim.read(ERRORS) == 0, "no errors after lock returns");
}

int main_cases(const Tables &tables, const std::string &trace_path) {
    prbs_case();
    table_case(tables);
    register_case(tables);
    settle_case(tables);
    for (const char *corner : {"tt", "ss", "ff", "ss_cold", "ff_hot"})
        corner_case(tables, corner, std::string(corner) == "tt" ? trace_path : "");
    int flagged = cal_fail_case(tables);
    cal_timeout_case(tables);
    train_timeout_case(tables);
    idle_case(tables);
    idle_training_case(tables);
    rate_case(tables);
    checker_case(tables);

    std::printf("failures = %d\n", failures);
    std::printf("checks = %d\n", checks);
    std::printf("cal_fail_flagged = %d\n", flagged);
    return 0;
}

}  // namespace

int main(int argc, char **argv) {
    std::string folder = "tests/cases/model_tables";
    std::string trace;
    for (int i = 1; i < argc; i++) {
        std::string option = argv[i];
        if (option == "--tables" && i + 1 < argc)
            folder = argv[++i];
        else if (option == "--trace" && i + 1 < argc)
            trace = argv[++i];
        else {
            std::fprintf(stderr, "usage: bench [--tables FOLDER] [--trace FILE]\n");
            return 2;
        }
    }
    try {
        return main_cases({folder}, trace);
    } catch (const std::exception &error) {
        std::fprintf(stderr, "bench: %s\n", error.what());
        return 1;
    }
}
