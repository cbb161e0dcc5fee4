// ============================================================================
// cosim_host.cpp    d_cosim's side of the harness, with timesteps rolled back
// ============================================================================

// Stands in for ngspice's d_cosim code model around the harness library.
// Like d_cosim, it keeps a record of what the analog side holds, compares
// every report with it, and rolls the record back with a rejected timestep.
// A report that differs from the record is posted in that call, and a later
// report in the same call cancels the posts of the bits it leaves alone.

#include <dlfcn.h>

#include <cstdio>
#include <string>
#include <vector>

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

namespace {

// Input bits of rtl/pharb_trim_cosim.sv
constexpr unsigned clk    = 0;
constexpr unsigned rst_n  = 1;
constexpr unsigned cal_en = 2;
constexpr unsigned cmp    = 3;
constexpr unsigned en_lna = 4;
constexpr unsigned en_mix = 5;

// Output bits
constexpr unsigned cap_rst = 9;
constexpr unsigned rep_en  = 10;
constexpr unsigned sub_lna = 13;
constexpr unsigned sub_mix = 17;
constexpr unsigned hold    = 29;

constexpr double step_time = 0.5e-9;

struct Input {
  double   time;
  unsigned bit;
  int      value;
};

class Host {
 public:
  explicit Host(void (*setup)(co_info *)) : args_{"2e-9", nullptr}, info_(make_info()) {
    host_ = this;
    setup(&info_);
    inputs_.assign(info_.in_count, 0);
    held_.assign(info_.out_count, 0);
    told_.assign(info_.out_count, 0);
    analog_.assign(info_.out_count, 0);
    logic_.assign(info_.out_count, 0);
    accepted_inputs_ = inputs_;
    accepted_held_ = held_;
    accepted_analog_ = analog_;
  }

  ~Host() {
    if (info_.cleanup)
      info_.cleanup(&info_);
  }

  // Time 0: every input is passed, and nothing is stepped
  void start(const std::vector<int> &levels) {
    for (unsigned bit = 0; bit < levels.size(); ++bit) {
      Digital_t value = {levels[bit] ? ONE : ZERO, STRONG};
      info_.in_fn(&info_, bit, &value);
      inputs_[bit] = levels[bit];
    }
    accepted_inputs_ = inputs_;
    first_ = true;
  }

  // One d_cosim call at the end of an analog timestep: the queued input
  // changes in time order, each followed by a step, or one step at the
  // timestep's end when nothing is queued
  void timestep(double time, const std::vector<Input> &queue = {}) {
    posted_.assign(info_.out_count, -1);
    time_ = time;

    if (first_) {
      info_.vtime = 0.0;
      step();
      first_ = false;
    }

    bool any = false;
    for (size_t index = 0; index < queue.size();) {
      const double when = queue[index].time;
      bool changed = false;
      for (; index < queue.size() && queue[index].time == when; ++index) {
        const Input &input = queue[index];
        if (inputs_[input.bit] == input.value)
          continue;
        Digital_t value = {input.value ? ONE : ZERO, STRONG};
        info_.in_fn(&info_, input.bit, &value);
        inputs_[input.bit] = input.value;
        changed = true;
      }
      if (!changed)
        continue;
      info_.vtime = when;
      step();
      any = true;
    }

    if (!any) {
      info_.vtime = time;
      step();
    }
  }

  // The analog side keeps what the call posted
  void accept() {
    for (unsigned bit = 0; bit < posted_.size(); ++bit)
      if (posted_[bit] >= 0)
        analog_[bit] = posted_[bit];
    accepted_inputs_ = inputs_;
    accepted_held_ = held_;
    accepted_analog_ = analog_;
    last_time_ = time_;
  }

  // ngspice rejects the timestep: the records go back, the logic does not
  void reject() {
    inputs_ = accepted_inputs_;
    held_ = accepted_held_;
    analog_ = accepted_analog_;
  }

  void quiet(double time) {
    timestep(time);
    accept();
  }

