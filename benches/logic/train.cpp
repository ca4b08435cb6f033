// Training on one model table

#include <cstdio>
#include <cstdlib>
#include <string>

#include "logic_sim.h"

namespace {

int usage() {
    std::fprintf(stderr, "usage: train TABLE [--seed N] [--g0 N] [--dly N]\n");
    return 2;
}

bool parse_integer(const char *text, long low, long high, long &value) {
    char *end = nullptr;
    value = std::strtol(text, &end, 10);
    return *text && !*end && value >= low && value <= high;
}

}  // namespace

int main(int argc, char **argv) {
    std::string path;
    long seed = 1, g0 = -1, dly = -1;
    for (int i = 1; i < argc; i++) {
        std::string option = argv[i];
        long *target = option == "--seed" ? &seed : option == "--g0" ? &g0 : option == "--dly" ? &dly : nullptr;
        if (target) {
            long high = option == "--seed" ? 0x7fffffffL : option == "--g0" ? 63 : 15;
            if (++i >= argc || !parse_integer(argv[i], 0, high, *target)) {
                std::fprintf(stderr, "train: %s needs an integer from 0 to %ld\n", option.c_str(), high);
                return 2;
            }
        } else if (option.rfind("--", 0) == 0 || !path.empty()) {
            return usage();
        } else {
            path = option;
        }
    }
    if (path.empty())
        return usage();

    ModelTable table;
    try {
        table = read_table(path);
    } catch (const TableError &error) {
        std::fprintf(stderr, "train: %s\n", error.what());
        return 1;
    }

    // reset, then the main tap and delay trim that the lane uses
    LogicSim sim(table, table, static_cast<uint64_t>(seed));
    sim.reset();
    if (g0 >= 0)
        sim.write(G0, static_cast<int>(g0));
    if (dly >= 0)
        sim.write(DLY, static_cast<int>(dly));

    // settle, calibrate, train, calibrate again and lock
    const long limit = 65536 + 4 * 65536L;
    sim.run_until([&] { return sim.lock(); }, limit);

    Codes codes = sim.ports();
    long words = sim.words();
    Status status = sim.status();
    std::printf("b1_code = %d\n", codes.b1);
    std::printf("threshold_code = %d\n", codes.thr);
    for (int sampler = 0; sampler < 5; sampler++)
        std::printf("trim%d_code = %d\n", sampler, codes.trim[sampler]);
    std::printf("g0_code = %d\n", codes.g0);
    std::printf("dly_code = %d\n", codes.dly);
    std::printf("cal_fail = %d\n", status.cal_fail ? 1 : 0);
    std::printf("locked = %d\n", status.lock ? 1 : 0);
    std::printf("words = %ld\n", words);
    return 0;
}
