// ============================================================================
// pharb_trim_tb.cpp    Self-checking Verilator bench of pharb_trim
// ============================================================================

#include "Vpharb_trim.h"
#include "Vpharb_trim___024root.h"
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
constexpr int FIRST_TRIAL   = 128;
constexpr int SYNC_EDGES    = 2;
constexpr int PRE_CYCLES    = 1;
constexpr int CHARGE_CYCLES = 8;
constexpr int TAIL_CYCLES   = 4;

// Reset cycles of each trial, bit 0 first
constexpr int RESET_CYCLES[BITS] = {2, 2, 2, 2, 2, 3, 4, 4};

// Edge 0 is the first rising edge that samples CAL_EN high. The synchroniser
// raises start after edge 1 and the sequencer takes it at edge 2, which
// raises HOLD and keeps the code for one cycle. Each trial then lasts its
// reset cycles, eight charge cycles and one compare cycle:
// 2 + 1 + (4 + 4 + 3 + 2 + 2 + 2 + 2 + 2) + 8 * (8 + 1) = 96.
constexpr int DONE_EDGE = 96;

constexpr int trial_cycles(int bit) { return RESET_CYCLES[bit] + CHARGE_CYCLES + 1; }

constexpr int search_cycles() {
    int total = PRE_CYCLES;
    for (int bit = 0; bit < BITS; ++bit) total += trial_cycles(bit);
    return total;
}

static_assert(SYNC_EDGES + search_cycles() == DONE_EDGE, "done edge does not follow the schedule");

// Slots that are not trials
constexpr int BEFORE = -1;
constexpr int AFTER  = -2;
constexpr int PRE    = -3;

struct Slot {
    int bit;
    int phase;
};

// Trial and phase in the cycle after a given edge
Slot slot_after(int edge) {
    if (edge < SYNC_EDGES) return {BEFORE, 0};
    int cycle = edge - SYNC_EDGES;
    if (cycle < PRE_CYCLES) return {PRE, cycle};
    cycle -= PRE_CYCLES;
    for (int bit = BITS - 1; bit >= 0; --bit) {
        if (cycle < trial_cycles(bit)) return {bit, cycle};
        cycle -= trial_cycles(bit);
    }
    return {AFTER, 0};
}

bool is_compare(const Slot& slot) {
    return slot.bit >= 0 && slot.phase == RESET_CYCLES[slot.bit] + CHARGE_CYCLES;
}

// ----------------------------------------------------------------------------
// Output settings
// ----------------------------------------------------------------------------

constexpr int OUTPUTS = 4;

// Sub-groups on for ratio codes 00, 01, 10 and 11
constexpr int SUB_GROUPS[4] = {2, 3, 4, 1};

// A fall of CAL_EN after DONE reaches the edge flop on the third edge after
// it, which the gate lets through. From the fourth edge the clock is stopped.
constexpr int GATE_QUIET_EDGES = SYNC_EDGES + 2;

struct Setting {
    int en;
    int ratio;
};

int decode(const Setting& setting) {
    int sub = 0;
    for (int output = 0; output < OUTPUTS; ++output) {
        if (!(setting.en >> output & 1)) continue;
        int groups = SUB_GROUPS[setting.ratio >> (2 * output) & 3];
        for (int group = 0; group < groups; ++group) sub |= 1 << (4 * output + group);
    }
    return sub;
}