  double last_time() const { return last_time_; }
  int analog(unsigned bit) const { return analog_[bit]; }
  int held(unsigned bit) const { return held_[bit]; }
  int posted(unsigned bit) const { return posted_[bit]; }

  bool agrees() const { return analog_ == logic_; }

  std::string outputs() const {
    std::string text = "analog ";
    for (int level : analog_) text += char('0' + level);
    text += " logic ";
    for (int level : logic_) text += char('0' + level);
    return text;
  }

 private:
  co_info make_info() {
    return co_info{0, 0, 0, nullptr, nullptr, nullptr, tell, nullptr, 0.0, Normal,
                   1, 0, args_, nullptr, nullptr};
  }

  // d_cosim's accept_output: the first report of a call starts from the
  // record of what the analog side holds
  static void tell(co_info *, unsigned bit, Digital_t *value) {
    Host &host = *host_;
    if (bit >= host.told_.size())
      return;
    if (!host.telling_) {
      host.told_ = host.held_;
      host.telling_ = true;
    }
    host.told_[bit] = value->state == ONE;
    host.logic_[bit] = host.told_[bit];
  }

  // d_cosim's output: a bit that differs from the record is posted, and
  // every other bit's mark of this call is cleared
  void step() {
    info_.step(&info_);
    if (!telling_)
      return;
    for (unsigned bit = 0; bit < told_.size(); ++bit) {
      if (told_[bit] != held_[bit]) {
        held_[bit] = told_[bit];
        posted_[bit] = told_[bit];
      } else {
        posted_[bit] = -1;
      }
    }
    telling_ = false;
  }

  static Host *host_;

  const char *args_[2];
  co_info info_;
  bool first_ = false;
  bool telling_ = false;
  double time_ = 0.0;
  double last_time_ = 0.0;
  std::vector<int> inputs_, accepted_inputs_;
  std::vector<int> held_, accepted_held_;
  std::vector<int> told_;
  std::vector<int> posted_;
  std::vector<int> analog_, accepted_analog_;
  std::vector<int> logic_;
};

Host *Host::host_ = nullptr;

// Calibration inputs: reset released and CAL_EN raised, then one clock
// edge every 25 ns, with the comparator low at every fourth rising edge
constexpr double edge_period = 25e-9;

double bring_up(Host &host) {
  host.start({0, 0, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 0, 0});
  double time = step_time;
  host.quiet(time);
  host.timestep(time += step_time, {{time, rst_n, 1}});
  host.accept();
  host.timestep(time += step_time, {{time, cal_en, 1}});
  host.accept();
  return time;
}

std::vector<Input> edge_inputs(int edge, double time) {
  return {{time, cmp, (edge / 2) % 4 == 0}, {time, clk, edge % 2 == 0}};
}

double edge_time(double start, int edge) {
  return start + (edge + 1) * edge_period;
}

// Clock edges up to the one given, each timestep accepted; the time of
// that edge is returned, and its timestep is not taken
double run_edges(Host &host, int count) {
  const double start = bring_up(host);
  for (int edge = 0; edge < count; ++edge) {
    const double time = edge_time(start, edge);
    host.timestep(time, edge_inputs(edge, time));
    host.accept();
    host.quiet(time + step_time);
  }
  return edge_time(start, count);
}

// The first clock edge that moves an output to the level given
int find_edge(void (*setup)(co_info *), unsigned bit, int level) {
  Host host(setup);
  const double start = bring_up(host);
  for (int edge = 0; edge < 400; ++edge) {
    const double time = edge_time(start, edge);
    const int before = host.held(bit);
    host.timestep(time, edge_inputs(edge, time));
    if (before != level && host.held(bit) == level)
      return edge;
    host.accept();
    host.quiet(time + step_time);
  }
  return -1;
}

void print_case(const char *name, bool pass, const Host &host) {
  std::printf("%s = %s (%s)\n", name, pass ? "pass" : "fail", host.outputs().c_str());
}

void rejected_rise(void (*setup)(co_info *), const char *name, unsigned bit, int rise) {
  Host host(setup);
  const double edge = run_edges(host, rise);
  host.timestep(edge, edge_inputs(rise, edge));
  const bool sent = host.posted(bit) == 1;
  host.reject();
  const double retry = host.last_time() + 0.5 * (edge - host.last_time());
  host.timestep(retry, edge_inputs(rise, retry));
  host.accept();
  host.quiet(retry + step_time);
  print_case(name, rise >= 0 && sent && host.agrees() && host.analog(bit) == 1, host);
}

void withdrawn_rise(void (*setup)(co_info *), const char *name, unsigned bit, int rise) {
  Host host(setup);
  const double edge = run_edges(host, rise);
  host.timestep(edge, edge_inputs(rise, edge));
  host.reject();
  const double retry = host.last_time() + 0.5 * (edge - host.last_time());
  host.timestep(retry, {{retry, rst_n, 0}});
  const bool never_posted = host.posted(bit) != 1;
  host.accept();
  host.quiet(retry + step_time);
  print_case(name, rise >= 0 && never_posted && host.agrees() && host.analog(bit) == 0, host);
}

}  // namespace

