// ============================================================================
// pharb_cosim_harness.cpp    Verilator harness of the trim logic for d_cosim
// ============================================================================

#include <cstdint>
#include <cstdio>
#include <cstdlib>

#include "verilated.h"
#include "Vpharb_trim_cosim.h"

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

// d_cosim compares what it is told with what the analog side holds, and
// that record rolls back with a rejected timestep. Every output is reported
// at every step, so a change sent from a rejected step goes out again.
//
// d_cosim also clears the change flags of an earlier report when it is told
// twice within one timestep. Two things keep that from happening:
//   - the step at time 0 and the run that follows it share one call, so
//     the step at time 0 reports nothing;
//   - input steps of one call lie within one analog timestep, so an input
//     step that follows a reporting input step by less than the maximum
//     timestep reports nothing, and the next step without input sends it.
// The window is the model card's first lib_args entry. The card's delay
// must be at least as long, so that d_cosim never shortens a timestep and
// sends a report from a later call.

namespace {

constexpr unsigned input_bits  = 16;
constexpr unsigned output_bits = 30;

struct Harness {
  VerilatedContext context;
  Vpharb_trim_cosim model{&context};
  double window          = 0.0;
  bool   input_seen      = false;
  bool   input_reported  = false;
  double input_time      = 0.0;
};

Harness *harness_of(co_info *info) {
  return static_cast<Harness *>(info->handle);
}

// Inputs
// The model is two-state, so an unknown level leaves the bit as it was.
void accept_input(co_info *info, unsigned index, Digital_t *value) {
  if (index >= input_bits || value->state == UNKNOWN)
    return;
  auto *harness = harness_of(info);
  auto &model = harness->model;
  const uint32_t mask = 1u << index;
  if (value->state == ONE)
    model.in = model.in | mask;
  else
    model.in = model.in & ~mask;
  harness->input_seen = true;
}

void report(co_info *info) {
  const uint32_t out = harness_of(info)->model.out;
  for (unsigned index = 0; index < output_bits; ++index) {
    Digital_t value = {(out >> index) & 1u ? ONE : ZERO, STRONG};
    info->out_fn(info, index, &value);
  }
}

// Step
void step(co_info *info) {
  auto *harness = harness_of(info);
  const double time = info->vtime;
  const bool   input_step = harness->input_seen;
  harness->model.eval();
  harness->input_seen = false;

  if (time == 0.0)
    return;

  if (!input_step) {
    report(info);
    harness->input_reported = false;
    return;
  }

  const bool same_call = harness->input_reported &&
                         time - harness->input_time < harness->window;
  if (!same_call) {
    report(info);
    harness->input_reported = true;
    harness->input_time = time;
  }
}

void cleanup(co_info *info) {
  harness_of(info)->model.final();
  delete harness_of(info);
  info->handle = nullptr;
}

}  // namespace

extern "C" void Cosim_setup(co_info *info) {
  auto *harness = new Harness;

  if (info->lib_argc < 1 || (harness->window = std::atof(info->lib_argv[0])) <= 0.0) {
    std::fprintf(stderr, "pharb_cosim_harness: lib_args must give the maximum timestep\n");
    std::abort();
  }

  info->handle      = harness;
  info->in_count    = input_bits;
  info->out_count   = output_bits;
  info->inout_count = 0;
  info->step        = step;
  info->in_fn       = accept_input;
  info->cleanup     = cleanup;
  info->method      = After_input;  // Verilator moves only on an input
}
