// ============================================================================
// pharb_trim_tb.cpp    Self-checking Verilator bench of pharb_trim
// ============================================================================

#include "Vpharb_trim.h"
#include "verilated.h"

#include <cstdio>
#include <fstream>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

namespace {

// ----------------------------------------------------------------------------
// Trial schedule
// ----------------------------------------------------------------------------

constexpr int BASE          = 68;
constexpr int BITS          = 8;
constexpr int RESET_CODE    = 67;
constexpr int SYNC_EDGES    = 2;
constexpr int CHARGE_CYCLES = 8;
constexpr int TAIL_CYCLES   = 4;

// Reset cycles of each trial, bit 0 first
constexpr int RESET_CYCLES[BITS] = {1, 1, 1, 1, 2, 3, 4, 4};

// Edge 0 is the first rising edge that samples CAL_EN high. The synchroniser
// raises start after edge 1 and the sequencer takes it at edge 2, and each
// trial then lasts its reset cycles, eight charge cycles and one compare
// cycle: 2 + (4 + 4 + 3 + 2 + 1 + 1 + 1 + 1) + 8 * (8 + 1) = 91.
constexpr int DONE_EDGE = 91;

constexpr int trial_cycles(int bit) { return RESET_CYCLES[bit] + CHARGE_CYCLES + 1; }

constexpr int search_cycles() {
    int total = 0;
    for (int bit = 0; bit < BITS; ++bit) total += trial_cycles(bit);
    return total;
}

static_assert(SYNC_EDGES + search_cycles() == DONE_EDGE, "done edge does not follow the schedule");

struct Slot {
    int bit;     // -1 before the search, -2 after it
    int phase;
};

// Trial and phase in the cycle after a given edge
Slot slot_after(int edge) {
    if (edge < SYNC_EDGES) return {-1, 0};
    int cycle = edge - SYNC_EDGES;
    for (int bit = BITS - 1; bit >= 0; --bit) {
        if (cycle < trial_cycles(bit)) return {bit, cycle};
        cycle -= trial_cycles(bit);
    }
    return {-2, 0};
}

bool is_compare(const Slot& slot) {
    return slot.bit >= 0 && slot.phase == RESET_CYCLES[slot.bit] + CHARGE_CYCLES;
}

// ----------------------------------------------------------------------------
// Checks
// ----------------------------------------------------------------------------

long failures = 0;

// Each named check counts once for its owner, with the first violation
class Checker {
  public:
    explicit Checker(std::string label) : label_(std::move(label)) {}

    void expect(const std::string& check, bool condition, const std::string& detail) {
        if (!condition && !violations_.count(check)) {
            violations_[check] = detail;
            order_.push_back(check);
        }
    }

    void report() {
        for (const auto& check : order_) {
            std::printf("FAIL  %s: %s: %s\n", label_.c_str(), check.c_str(), violations_[check].c_str());
            ++failures;
        }
        order_.clear();
        violations_.clear();
    }

  private:
    std::string label_;
    std::map<std::string, std::string> violations_;
    std::vector<std::string> order_;
};

std::string format(const char* pattern, long a = 0, long b = 0, long c = 0) {
    char text[160];
    std::snprintf(text, sizeof text, pattern, a, b, c);
    return text;
}

// ----------------------------------------------------------------------------
// Calibration under test
// ----------------------------------------------------------------------------

struct Calibration {
    Checker checker;
    double target;
    int expected;
    int edge = -1;
    int done_rises = 0;
    int done_edge = -1;
    bool last_done = false;
    std::vector<int> trial_codes;

    Calibration(const std::string& label, double target_units, int expected_code)
        : checker(label), target(target_units), expected(expected_code) {
        int code = 0;
        for (int bit = BITS - 1; bit >= 0; --bit) {
            int trial = code | (1 << bit);
            trial_codes.push_back(trial);
            if (BASE + trial <= target) code = trial;
        }
    }
};

class Bench {
  public:
    Bench() : context_(new VerilatedContext), dut_(new Vpharb_trim(context_.get())) {
        dut_->clk    = 0;
        dut_->rst_n  = 1;
        dut_->cal_en = 0;
        dut_->cmp    = 0;
        dut_->eval();
    }

    ~Bench() { dut_->final(); }

    // Clock, with inputs changed after the falling edge
    void cycle() {
        dut_->clk = 1;
        dut_->eval();
        after_rise();
        dut_->clk = 0;
        dut_->eval();
        after_fall();
    }

    void cycles(int count) {
        for (int n = 0; n < count; ++n) cycle();
    }

    void set_cal_en(bool level) {
        dut_->cal_en = level;
        dut_->eval();
    }