int main(int argc, char **argv) {
  if (argc != 2) {
    std::fprintf(stderr, "usage: cosim_host LIBRARY\n");
    return 2;
  }
  void *library = dlopen(argv[1], RTLD_NOW | RTLD_LOCAL);
  if (!library) {
    std::fprintf(stderr, "cosim_host: %s\n", dlerror());
    return 2;
  }
  auto setup = reinterpret_cast<void (*)(co_info *)>(dlsym(library, "Cosim_setup"));
  if (!setup) {
    std::fprintf(stderr, "cosim_host: no Cosim_setup in %s\n", argv[1]);
    return 2;
  }

  // The reset outputs reach the analog side from the first timestep
  {
    Host host(setup);
    host.start({0, 0, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 0, 0});
    host.quiet(step_time);
    print_case("first_timestep", host.agrees() && host.analog(cap_rst) == 1, host);
  }

  const int rise = find_edge(setup, rep_en, 1);
  const int fall = find_edge(setup, cap_rst, 0);
  const int hold_rise = find_edge(setup, hold, 1);

  // A rise sent from a rejected timestep: the retry passes the clock edge
  // again, and the change is sent once more. HOLD is the top bit.
  rejected_rise(setup, "rejected_rise", rep_en, rise);
  rejected_rise(setup, "rejected_hold_rise", hold, hold_rise);

  // The same for a fall, with no input in the retried timestep
  {
    Host host(setup);
    const double edge = run_edges(host, fall);
    host.timestep(edge, edge_inputs(fall, edge));
    const bool sent = host.posted(cap_rst) == 0;
    host.reject();
    host.quiet(host.last_time() + 0.5 * (edge - host.last_time()));
    print_case("rejected_fall", fall >= 0 && sent && host.agrees() && host.analog(cap_rst) == 0, host);
  }

  // A rise sent from a rejected timestep and withdrawn by a reset before
  // the retry: the analog side never holds it
  withdrawn_rise(setup, "withdrawn_rise", rep_en, rise);
  withdrawn_rise(setup, "withdrawn_hold_rise", hold, hold_rise);

  // Two input changes in one timestep that both move outputs: the LNA's
  // and then the mixer's enable, while the search is idle
  {
    Host host(setup);
    const double time = bring_up(host) + step_time;
    host.timestep(time + 1e-9, {{time, en_lna, 0}, {time + 1e-9, en_mix, 0}});
    host.accept();
    host.quiet(time + 1e-9 + step_time);
    print_case("two_inputs_one_timestep", host.agrees() && host.analog(sub_lna) == 0 &&
                                              host.analog(sub_mix) == 0, host);
  }

  dlclose(library);
  return 0;
}