// A spread of settings, from a scenario's own number
Setting setting_from(size_t seed) {
    return {static_cast<int>((seed * 7 + 3) % 16), static_cast<int>((seed * 151 + 17) % 256)};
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
    int hold_falls = 0;
    int hold_edge = -1;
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
        dut_->en     = 0;
        dut_->ratio  = 0;
        dut_->eval();
    }

    ~Bench() { dut_->final(); }

    // Clock, with inputs changed after the falling edge
    void cycle() {
        before_ = {dut_->code, dut_->half, dut_->hold, dut_->cap_rst, dut_->rep_en};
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
        if (dut_->cal_en != level) quiet_edges_ = 0;
        dut_->cal_en = level;
        dut_->eval();
    }

    // Reset clears busy at once, so the settings follow the pins
    void set_rst_n(bool level) {
        dut_->rst_n = level;
        dut_->eval();
        if (!level) searching_ = false;
        quiet_edges_ = 0;
        check_hold("at a reset edge");
        check_sub("at a reset edge");
    }

    // New pins, with no clock edge
    void set_setting(const Setting& setting) {
        dut_->en    = setting.en;
        dut_->ratio = setting.ratio;
        dut_->eval();
        check_sub("after a pin change");
    }

    Setting pins() const { return {dut_->en, dut_->ratio}; }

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
        check.expect("hold falls with done", active_->hold_falls == 1 && active_->hold_edge == active_->done_edge,
                     format("hold fell %ld times, last at edge %ld, done at edge %ld", active_->hold_falls,
                            active_->hold_edge, active_->done_edge));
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

    // Outputs that must hold while the clock is stopped
    void expect_held(Checker& checker, int code, const char* when) {
        checker.expect("held with the clock stopped", dut_->code == code && dut_->done && dut_->half,
                       std::string(when) + format(": code %ld done %ld half %ld", dut_->code,
                                                  dut_->done, dut_->half));
    }

    void expect_reset_values(Checker& checker, const char* when) {
        std::string detail = std::string(when) +
            format(": code %ld half %ld cap_rst %ld", dut_->code, dut_->half, dut_->cap_rst) +
            format(" rep_en %ld strobe %ld done %ld", dut_->rep_en, dut_->strobe, dut_->done) +
            format(" hold %ld", dut_->hold);
        bool reset = dut_->code == RESET_CODE && dut_->half && dut_->cap_rst && !dut_->rep_en &&
                     !dut_->strobe && !dut_->done && !dut_->hold;
        checker.expect("reset values", reset, detail);
    }

    int edge() const { return active_ ? active_->edge : -1; }

    int code() const { return dut_->code; }

  private:
    void after_rise() {
        ++quiet_edges_;
        if (active_) {
            int edge = active_->edge + 1;
            if (edge == SYNC_EDGES && !searching_) {
                searching_ = true;
                held_      = pins();
            } else if (edge == DONE_EDGE) {
                searching_   = false;
                quiet_edges_ = 0;
            }
        }
        check_switches();
        check_hold("after a rising edge");
        check_sub("after a rising edge");

        bool gclk = dut_->rootp->pharb_trim__DOT__gclk;
        if (!active_) {
            idle_.expect("clock gated when idle", searching_ || !gclk || quiet_edges_ < GATE_QUIET_EDGES,
                         format("gated clock high %ld edges after the last change", quiet_edges_));
            idle_.report();
            return;
        }

        auto& cal   = *active_;
        auto& check = cal.checker;
        int edge    = ++cal.edge;
        Slot slot   = slot_after(edge);
        Slot before = slot_after(edge - 1);

        if (edge > DONE_EDGE) {
            check.expect("clock gated after done", !gclk, format("gated clock high at edge %ld", edge));
        }

        if (dut_->done && !cal.last_done) {
            if (++cal.done_rises == 1) cal.done_edge = edge;
        }
        cal.last_done = dut_->done;

        if (before_.hold && !dut_->hold) {
            ++cal.hold_falls;
            cal.hold_edge = edge;
        }

        // The start edge raises HOLD and keeps the code, and the first
        // trial's code follows one edge later
        if (edge == SYNC_EDGES) {
            check.expect("hold at the start", dut_->hold && dut_->code == before_.code && dut_->half == before_.half,
                         format("hold %ld code %ld -> %ld", dut_->hold, before_.code, dut_->code) +
                         format(" half %ld -> %ld", before_.half, dut_->half));
        } else if (edge == SYNC_EDGES + PRE_CYCLES) {
            check.expect("first trial under hold", before_.hold && dut_->hold && dut_->code == FIRST_TRIAL && !dut_->half,
                         format("hold %ld -> %ld code %ld", before_.hold, dut_->hold, dut_->code) +
                         format(" half %ld", dut_->half));
        }

        if (edge - 1 >= SYNC_EDGES) {
            check.expect("strobe window", dut_->strobe == is_compare(before),
                         format("strobe %ld in the first half after edge %ld", dut_->strobe, edge));
        }

        if (slot.bit == PRE) {
            check.expect("done in trials", !dut_->done, format("done high after edge %ld", edge));
            // The capacitor reset and the replica keep their levels from
            // before the start edge, so only HOLD moves on it
            check.expect("switch schedule", dut_->cap_rst == before_.cap_rst && dut_->rep_en == before_.rep_en,
                         format("pre-cycle: cap_rst %ld -> %ld", before_.cap_rst, dut_->cap_rst) +
                         format(" rep_en %ld -> %ld, edge %ld", before_.rep_en, dut_->rep_en, edge));
        } else if (slot.bit >= 0) {
            int reset_cycles = RESET_CYCLES[slot.bit];
            bool cap_rst     = slot.phase < reset_cycles;
            bool rep_en      = slot.phase >= reset_cycles && slot.phase < reset_cycles + CHARGE_CYCLES;
            check.expect("half in trials", !dut_->half, format("half high after edge %ld", edge));
            check.expect("done in trials", !dut_->done, format("done high after edge %ld", edge));
            check.expect("switch schedule", dut_->cap_rst == cap_rst && dut_->rep_en == rep_en,
                         format("bit %ld phase %ld: cap_rst %ld", slot.bit, slot.phase, dut_->cap_rst) +
                         format(" rep_en %ld, edge %ld", dut_->rep_en, edge));
        } else if (slot.bit == AFTER) {
            check.expect("half after done", dut_->half, format("half low after edge %ld", edge));
            check.expect("switch schedule", !dut_->cap_rst && dut_->rep_en,
                         format("after done: cap_rst %ld rep_en %ld, edge %ld", dut_->cap_rst, dut_->rep_en, edge));
        }
    }

    void after_fall() {
        check_switches();
        check_hold("after a falling edge");
        check_sub("after a falling edge");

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

    // Sub-group switches against the decode of the setting in force
    void check_sub(const char* when) {
        Setting setting = searching_ ? held_ : pins();
        int expected    = decode(setting);
        Checker& checker = active_ ? active_->checker : idle_;
        checker.expect("sub decode", dut_->sub == expected,
                       std::string(when) + format(", edge %ld: sub %04lx, expected %04lx", edge(),
                                                  dut_->sub, expected));
        if (!active_) idle_.report();
    }

    // HOLD is high from the start edge to the DONE edge, across a restart
    // too, and low from a reset on
    void check_hold(const char* when) {
        Checker& checker = active_ ? active_->checker : idle_;
        checker.expect("hold level", dut_->hold == searching_,
                       std::string(when) + format(", edge %ld: hold %ld, expected %ld", edge(), dut_->hold,
                                                  searching_));
        if (!active_) idle_.report();
    }

    void check_switches() {
        bool both = dut_->cap_rst && dut_->rep_en;
        Checker& checker = active_ ? active_->checker : idle_;
        checker.expect("switch overlap", !both,
                       format("cap_rst and rep_en both high, edge %ld", edge()));
        if (!active_) idle_.report();
    }

    struct Outputs {
        int code;
        int half;
        int hold;
        int cap_rst;
        int rep_en;
    };

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vpharb_trim> dut_;
    Calibration* active_ = nullptr;
    Checker idle_{"idle"};
    double target_    = 0.0;
    bool last_strobe_ = false;
    bool searching_   = false;
    Setting held_{0, 0};
    Outputs before_{0, 0, 0, 0, 0};
    long quiet_edges_ = 0;
};