    void set_rst_n(bool level) {
        dut_->rst_n = level;
        dut_->eval();
    }

    void begin(Calibration* calibration) {
        active_           = calibration;
        target_           = calibration->target;
        active_->last_done = dut_->done;
        set_cal_en(true);
    }

    // Runs the active calibration to its tail, then idles with CAL_EN low
    void finish() {
        while (active_->edge < DONE_EDGE + TAIL_CYCLES) cycle();
        auto& check = active_->checker;
        check.expect("done count", active_->done_rises == 1,
                     format("done rose %ld times", active_->done_rises));
        check.expect("done edge", active_->done_rises == 0 || active_->done_edge == DONE_EDGE,
                     format("done rose at edge %ld, expected %ld", active_->done_edge, DONE_EDGE));
        check.expect("final code", dut_->code == active_->expected,
                     format("code %ld, expected %ld", dut_->code, active_->expected));
        abandon();
        set_cal_en(false);
        cycles(SYNC_EDGES + 1);
    }

    // Stops judging the active calibration, keeping what it already found
    void abandon() {
        if (!active_) return;
        active_->checker.report();
        active_ = nullptr;
    }

    void expect_reset_values(Checker& checker, const char* when) {
        std::string detail = std::string(when) +
            format(": code %ld half %ld cap_rst %ld", dut_->code, dut_->half, dut_->cap_rst) +
            format(" rep_en %ld strobe %ld done %ld", dut_->rep_en, dut_->strobe, dut_->done);
        bool reset = dut_->code == RESET_CODE && dut_->half && dut_->cap_rst && !dut_->rep_en &&
                     !dut_->strobe && !dut_->done;
        checker.expect("reset values", reset, detail);
    }

    int edge() const { return active_ ? active_->edge : -1; }

  private:
    void after_rise() {
        check_switches();
        if (!active_) return;

        auto& cal   = *active_;
        auto& check = cal.checker;
        int edge    = ++cal.edge;
        Slot slot   = slot_after(edge);
        Slot before = slot_after(edge - 1);

        if (dut_->done && !cal.last_done) {
            if (++cal.done_rises == 1) cal.done_edge = edge;
        }
        cal.last_done = dut_->done;

        if (edge - 1 >= SYNC_EDGES) {
            check.expect("strobe window", dut_->strobe == is_compare(before),
                         format("strobe %ld in the first half after edge %ld", dut_->strobe, edge));
        }

        if (slot.bit >= 0) {
            int reset_cycles = RESET_CYCLES[slot.bit];
            bool cap_rst     = slot.phase < reset_cycles;
            bool rep_en      = slot.phase >= reset_cycles && slot.phase < reset_cycles + CHARGE_CYCLES;
            check.expect("half in trials", !dut_->half, format("half high after edge %ld", edge));
            check.expect("done in trials", !dut_->done, format("done high after edge %ld", edge));
            check.expect("switch schedule", dut_->cap_rst == cap_rst && dut_->rep_en == rep_en,
                         format("bit %ld phase %ld: cap_rst %ld", slot.bit, slot.phase, dut_->cap_rst) +
                         format(" rep_en %ld, edge %ld", dut_->rep_en, edge));
        } else if (slot.bit == -2) {
            check.expect("half after done", dut_->half, format("half low after edge %ld", edge));
            check.expect("switch schedule", !dut_->cap_rst && dut_->rep_en,
                         format("after done: cap_rst %ld rep_en %ld, edge %ld", dut_->cap_rst, dut_->rep_en, edge));
        }
    }

    void after_fall() {
        check_switches();

        // Comparator decides on the rising strobe and holds its answer
        bool strobe = dut_->strobe;
        if (strobe && !last_strobe_) {
            dut_->cmp = BASE + dut_->code > target_;
            dut_->eval();
        }
        last_strobe_ = strobe;

        if (!active_ || active_->edge < SYNC_EDGES) return;

        auto& cal   = *active_;
        auto& check = cal.checker;
        Slot slot   = slot_after(cal.edge);
        check.expect("strobe window", strobe == is_compare(slot),
                     format("strobe %ld in the second half after edge %ld", strobe, cal.edge));
        if (strobe && is_compare(slot)) {
            int expected = cal.trial_codes[BITS - 1 - slot.bit];
            check.expect("trial code", dut_->code == expected,
                         format("bit %ld strobed with code %ld, expected %ld", slot.bit, dut_->code, expected));
        }
    }