// ----------------------------------------------------------------------------
// Vectors
// ----------------------------------------------------------------------------

struct Vector {
    double target;
    int code;
};

// The model writes the schedule that it reads from the RTL as the file's
// first line, which must match the schedule compiled in here
void check_schedule(const std::string& line, Checker& checker) {
    std::istringstream fields(line);
    std::string word;
    std::string key;
    int reset_code = -1;
    int pre_cycles = -1;
    int done_edge  = -1;
    std::vector<int> cycles;
    fields >> word;
    while (fields >> key) {
        if (key == "reset_code") {
            fields >> reset_code;
        } else if (key == "pre_cycles") {
            fields >> pre_cycles;
        } else if (key == "done_edge") {
            fields >> done_edge;
        } else if (key == "reset_cycles") {
            int count;
            for (int bit = 0; bit < BITS && fields >> count; ++bit) cycles.insert(cycles.begin(), count);
        } else {
            break;
        }
    }
    bool same = fields.eof() && reset_code == RESET_CODE && pre_cycles == PRE_CYCLES && done_edge == DONE_EDGE &&
                cycles == std::vector<int>(RESET_CYCLES, RESET_CYCLES + BITS);
    checker.expect("schedule", same, "the model's '" + line + "' differs from the testbench's");
}

std::vector<Vector> read_vectors(const char* path, std::string& schedule) {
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
        if (line[0] == '#') {
            if (line.find("reset_code") != std::string::npos) schedule = line;
            continue;
        }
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
    std::string schedule;
    std::vector<Vector> vectors = read_vectors(argv[1], schedule);
    Checker file("vector file");
    file.expect("schedule line", !schedule.empty(), "no line gives the model's schedule");
    if (!schedule.empty()) check_schedule(schedule, file);
    file.report();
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

    // Every vector from a CAL_EN edge, with new settings in mid-search
    for (size_t index = 0; index < vectors.size(); ++index) {
        Calibration calibration(label("vector", index, vectors[index]), vectors[index].target,
                                vectors[index].code);
        bench.set_setting(setting_from(index));
        bench.begin(&calibration);
        int change_edge = SYNC_EDGES + static_cast<int>(index * 29 % (DONE_EDGE - SYNC_EDGES));
        while (bench.edge() < change_edge) bench.cycle();
        bench.set_setting(setting_from(index + vectors.size()));
        bench.finish();
    }

    // One ratio code or one enable changed in mid-search, down to the last
    // cycle before DONE
    const int change_edges[] = {SYNC_EDGES, 40, DONE_EDGE - 1};
    for (size_t n = 0; n < sizeof change_edges / sizeof change_edges[0]; ++n) {
        for (int output = 0; output < OUTPUTS; ++output) {
            for (bool enable : {false, true}) {
                size_t index = (n * 41 + output * 13 + enable) % vectors.size();
                char kind[80];
                std::snprintf(kind, sizeof kind, "%s of output %d changed at edge %d, vector",
                              enable ? "enable" : "ratio", output, change_edges[n]);
                Calibration calibration(label(kind, index, vectors[index]), vectors[index].target,
                                        vectors[index].code);
                Setting setting{0xf, static_cast<int>(index * 89 % 256)};
                bench.set_setting(setting);
                bench.begin(&calibration);
                while (bench.edge() < change_edges[n]) bench.cycle();
                if (enable) setting.en ^= 1 << output;
                else        setting.ratio ^= (1 + n % 3) << (2 * output);
                bench.set_setting(setting);
                bench.finish();
            }
        }
    }

    // Settings changed after DONE, with the clock running and then stopped
    for (size_t n = 0; n < 4; ++n) {
        size_t index = (n * 173 + 29) % vectors.size();
        Calibration calibration(label("settings after done, vector", index, vectors[index]),
                                vectors[index].target, vectors[index].code);
        bench.set_setting(setting_from(n + 2000));
        bench.begin(&calibration);
        while (bench.edge() < DONE_EDGE) bench.cycle();
        for (size_t step = 0; step < 3; ++step) {
            bench.set_setting(setting_from(n * 3 + step + 3000));
            bench.cycle();
        }

        Checker stopped(label("settings with the clock stopped, vector", index, vectors[index]));
        int code = bench.code();
        for (size_t step = 0; step < 16; ++step) {
            Setting setting = setting_from(n * 16 + step + 4000);
            if (step % 2) setting.en = bench.pins().en;
            bench.set_setting(setting);
            bench.expect_held(stopped, code, "after a pin change");
        }
        stopped.report();
        bench.finish();

        // Idle with CAL_EN low, the clock again stopped
        for (size_t step = 0; step < 4; ++step) bench.set_setting(setting_from(n * 4 + step + 5000));
        bench.cycles(GATE_QUIET_EDGES + 2);
    }

    // CAL_EN dropped mid-search and left low, from the pre-cycle to the last
    // drop that reaches the edge flop before DONE
    const int drop_edges[] = {SYNC_EDGES, 40, DONE_EDGE - 3};
    for (size_t n = 0; n < sizeof drop_edges / sizeof drop_edges[0]; ++n) {
        size_t index = (n * 67 + 5) % vectors.size();
        Calibration calibration(label("CAL_EN dropped mid-search, vector", index, vectors[index]),
                                vectors[index].target, vectors[index].code);
        bench.set_setting(setting_from(n + 5500));
        bench.begin(&calibration);
        while (bench.edge() < drop_edges[n]) bench.cycle();
        bench.set_cal_en(false);
        bench.finish();
    }

    // CAL_EN dropped and raised again mid-search, counted from the second edge.
    // The old search must still be running when the new one starts, so the
    // drop comes well before the done edge. The first drop comes in the
    // pre-cycle.
    const int restart_edges[] = {SYNC_EDGES, 5, 17, 33, 50, 64, 80};
    for (size_t n = 0; n < sizeof restart_edges / sizeof restart_edges[0]; ++n) {
        size_t first  = (n * 97 + 11) % vectors.size();
        size_t second = (n * 61 + 300) % vectors.size();
        Calibration interrupted(label("restart, first search, vector", first, vectors[first]),
                                vectors[first].target, vectors[first].code);
        bench.begin(&interrupted);
        while (bench.edge() < restart_edges[n] - 1) bench.cycle();
        bench.set_setting(setting_from(n + 6000));
        bench.cycle();
        bench.abandon();
        bench.set_cal_en(false);
        bench.set_setting(setting_from(n + 7000));
        bench.cycles(1 + n % 2);

        Calibration restarted(label("restart, second search, vector", second, vectors[second]),
                              vectors[second].target, vectors[second].code);
        bench.begin(&restarted);
        bench.finish();
    }

    // Asynchronous reset mid-search, then a new calibration, from the
    // pre-cycle to the last cycle before DONE
    const int reset_edges[] = {SYNC_EDGES, 3, 14, 47, 89, DONE_EDGE - 1};
    for (size_t n = 0; n < sizeof reset_edges / sizeof reset_edges[0]; ++n) {
        size_t first  = (n * 131 + 7) % vectors.size();
        size_t second = (n * 53 + 200) % vectors.size();
        Calibration interrupted(label("reset, first search, vector", first, vectors[first]),
                                vectors[first].target, vectors[first].code);
        bench.set_setting(setting_from(n + 8000));
        bench.begin(&interrupted);
        while (bench.edge() < reset_edges[n]) bench.cycle();
        bench.set_setting(setting_from(n + 9000));
        bench.abandon();

        Checker reset(label("reset at edge", reset_edges[n], vectors[first]));
        bench.set_cal_en(false);
        bench.set_rst_n(false);
        bench.expect_reset_values(reset, "at assertion");
        for (size_t held = 0; held < 1 + n % 2; ++held) {
            bench.cycle();
            bench.set_setting(setting_from(n * 2 + held + 10000));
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