    void check_switches() {
        bool both = dut_->cap_rst && dut_->rep_en;
        Checker& checker = active_ ? active_->checker : idle_;
        checker.expect("switch overlap", !both,
                       format("cap_rst and rep_en both high, edge %ld", edge()));
        if (!active_) idle_.report();
    }

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vpharb_trim> dut_;
    Calibration* active_ = nullptr;
    Checker idle_{"idle"};
    double target_    = 0.0;
    bool last_strobe_ = false;
};

// ----------------------------------------------------------------------------
// Vectors
// ----------------------------------------------------------------------------

struct Vector {
    double target;
    int code;
};

std::vector<Vector> read_vectors(const char* path) {
    std::ifstream file(path);
    if (!file) {
        std::fprintf(stderr, "pharb_trim_tb: cannot open vector file %s\n", path);
        std::exit(2);
    }
    std::vector<Vector> vectors;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        std::istringstream fields(line);
        Vector vector;
        std::string rest;
        if (!(fields >> vector.target >> vector.code) || (fields >> rest) || vector.code < 0 ||
            vector.code > 255) {
            std::fprintf(stderr, "pharb_trim_tb: %s line %d is not '<target> <code>': %s\n", path,
                         number, line.c_str());
            std::exit(2);
        }
        vectors.push_back(vector);
    }
    if (vectors.empty()) {
        std::fprintf(stderr, "pharb_trim_tb: %s holds no vectors\n", path);
        std::exit(2);
    }
    return vectors;
}

std::string label(const char* kind, size_t index, const Vector& vector) {
    char text[120];
    std::snprintf(text, sizeof text, "%s %zu (target %.3f, code %d)", kind, index, vector.target,
                  vector.code);
    return text;
}

}  // namespace

// ----------------------------------------------------------------------------
// Scenarios
// ----------------------------------------------------------------------------

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: pharb_trim_tb VECTORS\n");
        return 2;
    }
    std::vector<Vector> vectors = read_vectors(argv[1]);
    Bench bench;

    // Power-up reset
    Checker power_up("power-up reset");
    bench.set_rst_n(false);
    bench.expect_reset_values(power_up, "in reset");
    bench.cycles(2);
    bench.set_rst_n(true);
    bench.cycles(SYNC_EDGES + 1);
    bench.expect_reset_values(power_up, "after release");
    power_up.report();

    // Every vector from a CAL_EN edge
    for (size_t index = 0; index < vectors.size(); ++index) {
        Calibration calibration(label("vector", index, vectors[index]), vectors[index].target,
                                vectors[index].code);
        bench.begin(&calibration);
        bench.finish();
    }

    // CAL_EN dropped and raised again mid-search, counted from the second edge.
    // The old search must still be running when the new one starts, so the
    // drop comes well before the done edge.
    const int restart_edges[] = {5, 17, 33, 50, 64, 80};
    for (size_t n = 0; n < sizeof restart_edges / sizeof restart_edges[0]; ++n) {
        size_t first  = (n * 97 + 11) % vectors.size();
        size_t second = (n * 61 + 300) % vectors.size();
        Calibration interrupted(label("restart, first search, vector", first, vectors[first]),
                                vectors[first].target, vectors[first].code);
        bench.begin(&interrupted);
        while (bench.edge() < restart_edges[n]) bench.cycle();
        bench.abandon();
        bench.set_cal_en(false);
        bench.cycles(1 + n % 2);

        Calibration restarted(label("restart, second search, vector", second, vectors[second]),
                              vectors[second].target, vectors[second].code);
        bench.begin(&restarted);
        bench.finish();
    }

    // Asynchronous reset mid-search, then a new calibration
    const int reset_edges[] = {3, 14, 47, 89};
    for (size_t n = 0; n < sizeof reset_edges / sizeof reset_edges[0]; ++n) {
        size_t first  = (n * 131 + 7) % vectors.size();
        size_t second = (n * 53 + 200) % vectors.size();
        Calibration interrupted(label("reset, first search, vector", first, vectors[first]),
                                vectors[first].target, vectors[first].code);
        bench.begin(&interrupted);
        while (bench.edge() < reset_edges[n]) bench.cycle();
        bench.abandon();

        Checker reset(label("reset at edge", reset_edges[n], vectors[first]));
        bench.set_cal_en(false);
        bench.set_rst_n(false);
        bench.expect_reset_values(reset, "at assertion");
        for (size_t held = 0; held < 1 + n % 2; ++held) {
            bench.cycle();
            bench.expect_reset_values(reset, "in reset");
        }
        bench.set_rst_n(true);
        bench.expect_reset_values(reset, "at release");
        bench.cycles(SYNC_EDGES + 2);
        bench.expect_reset_values(reset, "idle after release");
        reset.report();

        Calibration after(label("reset, new search, vector", second, vectors[second]),
                          vectors[second].target, vectors[second].code);
        bench.begin(&after);
        bench.finish();
    }

    std::printf("failures = %ld\n", failures);
    return 0;
}
